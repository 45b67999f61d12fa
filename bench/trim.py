#!/usr/bin/env python3
# Column buffer production trim

import hashlib
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hold_narrow  # noqa: E402
from spicerun import SPICEINIT  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTER = ROOT / "tester" / "colbuf_tester.py"

# Production conditions, where the tester measures every part
PRODUCTION_TEMP = 27.0
PRODUCTION_VDD = 5.0

CODES = (16, 31, 32, 48)
MID_CODE = 32
BITS = 6
TESTER_LEVELS = ("low", "high")
APPROACHES = ("below", "above")
APPROACH_STEP = 0.2
LOW_LEVEL = 1.5
TOP_MARGIN = 0.5
LEVEL_STEP = 0.5
RISING_ENTRY = 1.3
FALLING_ENTRY_MARGIN = 0.3

# Transient timing in seconds
EDGE = 20e-9
HOLD = 8e-6
WINDOW = 1e-6
MAX_STEP = 20e-9

# Warn above this peak-to-peak error (mV) in a reading window
RIPPLE_WARNING = 1.0

SECTIONS = 10
SECTION_OHMS = 200
SECTION_FARADS = 10e-12
FAR_END = f"line{SECTIONS}"

# Output devices by kit model, gate net and rail, with OUT at the other end
OUTPUT_NET = "out"
OUTPUT_DEVICES = {
    "mp": (hold_narrow.PMOS, "gp", "vdd"),
    "mn": (hold_narrow.NMOS, "gn", "vss"),
}

# Mark the delvto listing, which holds the whole mismatch draw
DRAW_BEGIN = "draw listing begin"
DRAW_END = "draw listing end"


MEASURE = re.compile(
    r"(?P<name>\w+)\s*=\s*(?P<value>\S+)\s+from=\s*(?P<start>\S+)"
    r"\s+to=\s*(?P<stop>\S+)")


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def judged_levels(vdd):
    count = int(round((vdd - TOP_MARGIN - LOW_LEVEL) / LEVEL_STEP)) + 1
    return [round(LOW_LEVEL + index * LEVEL_STEP, 3) for index in range(count)]


def level_name(level):
    return f"{round(level * 1000):04d}"


def rest_levels(vdd):
    """The lowest and highest judged levels and the one nearest mid range."""
    levels = judged_levels(vdd)
    middle = (vdd + 1) / 2

    # Take the lower level on a tie, as at 4.5 and 5.5 V, where mid range
    # falls halfway between two levels of the grid.
    nearest = min(levels, key=lambda level: (abs(level - middle), level))
    return sorted({levels[0], nearest, levels[-1]})


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


class Schedule:
    """Piecewise-constant source held for fixed times, with 20 ns edges."""

    def __init__(self, first):
        self.time = 0.0
        self.value = first
        self.points = [(0.0, first)]

    def hold(self, value, duration):
        if value != self.value:
            self.points.append((self.time + EDGE, value))
            self.value = value
        self.time += duration
        self.points.append((self.time, value))
        return self.time - WINDOW, self.time

    def pwl(self):
        return "pwl(" + " ".join(f"{time:.9g} {value:.6g}"
                                 for time, value in self.points) + ")"


# Find the output devices

def output_devices(netlist):
    """Every finger of MP and of MN in the cell netlist, found by its nets."""
    try:
        devices = hold_narrow.cell_devices(netlist)
    except hold_narrow.BenchError as problem:
        raise BenchError(str(problem)) from None
    found = {}
    for name, (model, gate, rail) in OUTPUT_DEVICES.items():
        found[name] = [device for device in devices if device["model"] == model
                       and device["nets"][1] == gate
                       and {device["nets"][0], device["nets"][2]} == {OUTPUT_NET, rail}]
        if not found[name]:
            raise BenchError(f"found no {name.upper()} in {netlist}: no {model} "
                             f"with gate {gate} between {OUTPUT_NET} and {rail}")
    return found


def drain_current(device):
    """The ngspice vector of a kit MOS's drain current in the bench's xd."""
    return "@m." + ".".join(["xd", *device["path"], f"m{device['model']}"]) + "[id]"


# Build the decks

def line_netlist():
    lines = [f"cline0 out 0 {SECTION_FARADS / 2:g}"]
    previous = "out"
    for section in range(1, SECTIONS + 1):
        node = f"line{section}"
        farads = SECTION_FARADS / 2 if section == SECTIONS else SECTION_FARADS
        lines.append(f"rline{section} {previous} {node} {SECTION_OHMS}")
        lines.append(f"cline{section} {node} 0 {farads:g}")
        previous = node
    return "\n".join(lines)


def deck(title, header, netlist, settings, supply, sources, pins, stop,
         measures, saves=(), lets=()):
    saved = " ".join(["v(in)", f"v({FAR_END})", *saves])
    let_lines = "".join(f"let {name} = {expression}\n" for name, expression in lets)
    measure_lines = "".join(
        f"meas tran {name} {function} {vector} from={start:.9g} to={until:.9g}\n"
        for name, function, vector, start, until in measures)
    return f"""{title}
.include {header}
{settings}
.include {netlist}
vdd vdd 0 {supply}
ib vdd ibias 1u
{sources}
rin drive in 1k
xd vdd 0 ibias in out {pins} colbuf
{line_netlist()}
.control
set num_threads=1
save {saved}
tran {MAX_STEP:.3g} {stop:.9g} 0 {MAX_STEP:.3g}
let error = v({FAR_END}) - v(in)
{let_lines}{measure_lines}echo {DRAW_BEGIN}
show m : delvto
echo {DRAW_END}
.endc
.end
"""


def window_measures(suffix, start, stop):
    return [(f"e{suffix}", "avg", "error", start, stop),
            (f"p{suffix}", "pp", "error", start, stop)]


def production_deck(header, netlist, corner):
    vdd = PRODUCTION_VDD
    levels = {"low": LOW_LEVEL, "high": vdd - TOP_MARGIN}
    drive = Schedule(LOW_LEVEL - APPROACH_STEP)
    trims = [Schedule(vdd * bit) for bit in code_bits(CODES[0])]
    measures = []
    for code in CODES:
        for level_key in TESTER_LEVELS:
            for approach in APPROACHES:
                level = levels[level_key]
                sign = -1 if approach == "below" else 1
                drive.hold(level + sign * APPROACH_STEP, HOLD)
                for trim, bit in zip(trims, code_bits(code)):
                    trim.hold(vdd * bit, HOLD)
                start, stop = drive.hold(level, HOLD)
                for trim in trims:
                    trim.hold(trim.value, HOLD)
                measures += window_measures(f"{code}_{level_key}_{approach}",
                                            start, stop)
    sources = [f"vdrive drive 0 {drive.pwl()}"]
    sources += [f"vtrim{bit} trim{bit} 0 {trim.pwl()}"
                for bit, trim in enumerate(trims)]
    pins = " ".join(f"trim{bit}" for bit in range(BITS))

    # A .temp card after the header moves the analysis to 27 C and keeps the
    # header's mismatch draw. At ss_cold every instance's delvto and the bias
    # node voltages matched those under a header written at 27 C and 5.0 V
    # to the last digit, and another seed changed them. The supply is the
    # bench's own source, so its value does not enter the draw either.
    settings = f".temp {PRODUCTION_TEMP:g}\n.param vdd={vdd:g}"
    text = deck(f"* colbuf trim run 1, {corner} process, {PRODUCTION_TEMP:g} C, {vdd:g} V",
                header, netlist, settings, vdd, "\n".join(sources), pins,
                drive.time, measures)
    return text, measures


def check_deck(header, netlist, corner, vdd, code, outputs=None):
    """Run 2's deck, which also reads the rest current of each device in outputs."""
    outputs = outputs or {}
    levels = judged_levels(vdd)
    rests = rest_levels(vdd)
    drive = Schedule(RISING_ENTRY)
    measures = []
    for direction, sequence, entry in (
            ("rise", levels, RISING_ENTRY),
            ("fall", levels[::-1], vdd - FALLING_ENTRY_MARGIN)):
        drive.hold(entry, HOLD)
        for level in sequence:
            suffix = f"{direction}_{level_name(level)}"
            start, stop = drive.hold(level, HOLD)
            measures += window_measures(suffix, start, stop)
            measures.append((f"i{suffix}", "avg", "supply", start, stop))
            if level in rests:
                measures += [(f"r{name}_{suffix}", "avg", f"rest_{name}", start, stop)
                             for name in outputs]

    # Add the fingers' drain currents without a sign. ngspice gives a kit
    # MOS's [id] in the sense the channel conducts, whichever end the
    # extraction names the drain, so a reversed finger reads the same.
    saves = ["i(vdd)"]
    lets = [("supply", "-i(vdd)")]
    for name, fingers in outputs.items():
        saves += [drain_current(device) for device in fingers]
        lets.append((f"rest_{name}", " + ".join(drain_current(device)
                                                 for device in fingers)))

    pins = " ".join("vdd" if bit else "0" for bit in code_bits(code))
    text = deck(f"* colbuf trim run 2, {corner}, code {code}",
                header, netlist, "", vdd, f"vdrive drive 0 {drive.pwl()}",
                pins, drive.time, measures, saves=saves, lets=lets)
    return text, measures, levels


# Compute the figures

def production_figures(values):
    """Tester rows and the untrimmed offset, in mV, from run 1's values in V."""
    rows = [(code, level_key, approach,
             values[f"e{code}_{level_key}_{approach}"] * 1e3)
            for code in CODES for level_key in TESTER_LEVELS
            for approach in APPROACHES]
    centres = [(values[f"e{MID_CODE}_{level_key}_below"]
                + values[f"e{MID_CODE}_{level_key}_above"]) / 2
               for level_key in TESTER_LEVELS]
    offset_mv = sum(centres) / len(centres) * 1e3
    return rows, offset_mv


def check_figures(values, levels):
    """Static error and zone in mV, idle current in uA, and every error."""
    errors = {(direction, level): values[f"e{direction}_{level_name(level)}"] * 1e3
              for direction in ("rise", "fall") for level in levels}
    static_error_mv = max(abs(error) for error in errors.values())
    zone_mv = min(abs(errors[("fall", level)] - errors[("rise", level)])
                  for level in levels)
    iq_ua = max(values[f"i{direction}_{level_name(level)}"] * 1e6
                for direction in ("rise", "fall") for level in levels)
    return static_error_mv, zone_mv, iq_ua, errors


def rest_figures(values, levels, names):
    """Largest rest current in uA of the named devices, and every reading."""
    currents = {}
    problems = []
    for name in names:
        for direction in ("rise", "fall"):
            for level in levels:
                key = f"r{name}_{direction}_{level_name(level)}"
                value = values.get(key)
                if value is None:
                    problems.append(f"rest current {key} is missing")
                    continue

                # Refuse a reading of exactly zero as well, which no
                # conducting device gives and which would pass the limit.
                if not math.isfinite(value) or value == 0:
                    problems.append(f"rest current {key} reads {value}")
                    continue
                currents[(name, direction, level)] = abs(value) * 1e6
    if not currents and not problems:
        problems.append("no rest current was read")
    if problems:
        raise BenchError("; ".join(problems))
    return max(currents.values()), currents


def worst_ripple(values):
    """Largest peak-to-peak error in mV of any reading window, and its name."""
    ripples = {name[1:]: value * 1e3 for name, value in values.items()
               if name.startswith("p")}
    name = max(ripples, key=ripples.get)
    return ripples[name], name


# Read ngspice and tester output

def read_measures(output, measures, step=MAX_STEP):
    """Values in V or A of the listed measures, each checked against its window."""
    found = {}
    for line in output.splitlines():
        match = MEASURE.fullmatch(line.strip())
        if match is None:
            continue
        if match["name"] in found:
            raise BenchError(f"measure {match['name']} printed twice")
        found[match["name"]] = match
    values = {}
    problems = []
    for name, _, _, start, stop in measures:
        match = found.get(name)
        if match is None:
            problems.append(f"measure {name} is missing")
            continue
        try:
            value = float(match["value"])
            window = (float(match["start"]), float(match["stop"]))
        except ValueError:
            problems.append(f"measure {name} is not a number ({match['value']})")
            continue
        if not math.isfinite(value):
            problems.append(f"measure {name} is not finite")
            continue

        # Check the window, because ngspice gives zero rather than a failure
        # for a window beyond the end of a transient that stopped early.
        if (abs(window[0] - start) > step
                or not stop - step <= window[1] <= stop + 2 * step):
            problems.append(f"measure {name} covered {window[0]:.6g} to "
                            f"{window[1]:.6g} s, not {start:.6g} to {stop:.6g} s")
            continue
        values[name] = value
    if problems:
        raise BenchError("; ".join(problems))
    return values


def read_draw(output):
    """The delvto listing of every MOS instance, as lines of text."""
    lines = [line.strip() for line in output.splitlines()]
    try:
        begin = lines.index(DRAW_BEGIN)
        end = lines.index(DRAW_END, begin)
    except ValueError:
        raise BenchError("the delvto listing is missing")
    listing = [" ".join(line.split()) for line in lines[begin + 1:end]
               if line.startswith(("device", "delvto"))]
    if not any(line.startswith("delvto") for line in listing):
        raise BenchError("the delvto listing is empty")
    return listing


def read_tester(output):
    lines = output.strip().splitlines()
    match = re.fullmatch(r"trim_code = (\d+)", lines[-1].strip()) if lines else None
    if match is None:
        raise BenchError("the tester's last line is not 'trim_code = N'")
    code = int(match[1])
    if not 0 <= code < 2 ** BITS:
        raise BenchError(f"the tester chose code {code}, outside 0 to {2 ** BITS - 1}")
    return code


def netlist_digest(path, seen=None):
    """Digest of a netlist and of every file it includes."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = path.read_text()
    digest = hashlib.sha256(text.encode())
    for match in re.finditer(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", text, re.M | re.I):
        candidates = [path.parent / match[1], ROOT / match[1]]
        found = [candidate for candidate in candidates if candidate.is_file()]
        if not found:
            raise BenchError(f"{path} includes {match[1]}, which is missing")
        digest.update(netlist_digest(found[0], seen).encode())
    return digest.hexdigest()


def check_log(output, temp):
    """Raise on an ngspice error, or on an analysis at another temperature."""
    for line in output.splitlines():
        if re.search(r"^\s*error|timestep too small|aborted", line, re.I):
            raise BenchError(f"ngspice: {line.strip()}")
    temps = {float(value) for value in re.findall(r"analysis at TEMP = (\S+)", output)}
    if temps != {float(temp)}:
        raise BenchError(f"ngspice ran at {sorted(temps)} C, not {temp:g} C")


# Run the tools

def simulate(folder, name, text, temp):
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    log(f"{name}: {seconds:.1f} s CPU, log in {name}.log")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} with status {result.returncode}")
    check_log(output, temp)
    return result.stdout


def run_tester(folder, rows):
    table = folder / "measurements.csv"
    table.write_text("code,level,approach,error_mv\n" + "".join(
        f"{code},{level_key},{approach},{error_mv:.4f}\n"
        for code, level_key, approach, error_mv in rows))
    result = subprocess.run([sys.executable, str(TESTER), str(table)],
                            capture_output=True, text=True)
    (folder / "tester.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the tester failed with status {result.returncode}: "
                         f"{result.stderr.strip()}")
    return read_tester(result.stdout)


def report_ripple(run, values):
    ripple, where = worst_ripple(values)
    log(f"{run}: largest ripple {ripple:.3f} mV peak to peak ({where})")
    if ripple > RIPPLE_WARNING:
        log(f"warning: {run} did not settle, its errors are means over "
            f"ripple of up to {ripple:.1f} mV")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        seed = os.environ.get("SIGNOFF_SEED", "none")
    except (KeyError, ValueError) as problem:
        print(f"trim: error: signoff setting missing or unreadable: {problem}",
              file=sys.stderr)
        return 1

    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        netlist_before = netlist_digest(netlist)
        outputs = output_devices(netlist)
        log("output devices: " + "; ".join(
            f"{name.upper()} " + ", ".join(".".join(device["path"]) for device in fingers)
            for name, fingers in outputs.items()))

        # Measure at production conditions
        log(f"{corner} seed {seed}: run 1 at {PRODUCTION_TEMP:g} C, "
            f"{PRODUCTION_VDD:g} V, codes {', '.join(map(str, CODES))}")
        text, measures = production_deck(header, netlist, corner)
        output = simulate(folder, "run1", text, PRODUCTION_TEMP)
        values = read_measures(output, measures)
        production_draw = read_draw(output)
        report_ripple("run1", values)
        rows, offset_mv = production_figures(values)
        log(f"untrimmed offset {offset_mv:+.3f} mV")

        # Choose the code
        code = run_tester(folder, rows)
        log(f"tester chose code {code}")

        # Check every level at the corner
        log(f"run 2 at {temp:g} C, {vdd:g} V, code {code}")
        text, measures, levels = check_deck(header, netlist, corner, vdd, code, outputs)
        output = simulate(folder, "run2", text, temp)
        values = read_measures(output, measures)
        if netlist_digest(netlist) != netlist_before:
            raise BenchError("the netlist changed between run 1 and run 2")
        if read_draw(output) != production_draw:
            raise BenchError("run 2 drew other mismatch than run 1")
        report_ripple("run2", values)
        static_error_mv, zone_mv, iq_ua, errors = check_figures(values, levels)
        for level in levels:
            log(f"level {level:.1f} V: rising {errors[('rise', level)]:+.3f} mV, "
                f"falling {errors[('fall', level)]:+.3f} mV")
        rests = rest_levels(vdd)
        rest_ua, currents = rest_figures(values, rests, outputs)
        for level in rests:
            log(f"rest at {level:.1f} V: " + "; ".join(
                f"{name.upper()} {currents[(name, 'rise', level)]:.4f} uA rising, "
                f"{currents[(name, 'fall', level)]:.4f} uA falling" for name in outputs))
    except (BenchError, OSError) as problem:
        print(f"trim: error: {problem}", file=sys.stderr)
        return 1

    print(f"offset_mv = {offset_mv:.4f}")
    print(f"trim_code = {code}")
    print(f"static_error_mv = {static_error_mv:.4f}")
    print(f"iq_ua = {iq_ua:.4f}")
    print(f"zone_mv = {zone_mv:.4f}")
    print(f"rest_ua = {rest_ua:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
