#!/usr/bin/env python3
# Behaviour model fit and settling check

import math
import os
import pathlib
import re
import sys

import numpy
from scipy.optimize import least_squares

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import BenchError, finish, prepare, start, substitute  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FORCED = ROOT / "bench" / "model_forced.spice"
STEP = ROOT / "bench" / "step.spice"
OSDI = ROOT / "build" / "model" / "colbuf.osdi"

TRANSISTORS = "xbuf vdd 0 bias in out t0 t1 t2 t3 t4 t5 colbuf"
STEP_TRANSISTORS = "xbuf vdd 0 bias in out 0 0 0 0 0 vdd colbuf"
MODEL_NAME = "colbuf_model"

LOW_LEVEL = 1.5
TOP_MARGIN = 0.5
MID_CODE = 32
BITS = 6

# Trim codes measured in two chains, each guessing from the steps before it
UP_CODES = (33, 34, 36, 40, 48)
DOWN_CODES = (24, 0, 63)
GUESS_STEP = 0.9e-3

# Fitted parameters in the order of the fits
STATIC = ("source_pair", "source_span", "sink_pair", "sink_span", "source_shunt",
          "source_shunt_limit", "sink_shunt", "sink_shunt_limit")
ENDS = ("source_level", "sink_level", "source_boost", "source_boost_on",
        "sink_boost", "sink_boost_on")
DYNAMIC = ("source_gate_cap", "sink_gate_cap", "source_off", "sink_off",
           "source_release", "sink_release", "rail_width", "source_damping",
           "sink_damping", "source_push", "fold_cap", "fold_depth")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Gate voltage error that weighs as much as the current floor
GATE_VOLTS = 0.01

# Parameters that may change sign, fitted in steps of these sizes; the
# others are fitted in logs across their bounds
SIGNED = {"centre", "source_rest", "sink_rest", "source_level", "sink_level",
          "level_slope", "level_curve"}
SCALE = {"centre": 1e-3, "source_rest": 10e-6, "sink_rest": 10e-6,
         "source_level": 0.1, "sink_level": 0.1}

# Bounds that keep each fitted parameter physical
BOUNDS = {"centre": (-30e-3, 30e-3), "source_pair": (50e-6, 50e-3), "sink_pair": (50e-6, 50e-3),
          "source_span": (5e-3, 1.0), "sink_span": (5e-3, 1.0),
          "source_rest": (-200e-6, 500e-6), "sink_rest": (-200e-6, 500e-6),
          "source_shunt": (0.1, 100.0), "sink_shunt": (0.1, 100.0),
          "source_shunt_limit": (0.5e-6, 1e-3), "sink_shunt_limit": (0.5e-6, 1e-3),
          "source_level": (-1.0, 1.0), "sink_level": (-1.0, 1.0),
          "source_boost": (1e-6, 1.0), "sink_boost": (1e-6, 1.0),
          "source_boost_on": (0.3, 3.0), "sink_boost_on": (0.3, 3.0),
          "source_gate_cap": (1e-12, 100e-9), "sink_gate_cap": (1e-12, 100e-9),
          "source_off": (0.02, 3.0), "sink_off": (0.02, 3.0),
          "source_release": (0.1e-6, 10e-3), "sink_release": (0.1e-6, 10e-3),
          "rail_width": (5e-3, 1.0), "source_damping": (1e-12, 10e-9),
          "sink_damping": (1e-12, 10e-9),
          "source_push": (1e-6, 20e-3),
          "fold_cap": (1e-12, 10e-9), "fold_depth": (0.05, 5.0)}

# Finite-difference step of the fits, large enough to rise above the
# simulator's timestep noise
FIT_STEP = 0.01

STEP_FIGURES = re.compile(r"^\s*(settle_rise_us|settle_fall_us)\s*=\s*(\S+)")
CENTRE = re.compile(r"^code (\d+): centre (\S+) mV$")


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.mid = (vdd + 1.0) / 2.0
        self.top = vdd - TOP_MARGIN

    # Deck text
    def includes(self, model):
        if model is None:
            return f".include {self.header}\n.include {self.netlist}"
        temp = os.environ["SIGNOFF_TEMP"]
        card = " ".join(f"{name}={value:.9g}" for name, value in sorted(model.items()))
        return (f".temp {temp}\n.param vdd={self.vdd}\n"
                f".model {MODEL_NAME} colbuf {card}")

    def gates(self, model):
        """Probes of the gates of MP and MN, or of the model's gate states."""
        if model is None:
            return "v(xbuf.gp) v(xbuf.gn)"
        return "v(nbuf#GP) v(nbuf#GN)"

    def buffer(self, model, line=TRANSISTORS):
        if model is None:
            return line
        return line.replace("xbuf", "nbuf", 1).replace(" colbuf", f" {MODEL_NAME}")

    def forced(self, runs, model=None, sources=None):
        loader = "" if model is None else f"pre_osdi {OSDI}\n"
        text = substitute(FORCED, {
            "* INCLUDES": self.includes(model),
            "* BUFFER": self.buffer(model),
            "* RUNS": loader + wrdata_name(runs),
        }).replace("GATES", self.gates(model))
        if model is not None:
            # Keep every vector, because a save list cannot name the model's inner nodes
            text = "\n".join(line for line in text.splitlines() if not line.startswith("save "))
        for line, replacement in (sources or {}).items():
            if text.count(line + "\n") != 1:
                raise BenchError(f"{FORCED} holds no single '{line}' line")
            text = text.replace(line + "\n", replacement + "\n")
        return text

    def step(self, model=None):
        text = STEP.read_text()
        title, rest = text.split("\n", 1)
        if text.count(STEP_TRANSISTORS) != 1:
            raise BenchError(f"{STEP} does not place the buffer as '{STEP_TRANSISTORS}'")
        rest = rest.replace(STEP_TRANSISTORS, self.buffer(model, STEP_TRANSISTORS))
        if model is not None:
            rest = rest.replace(".control\n", f".control\npre_osdi {OSDI}\n", 1)
        return f"{title}\n{self.includes(model)}\n{rest}"

    # Runs of the forced output
    def static_mid_runs(self):
        return (f"alter vforce dc = {self.mid}\n"
                "dc vdiff -0.3 -0.04 0.02\nwrdata mid_1 i(vforce) i(vsup) GATES\n"
                "dc vdiff -0.03 0.03 0.002\nwrdata mid_2 i(vforce) i(vsup) GATES\n"
                "dc vdiff 0.04 0.3 0.02\nwrdata mid_3 i(vforce) i(vsup) GATES\n")

    def static_ends_runs(self):
        span = self.top - LOW_LEVEL
        return (f"alter vforce dc = {LOW_LEVEL}\n"
                f"dc vdiff 0.25 {span:.4f} 0.25\nwrdata ends_1 i(vforce)\n"
                f"alter vforce dc = {self.top}\n"
                f"dc vdiff {-span:.4f} -0.25 0.25\nwrdata ends_2 i(vforce)\n"
                f"alter vforce dc = {self.top - 0.3}\n"
                "dc vdiff 0.25 0.35 0.05\nwrdata ends_3 i(vforce)\n"
                f"alter vforce dc = {LOW_LEVEL + 0.3}\n"
                "dc vdiff -0.35 -0.25 0.05\nwrdata ends_4 i(vforce)\n")

    def centre_level_runs(self):
        # Wide enough for a centre far off at mid code
        return (f"alter vforce dc = {LOW_LEVEL}\n"
                "dc vdiff -40m 40m 1m\nwrdata level_1 i(vforce)\n"
                f"alter vforce dc = {self.top}\n"
                "dc vdiff -40m 40m 1m\nwrdata level_2 i(vforce)\n")

    def trim_runs(self, codes):
        # Find the zero-current crossing of each code near its guess
        lines = [f"alter vforce dc = {self.mid}", f"let estimate = {GUESS_STEP}",
                 "let centre32 = 0", "let found = 0", "let guess = 0", "let found_mv = 0"]
        for code in (MID_CODE,) + codes:
            for bit in range(BITS):
                level = self.vdd if code >> bit & 1 else 0.0
                lines.append(f"alter vt{bit} dc = {level}")
            lines.append(f"let guess = centre32 + {code - MID_CODE}*estimate")
            lines.append("alter vshift dc = $&guess")
            lines.append("let found = 1e30")
            # The last span reaches a bit that is far from its weight
            for span in ("4m", "16m", "48m"):
                lines += ["if found > 1e29",
                          f"  dc vdiff -{span} {span} 1m",
                          "  let current = i(vforce)",
                          "  let last = length(current) - 1",
                          "  if (current[0] < 0) and (current[last] > 0)",
                          "    let zero = 1e30",
                          "    meas dc zero when i(vforce)=0 cross=1 > /dev/null",
                          "    let found = guess + zero",
                          "  end",
                          "  destroy all",
                          "end"]
            lines += ["if found > 1e29",
                      f"  echo Error: code {code} has no zero-current crossing near its guess",
                      "else",
                      "  let found_mv = 1e3*found",
                      f"  echo code {code}: centre $&found_mv mV",
                      "end"]
            if code == MID_CODE:
                lines.append("let centre32 = found")
            else:
                lines.append(f"let estimate = (found - centre32)/{code - MID_CODE}")
        return "\n".join(lines) + "\n"

    def dynamic_sources(self):
        mid, top, low = self.mid, self.top, LOW_LEVEL
        # Keep IN within 1.5 V to VDD-0.5 V on the ramps
        force = (f"0 {mid} 38u {mid} 39u {low} 40u {low} 41.5u {top - 0.5} 44u {top - 0.5} "
                 f"45.5u {low + 0.5} 48u {low + 0.5}")
        steps = [(2, 0.01), (5, 0), (8, -0.01), (11, 0), (14, -0.3), (17, 0.02),
                 (20, 0.3), (23, -0.02), (26, 0.003), (29, -0.003), (32, 0),
                 (39, 0.5), (43, -0.5), (47, 0)]
        points = ["0 0"]
        value = 0.0
        for time, new in steps:
            points.append(f"{time}u {value}")
            points.append(f"{time + 0.02:.2f}u {new}")
            value = new
        points.append(f"48u {value}")
        return {"vforce out 0 dc 3": f"vforce out 0 dc 3 pwl({force})",
                "vdiff in shifted dc 0": f"vdiff in shifted dc 0 pwl({' '.join(points)})"}

    def dynamic_runs(self):
        return "tran 5n 48u 0 5n\nwrdata dynamic v(out) v(in) i(vforce) GATES\n"

    # Running
    def launch(self, name, text):
        return name, start(self.folder, name, text)

    def collect(self, launched):
        outputs = {}
        problems = []
        for name, process in launched:
            try:
                outputs[name] = finish(self.folder, name, process)
            except BenchError as problem:
                problems.append(str(problem))
        if problems:
            raise BenchError("; ".join(problems))
        return outputs

    def model_run(self, kind, model):
        name = f"fit_{kind}"
        runs = {"mid": self.static_mid_runs, "ends": self.static_ends_runs,
                "level": self.centre_level_runs, "dynamic": self.dynamic_runs}[kind]()
        sources = self.dynamic_sources() if kind == "dynamic" else None
        return self.collect([self.launch(name, self.forced(runs, model, sources))])[name]

    def read(self, stem):
        path = self.folder / f"{stem}.data"
        if not path.exists():
            raise BenchError(f"no {path.name} was written")
        data = numpy.loadtxt(path, ndmin=2)
        path.rename(path.with_suffix(".read"))
        return data


def wrdata_name(text):
    # Write every table with a suffix the reader expects
    return re.sub(r"wrdata (\w+) ", r"wrdata \1.data ", text)


def sweep(bench, stems):
    """Offset, output current, supply current and gate voltages of joined sweeps."""
    data = numpy.vstack([bench.read(stem) for stem in stems])
    return data[:, 0], data[:, 1], -data[:, 3], data[:, 5], data[:, 7]


def crossing(x, y):
    """First zero crossing of a sampled curve, interpolated."""
    for k in range(len(x) - 1):
        if (y[k] <= 0 < y[k + 1]) or (y[k] >= 0 > y[k + 1]):
            return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    raise BenchError("the output current does not cross zero in the sweep")


def pack(model, names):
    """Fitted values scaled to order one: logs across the bounds, or signed steps."""
    values = []
    for name in names:
        value = model[name]
        if name in SIGNED:
            values.append(value / SCALE[name])
        else:
            low, high = BOUNDS[name]
            values.append(math.log(value / low) / math.log(high / low))
    return numpy.array(values)


def unpack(model, names, values):
    fitted = dict(model)
    for name, value in zip(names, values):
        if name in SIGNED:
            fitted[name] = value * SCALE[name]
        else:
            low, high = BOUNDS[name]
            fitted[name] = low * math.exp(value * math.log(high / low))
    return fitted


def weighted(model_current, measured, floor):
    return (model_current - measured) / (0.05 * numpy.abs(measured) + floor)


def fit(bench, model, names, residual, label):
    low = pack({name: BOUNDS[name][0] for name in names}, names)
    high = pack({name: BOUNDS[name][1] for name in names}, names)
    start_values = numpy.clip(pack(model, names), low + 1e-9, high - 1e-9)
    result = least_squares(lambda values: residual(unpack(model, names, values)),
                           start_values, bounds=(low, high), diff_step=FIT_STEP,
                           max_nfev=25 * len(names), xtol=1e-6, ftol=1e-6, gtol=1e-8)
    fitted = unpack(model, names, result.x)
    rms = math.sqrt(numpy.mean(result.fun ** 2))
    log(f"{label}: {result.nfev} model runs, weighted rms error {rms:.3f} ({result.message})")
    return fitted


def first_guess(mid_x, mid_i):
    # Start the shunt ratio from the slopes at rest and beyond the shunt limit
    centre = crossing(mid_x, mid_i)
    span = 0.1
    source_pair, sink_pair = max(mid_i), -min(mid_i)
    rest_slope = numpy.interp(centre + 1e-3, mid_x, mid_i) - numpy.interp(centre - 1e-3, mid_x, mid_i)
    rest_slope /= 2e-3
    shunt = max((source_pair + sink_pair) / span / max(rest_slope, 1e-6) - 1.0, 0.5)
    return {
        "centre": centre,
        "source_pair": source_pair, "source_span": span, "source_rest": 20e-6,
        "sink_pair": sink_pair, "sink_span": span, "sink_rest": 20e-6,
        "source_shunt": shunt, "source_shunt_limit": 30e-6,
        "sink_shunt": shunt, "sink_shunt_limit": 30e-6,
        "source_level": 0.1, "sink_level": 0.1,
        "source_boost": 2e-3, "source_boost_on": 1.2,
        "sink_boost": 2e-3, "sink_boost_on": 1.2,
        "source_gate_cap": 300e-12, "sink_gate_cap": 300e-12,
        "source_off": 0.5, "sink_off": 0.5,
        "source_damping": 300e-12, "sink_damping": 300e-12,
        "source_push": 1e-3, "fold_cap": 150e-12, "fold_depth": 1.5,
        "source_release": 300e-6, "sink_release": 300e-6, "rail_width": 0.05,
        "level_slope": 0.0, "level_curve": 0.0,
    }


def measure(bench):
    # Measure the transistors, every run on its own core
    log("measuring the transistors")
    launched = [
        bench.launch("static_mid", bench.forced(bench.static_mid_runs())),
        bench.launch("static_ends", bench.forced(bench.static_ends_runs())),
        bench.launch("centre_levels", bench.forced(bench.centre_level_runs())),
        bench.launch("trim_up", bench.forced(bench.trim_runs(UP_CODES))),
        bench.launch("trim_down", bench.forced(bench.trim_runs(DOWN_CODES))),
        bench.launch("dynamic", bench.forced(bench.dynamic_runs(), sources=bench.dynamic_sources())),
        bench.launch("step_transistors", bench.step()),
    ]
    outputs = bench.collect(launched)
    mid_x, mid_i, mid_supply, mid_gp, mid_gn = sweep(bench, ("mid_1", "mid_2", "mid_3"))
    ends = [bench.read(f"ends_{k}") for k in range(1, 5)]
    levels = [bench.read(f"level_{k}") for k in (1, 2)]
    dynamic = bench.read("dynamic")
    centres = {}
    for name in ("trim_up", "trim_down"):
        for line in outputs[name].splitlines():
            match = CENTRE.match(line.strip())
            if match:
                centres[int(match[1])] = reading(match[2], f"{name}: code {match[1]} centre") * 1e-3
    missing = sorted(set((MID_CODE,) + UP_CODES + DOWN_CODES) - set(centres))
    if missing:
        raise BenchError("no centre for codes " + ", ".join(map(str, missing)))
    return {"mid_x": mid_x, "mid_i": mid_i, "mid_supply": mid_supply,
            "mid_source_gate": bench.vdd - mid_gp, "mid_sink_gate": mid_gn, "ends": ends, "levels": levels,
            "dynamic": dynamic, "centres": centres, "step": outputs["step_transistors"]}


def fit_model(bench, data):
    mid_x, mid_i, ends, levels = data["mid_x"], data["mid_i"], data["ends"], data["levels"]
    dynamic, centres = data["dynamic"], data["centres"]

    # Fit the static curve at mid level
    model = first_guess(mid_x, mid_i)
    # Take the standing current of the output devices from the supply current,
    # which drops by it once the source side is off
    mid_supply = data["mid_supply"]
    lowest = min(mid_supply)
    standing = numpy.interp(model["centre"], mid_x, mid_supply) - lowest
    if standing <= 0:
        raise BenchError("the supply current shows no standing current at rest")
    model["idle"] = max(lowest - 1e-6, 1e-7)

    def with_rest(candidate):
        # Drive each gate to the standing current through its shunt
        for side in ("source", "sink"):
            limit = candidate[f"{side}_shunt_limit"]
            candidate[f"{side}_rest"] = standing + limit * math.tanh(
                candidate[f"{side}_shunt"] * standing / limit)
        return candidate

    def static_mid(candidate):
        bench.model_run("mid", with_rest(candidate))
        _, current, _, _, _ = sweep(bench, ("mid_1", "mid_2", "mid_3"))
        return weighted(current, mid_i, 2e-6)

    model = with_rest(fit(bench, model, STATIC, static_mid, "static curve at mid level"))
    log(f"standing current {1e6 * standing:.2f} uA in each output device")

    # Fit each output device's current against its gate voltage
    thresholds = gate_law(data, model, standing)

    # Fit the boost and the level dependence of the limits

    def static_ends(candidate):
        bench.model_run("ends", candidate)
        residuals = [weighted(bench.read(f"ends_{k}")[:, 1], ends[k - 1][:, 1], 10e-6)
                     for k in range(1, 5)]
        return numpy.concatenate(residuals)

    model = fit(bench, model, ENDS, static_ends, "limits and boost at the ends")

    # Place the centre at the measured crossings of three levels
    measured = [crossing(levels[0][:, 0], levels[0][:, 1]), centres[MID_CODE],
                crossing(levels[1][:, 0], levels[1][:, 1])]
    places = numpy.array([LOW_LEVEL, bench.mid, bench.top]) - bench.mid
    for _ in range(2):
        bench.model_run("level", model)
        low, high = bench.read("level_1"), bench.read("level_2")
        bench.model_run("mid", model)
        mid_model_x, mid_model_i, _, _, _ = sweep(bench, ("mid_1", "mid_2", "mid_3"))
        found = [crossing(low[:, 0], low[:, 1]), crossing(mid_model_x, mid_model_i),
                 crossing(high[:, 0], high[:, 1])]
        error = numpy.array(measured) - numpy.array(found)
        terms = numpy.vstack([numpy.ones(3), places, places ** 2]).T
        shift = numpy.linalg.solve(terms, error)
        model["centre"] += shift[0]
        model["level_slope"] += shift[1]
        model["level_curve"] += shift[2]

    # Take the bit weights from the measured centres
    for bit in range(5):
        model[f"bit{bit}"] = centres[MID_CODE + (1 << bit)] - centres[MID_CODE]
    model["bit5"] = centres[MID_CODE] - centres[0]

    # Fit the gate lag and the damping on the forced transients, against
    # the current and both gate voltages
    times = dynamic[:, 0]
    measured_current = dynamic[:, 5]
    measured_gates = (bench.vdd - dynamic[:, 7], dynamic[:, 9])

    def dynamic_fit(candidate):
        bench.model_run("dynamic", candidate)
        forced = bench.read("dynamic")
        current = numpy.interp(times, forced[:, 0], forced[:, 5])
        residuals = [weighted(current, measured_current, 10e-6)]
        for column, side, measured in ((7, "source", measured_gates[0]), (9, "sink", measured_gates[1])):
            gate = numpy.interp(times, forced[:, 0], forced[:, column]) + thresholds[side]
            residuals.append((gate - measured) / GATE_VOLTS)
        return numpy.concatenate(residuals)[::4]

    model = fit(bench, model, DYNAMIC, dynamic_fit, "gate lag and damping")

    return model


def gate_law(data, model, standing):
    """Diode law of MP and MN from the static sweep; returns their thresholds."""
    thermal = BOLTZMANN * (float(os.environ["SIGNOFF_TEMP"]) + 273.15) / CHARGE
    x, current = data["mid_x"], data["mid_i"]
    centre = model["centre"]
    sides = {"source": (x >= centre + 0.01, current, data["mid_source_gate"]),
             "sink": (x <= centre - 0.01, -current, data["mid_sink_gate"])}
    thresholds = {}
    for side, (chosen, flowing, gate) in sides.items():
        volts = numpy.append(gate[chosen], numpy.interp(centre, x, gate))
        amps = numpy.append(flowing[chosen], standing)
        keep = amps > 0.5e-6
        volts, amps = volts[keep], amps[keep]
        if len(amps) < 4:
            raise BenchError(f"too few points on the {side} side for its gate law")
        def error(values):
            spec, threshold, slope = math.exp(values[0]), values[1], values[2]
            law = spec * numpy.log1p(numpy.exp((volts - threshold) / (2 * slope * thermal))) ** 2
            return numpy.log(law / amps)
        result = least_squares(error, [math.log(30e-6), float(numpy.median(volts)), 1.4],
                               bounds=([math.log(0.1e-6), 0.0, 0.8], [math.log(10e-3), 3.0, 4.0]))
        model[f"{side}_gate_spec"] = math.exp(result.x[0])
        model[f"{side}_gate_slope"] = result.x[2]
        thresholds[side] = result.x[1]
        worst = float(numpy.max(numpy.abs(result.fun)))
        log(f"{side} gate law: threshold {result.x[1]:.3f} V, slope {result.x[2]:.2f}, "
            f"worst current error {100 * (math.exp(worst) - 1):.0f} %")
    return thresholds


def reading(text, what):
    """A finite number printed by ngspice."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number ({text})")
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite ({text})")
    return value


def settle(output, name):
    figures = {}
    for line in output.splitlines():
        match = STEP_FIGURES.match(line)
        if match:
            value = reading(match[2], f"{name}: {match[1]}")
            # Refuse zero, because the settling error divides by the time
            if value <= 0:
                raise BenchError(f"{name}: {match[1]} is not above zero ({match[2]})")
            figures[match[1]] = value
    missing = {"settle_rise_us", "settle_fall_us"} - set(figures)
    if missing:
        raise BenchError(f"{name} printed no " + ", ".join(sorted(missing)))
    return figures["settle_rise_us"], figures["settle_fall_us"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        os.environ["SIGNOFF_TEMP"]
    except (KeyError, ValueError) as problem:
        print(f"model: error: signoff setting missing or unreadable: {problem}", file=sys.stderr)
        return 1

    bench = Bench(folder, header, netlist, vdd)
    unsettled = []
    try:
        if not OSDI.exists():
            raise BenchError(f"no compiled model at {OSDI}: run make model first")
        prepare(folder)

        data = measure(bench)
        model = fit_model(bench, data)
        output = bench.collect([bench.launch("step_model", bench.step(model))])["step_model"]

        # A step that does not settle still leaves the fitted figures to report
        settled = {}
        for who, text in (("transistors", data["step"]), ("model", output)):
            try:
                settled[who] = settle(text, f"step_{who}.sp")
                log(f"{who}: settling in {settled[who][0]:.3f} us rising and {settled[who][1]:.3f} us falling")
            except BenchError as problem:
                unsettled.append(str(problem))
                unsettled += [line.strip() for line in text.splitlines() if " still " in line]
    except (BenchError, OSError, numpy.linalg.LinAlgError) as problem:
        print(f"model: error: {problem}", file=sys.stderr)
        return 1

    # Keep the model card for the long records
    card = " ".join(f"{name}={value:.9g}" for name, value in sorted(model.items()))
    (folder / "colbuf_model.lib").write_text(
        f"* Behaviour model fitted by bench/model.py at {os.environ.get('SIGNOFF_CORNER', 'this corner')}\n"
        f".model {MODEL_NAME} colbuf {card}\n")
    log(f"model card in {folder / 'colbuf_model.lib'}: {card}")

    lsb = sum(model[f"bit{bit}"] for bit in range(BITS)) / (2 ** BITS - 1)
    figures = {
        "trim_step_mv": 1e3 * lsb,
        "bit5_mv": 1e3 * model["bit5"],
        "centre_mv": 1e3 * model["centre"],
        "source_max_ua": 1e6 * (model["source_pair"] + model["source_rest"]),
        "sink_max_ua": 1e6 * (model["sink_pair"] + model["sink_rest"]),
        "damping_pf": 1e12 * model["source_damping"],
    }
    if not unsettled:
        (rise, fall), (model_rise, model_fall) = settled["transistors"], settled["model"]
        figures.update({
            "settle_rise_us": rise, "settle_fall_us": fall,
            "model_rise_us": model_rise, "model_fall_us": model_fall,
            "settle_err_pct": 100 * max(abs(model_rise - rise) / rise,
                                        abs(model_fall - fall) / fall),
        })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if unsettled:
        # The fitted figures above stand, but the settling cannot be compared
        print("model: error: " + "; ".join(unsettled), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
