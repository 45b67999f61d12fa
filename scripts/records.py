#!/usr/bin/env python3
# Long records of the behaviour model

import argparse
import concurrent.futures
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tester"))
import colbuf_tester as tester  # noqa: E402
import trim  # noqa: E402
from spicerun import BenchError, finish, prepare, start  # noqa: E402

CONFIG = "signoff/colbuf.toml"
LIMITS = ROOT / "signoff" / "colbuf.limits.toml"
MODEL_SOURCE = ROOT / "model" / "colbuf.va"
OSDI = ROOT / "build" / "model" / "colbuf.osdi"
STEP = ROOT / "bench" / "step.spice"
RECORDS = ROOT / "build" / "records"
SUMMARIES = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
TRIM_DIR = ROOT / "build" / "signoff" / "colbuf" / "spec" / "trim"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MODEL_NAME = "colbuf_model"
CARD_NAME = "colbuf_model.lib"
STATIC_NAMES = ("centre", "level_slope", "level_curve") + tuple(
    f"bit{bit}" for bit in range(trim.BITS))

FITS_AT_ONCE = 2
JOBS = 6

GRAY_LEVELS = 256
LIMIT_MV = 4.0

PARTS = 2000
DECK_PARTS = 50
SEED = 1
DRAWN = ("offset_mv", "zone_mv", "step_mv", "slope_mv", "curve_mv")

LEVEL_LINE = re.compile(r"trim: level (\S+) V: rising (\S+) mV, falling (\S+) mV")
FIGURE_LINE = re.compile(r"(offset_mv|zone_mv) = (\S+)")
SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+)_sample_(?P<number>\d+)")

# Name this script in every plot, in place of the matplotlib version
GENERATOR = "scripts/records.py, generated; do not edit"


class RecordError(RuntimeError):
    pass


def log(text):
    # Write each line whole, because the decks report from several threads
    sys.stdout.write(f"records: {text}\n")
    sys.stdout.flush()


# Corners and cards

def corner_table(path=LIMITS):
    """Supply and temperature of each corner, from the locked limits."""
    limits = tomllib.loads(path.read_text())
    table = {}
    for entry in limits.get("corner", []):
        try:
            table[entry["name"]] = (float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path}: a [[corner]] entry has no readable name, vdd or temp")
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise RecordError(f"{path} lists no corner {', '.join(missing)}")
    return table


def card_file(corner):
    found = sorted((RECORDS / f"model_{corner}").glob(f"**/{CARD_NAME}"))
    return found[0] if found else None


def fit_card(corner, reuse):
    """Fit the model at one corner with the sign-off model bench, or reuse its card."""
    if reuse and card_file(corner) is not None:
        log(f"{corner}: reusing {card_file(corner).relative_to(ROOT)}")
        return card_file(corner)

    folder = RECORDS / f"model_{corner}"
    record = RECORDS / f"model_{corner}.log"
    log(f"{corner}: fitting the model, log in {record.relative_to(ROOT)}")
    began = time.monotonic()
    with open(record, "w") as handle:
        result = subprocess.run(
            ["signoff", "sim", CONFIG, "model", "--corner", corner,
             "--out", str(folder.relative_to(ROOT))],
            cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # Accept status 1 when every row was measured, because signoff sim also
    # gives it for a row that missed its limit, such as the model's settling.
    output = record.read_text()
    if result.returncode != 0 and (result.returncode != 1 or "not measured" in output
                                   or "missed" not in output):
        raise RecordError(f"signoff sim of the model bench at {corner} failed with "
                          f"status {result.returncode}, log in {record.relative_to(ROOT)}")
    for line in output.splitlines():
        if "missed" in line:
            log(f"{corner}: note, {line.strip()}")
    path = card_file(corner)
    if path is None:
        raise RecordError(f"the model bench at {corner} wrote no {CARD_NAME} under "
                          f"{folder.relative_to(ROOT)}, log in {record.relative_to(ROOT)}")
    log(f"{corner}: card in {path.relative_to(ROOT)} after {time.monotonic() - began:.0f} s")
    return path


def fit_cards(reuse):
    RECORDS.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(FITS_AT_ONCE) as pool:
        futures = {corner: pool.submit(fit_card, corner, reuse) for corner in CORNERS}
        paths = {corner: future.result() for corner, future in futures.items()}
    return {corner: read_card(path) for corner, path in paths.items()}


def parse_card(text, source):
    """Parameters of the one '.model colbuf_model colbuf' line, as floats."""
    lines = [line for line in text.splitlines()
             if line.split()[:3] == [".model", MODEL_NAME, "colbuf"]]
    if len(lines) != 1:
        raise RecordError(f"{source} holds {len(lines)} '.model {MODEL_NAME} colbuf' lines, not 1")
    card = {}
    for word in lines[0].split()[3:]:
        name, equals, value = word.partition("=")
        try:
            number = float(value) if equals else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise RecordError(f"{source}: unparsed parameter {word!r}")
        card[name] = number
    missing = [name for name in STATIC_NAMES if name not in card]
    if missing:
        raise RecordError(f"{source} gives no {', '.join(missing)}")
    card.setdefault("zone", 0.0)
    return card


def read_card(path):
    return parse_card(path.read_text(), path.relative_to(ROOT))


def card_text(card):
    return " ".join(f"{name}={value:.9g}" for name, value in sorted(card.items()))


def card_step_mv(card):
    """Mean trim step of a card in mV, as the tester's codes 16, 32 and 48 see it."""
    return 1e3 * card["bit5"] / 32


# Trimmed transistor samples

def parse_command_log(text, source):
    """Untrimmed offset, zone and error against level of one trim log, in mV and V."""
    figures = {}
    levels = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if line.startswith("trim: level "):
            match = LEVEL_LINE.fullmatch(line)
            if match is None:
                raise RecordError(f"{source} line {number}: unparsed level line {line!r}")
            try:
                levels.append(tuple(float(value) for value in match.groups()))
            except ValueError:
                raise RecordError(f"{source} line {number}: unparsed level line {line!r}")
            continue
        match = FIGURE_LINE.fullmatch(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{source} line {number}: {match[1]} is not a number")
    missing = [name for name in ("offset_mv", "zone_mv") if name not in figures]
    if missing:
        raise RecordError(f"{source} gives no {' or '.join(missing)}")
    if len(levels) < 3:
        raise RecordError(f"{source} gives {len(levels)} level lines, fewer than 3")
    return {"offset_mv": figures["offset_mv"], "zone_mv": figures["zone_mv"],
            "levels": levels}


def level_terms(levels, vdd):
    """Least-squares slope (mV/V) and curvature (mV/V2) of the error about (VDD+1)/2."""
    places = numpy.array([level for level, _, _ in levels]) - (vdd + 1.0) / 2.0
    errors = numpy.array([(rising + falling) / 2 for _, rising, falling in levels])
    curve, slope, _ = numpy.polyfit(places, errors, 2)
    return float(slope), float(curve)


def parse_measurements(text, source):
    """The tester's sixteen rows, checked by the tester's own reader."""
    try:
        return tester.parse_measurements(text.splitlines(), source=str(source))
    except tester.TesterError as problem:
        raise RecordError(str(problem))


def trim_step_mv(measurements):
    """Mean trim step in mV over both halves of the code range, levels and approaches."""
    steps = []
    for level in tester.LEVELS:
        for approach in tester.APPROACHES:
            error = {code: measurements[(code, level, approach)] for code in (16, 32, 48)}
            steps.append((error[32] - error[48]) / 16)
            steps.append((error[16] - error[32]) / 16)
    return sum(steps) / len(steps)


def read_sample(folder, vdd):
    log_text = (folder / "command.log").read_text()
    figures = parse_command_log(log_text, folder / "command.log")
    slope, curve = level_terms(figures["levels"], vdd)
    measurements = parse_measurements((folder / "measurements.csv").read_text(),
                                      folder / "measurements.csv")
    return {"offset_mv": figures["offset_mv"], "zone_mv": figures["zone_mv"],
            "step_mv": trim_step_mv(measurements), "slope_mv": slope, "curve_mv": curve}


def read_samples(trim_dir, corner, vdd):
    folders = sorted((path for path in trim_dir.glob(f"{corner}_sample_*")
                      if SAMPLE_FOLDER.fullmatch(path.name)
                      and SAMPLE_FOLDER.fullmatch(path.name)["corner"] == corner),
                     key=lambda path: int(SAMPLE_FOLDER.fullmatch(path.name)["number"]))
    if len(folders) < 2:
        raise RecordError(f"{trim_dir} holds {len(folders)} {corner} samples, too few for a spread")
    samples = [read_sample(folder, vdd) for folder in folders]
    return {name: numpy.array([sample[name] for sample in samples]) for name in DRAWN}


def draw_parts(statistics, count, seed, corner_index):
    """Independent normal draws with the samples' means and standard deviations."""
    generator = numpy.random.default_rng([seed, corner_index])
    return {name: generator.normal(statistics[name][0], statistics[name][1], count)
            for name in DRAWN}


def part_card(card, part, nominal_step_mv):
    """A corner card moved to one drawn part.

    The trim logs give errors Vout-Vin, while the model's centre and level
    terms are input offsets Vin-Vout, so those change sign. The bit weights
    keep the corner's own step and take the part's ratio to the samples' mean,
    because the tester measured every sample at 27 C and 5 V.
    """
    mapped = dict(card)
    mapped["centre"] = -1e-3 * part["offset_mv"]
    ratio = part["step_mv"] / nominal_step_mv
    for bit in range(trim.BITS):
        mapped[f"bit{bit}"] = card[f"bit{bit}"] * ratio
    mapped["level_slope"] = -1e-3 * part["slope_mv"]
    mapped["level_curve"] = -1e-3 * part["curve_mv"]
    mapped["zone"] = 1e-3 * part["zone_mv"]
    return mapped


def signoff_run(trim_dir):
    """Name of the sign-off run whose trim folders were read."""
    trim_dir = trim_dir.resolve()
    parts = []
    result = subprocess.run(["git", "-C", str(trim_dir), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode == 0:
        parts.append(f"commit {result.stdout.strip()}")
    report = trim_dir.parent.parent / "report.json"
    if report.exists():
        data = json.loads(report.read_text())
        parts.append(f"signoff {data.get('version', '?')}, verdict {data.get('verdict', '?')}")
    if not parts:
        return f"the sign-off run in {trim_dir}"
    return f"the sign-off run at {parts[0]}" + "".join(f" ({part})" for part in parts[1:])


# Decks of model parts

def column_text():
    match = re.search(r"^\.subckt column near far\n.*?^\.ends\n", STEP.read_text(), re.M | re.S)
    if match is None:
        raise RecordError(f"{STEP} holds no 'column' subcircuit")
    return match[0]


def production_schedule(vdd):
    """Input and trim pin schedules and reading windows of the tester's run at vdd."""
    levels = {"low": trim.LOW_LEVEL, "high": vdd - trim.TOP_MARGIN}
    drive = trim.Schedule(trim.LOW_LEVEL - trim.APPROACH_STEP)
    trims = [trim.Schedule(vdd * bit) for bit in trim.code_bits(trim.CODES[0])]
    windows = []
    for code in trim.CODES:
        for level_key in trim.TESTER_LEVELS:
            for approach in trim.APPROACHES:
                sign = -1 if approach == "below" else 1
                drive.hold(levels[level_key] + sign * trim.APPROACH_STEP, trim.HOLD)
                for schedule, bit in zip(trims, trim.code_bits(code)):
                    schedule.hold(vdd * bit, trim.HOLD)
                start_time, stop_time = drive.hold(levels[level_key], trim.HOLD)
                for schedule in trims:
                    schedule.hold(schedule.value, trim.HOLD)
                windows.append((f"{code}_{level_key}_{approach}", start_time, stop_time))
    return drive, trims, windows


def check_schedule(vdd):
    """Input schedule and windows of the final check, rising then falling."""
    levels = trim.judged_levels(vdd)
    drive = trim.Schedule(trim.RISING_ENTRY)
    windows = []
    for direction, sequence, entry in (
            ("rise", levels, trim.RISING_ENTRY),
            ("fall", levels[::-1], vdd - trim.FALLING_ENTRY_MARGIN)):
        drive.hold(entry, trim.HOLD)
        for level in sequence:
            start_time, stop_time = drive.hold(level, trim.HOLD)
            windows.append((f"{direction}_{trim.level_name(level)}", start_time, stop_time))
    return drive, windows, levels


def gray_levels(vdd):
    return [trim.LOW_LEVEL + index * (vdd - 2.0) / (GRAY_LEVELS - 1)
            for index in range(GRAY_LEVELS)]


def linearity_schedule(levels, indices):
    """Each gray level approached from 0.2 V below and from 0.2 V above."""
    drive = trim.Schedule(levels[indices[0]] - trim.APPROACH_STEP)
    windows = []
    for index in indices:
        for approach, sign in (("below", -1), ("above", 1)):
            drive.hold(levels[index] + sign * trim.APPROACH_STEP, trim.HOLD)
            start_time, stop_time = drive.hold(levels[index], trim.HOLD)
            windows.append((f"{approach}_{index:03d}", start_time, stop_time))
    return drive, windows


def part_measures(windows, count):
    """Mean and ripple of the far-end error of every part in every window."""
    return [[(f"{kind}{suffix}_n{index}", function, f"error{index}", start_time, stop_time)
             for suffix, start_time, stop_time in windows
             for kind, function in (("e", "avg"), ("p", "pp"))]
            for index in range(count)]


def deck(title, vdd, temp, cards, drive, pins, measures, stop):
    """One deck of model parts, each with its card, trim sources and column line."""
    lines = [title, f".temp {temp:g}", f"vdd vdd 0 {vdd:g}",
             f"vdrive drive 0 {drive.pwl()}", "rin drive in 1k", ""]
    for index, card in enumerate(cards):
        nodes = " ".join(f"t{index}_{bit}" for bit in range(trim.BITS))
        lines.append(f".model {MODEL_NAME}_{index} colbuf {card_text(card)}")
        lines.append(f"ib{index} vdd bias{index} 1u")
        lines += [f"vt{index}_{bit} t{index}_{bit} 0 {source}"
                  for bit, source in enumerate(pins[index])]
        lines.append(f"nbuf{index} vdd 0 bias{index} in out{index} {nodes} {MODEL_NAME}_{index}")
        lines.append(f"xline{index} out{index} far{index} column")
    lines += ["", column_text(), ".control", f"pre_osdi {OSDI}", "set num_threads=1",
              "save v(in) " + " ".join(f"v(far{index})" for index in range(len(cards))),
              f"tran {trim.MAX_STEP:.3g} {stop:.9g} 0 {trim.MAX_STEP:.3g}"]
    lines += [f"let error{index} = v(far{index}) - v(in)" for index in range(len(cards))]
    lines += [f"meas tran {name} {function} {vector} from={start_time:.9g} to={stop_time:.9g}"
              for part in measures for name, function, vector, start_time, stop_time in part]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text, temp):
    """Run one deck and return each part's readings in V, by window."""
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    try:
        output = finish(folder, name, start(folder, name, text))
        trim.check_log(output, temp)
    except (BenchError, trim.BenchError) as problem:
        raise RecordError(f"{folder.relative_to(ROOT)}: {problem}")
    return output


def read_parts(output, measures, source):
    try:
        values = trim.read_measures(output, [line for part in measures for line in part])
    except trim.BenchError as problem:
        raise RecordError(f"{source}: {problem}")
    readings = []
    for index, part in enumerate(measures):
        ending = f"_n{index}"
        readings.append({name[:-len(ending)]: values[name] for name, *_ in part})
    return readings


def worst_ripple_mv(readings):
    return max(value * 1e3 for part in readings for name, value in part.items()
               if name.startswith("p"))


def tester_code(rows, folder=None):
    """The tester's code for one part's rows, written and read as the tester reads them."""
    text = "code,level,approach,error_mv\n" + "".join(
        f"{code},{level_key},{approach},{error_mv:.4f}\n"
        for code, level_key, approach, error_mv in rows)
    if folder is not None:
        (folder / "measurements.csv").write_text(text)
    code, predicted = tester.choose(parse_measurements(text, "model part rows"))
    return code, predicted


def trim_parts(folder, vdd, temp, cards, label):
    """Run the tester's procedure at the corner and return each part's code and offset."""
    drive, trims, windows = production_schedule(vdd)
    measures = part_measures(windows, len(cards))
    pins = [[schedule.pwl() for schedule in trims]] * len(cards)
    text = deck(f"* colbuf model parts, tester run, {label}", vdd, temp, cards,
                drive, pins, measures, drive.time)
    readings = read_parts(simulate(folder, "tester_run", text, temp), measures, label)
    results = []
    for part in readings:
        rows, offset_mv = trim.production_figures(part)
        code, predicted = tester_code(rows, folder if len(cards) == 1 else None)
        results.append({"code": code, "predicted_mv": predicted, "offset_mv": offset_mv})
    return results, worst_ripple_mv(readings)


def check_parts(folder, vdd, temp, cards, codes, label):
    """Worst far-end error of each part at its code, over the judged levels."""
    drive, windows, levels = check_schedule(vdd)
    measures = part_measures(windows, len(cards))
    pins = [[f"{vdd * bit:g}" for bit in trim.code_bits(code)] for code in codes]
    text = deck(f"* colbuf model parts, check run, {label}", vdd, temp, cards,
                drive, pins, measures, drive.time)
    readings = read_parts(simulate(folder, "check_run", text, temp), measures, label)
    worst = [max(abs(value) * 1e3 for name, value in part.items() if name.startswith("e"))
             for part in readings]
    return worst, worst_ripple_mv(readings)


def warn_ripple(label, ripple_mv):
    if ripple_mv > trim.RIPPLE_WARNING:
        log(f"warning: {label} did not settle, its errors are means over ripple "
            f"of up to {ripple_mv:.1f} mV")


# Run names and output files

def model_name():
    digest = hashlib.sha1(f"blob {len(MODEL_SOURCE.read_bytes())}\0".encode()
                          + MODEL_SOURCE.read_bytes()).hexdigest()
    return f"model/colbuf.va (blob {digest[:7]}) fitted by bench/model.py at each corner"


def head_commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write_csv(path, comments, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {comment}" for comment in comments] + [",".join(header)]
    lines += [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    log(f"wrote {path.relative_to(ROOT)}")


def save_plot(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR})
    size = path.stat().st_size
    log(f"wrote {path.relative_to(ROOT)} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise RecordError(f"{path.relative_to(ROOT)} is {size // 1024} kB, over 100 kB")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def run_jobs(jobs):
    """Run (label, function) jobs on at most JOBS threads, each with one ngspice at a time."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {pool.submit(function): label for label, function in jobs}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            # Drop the waiting decks, so a failure stops the record soon
            for future in futures:
                future.cancel()
            raise
    return results


# Linearity

def linearity_corner(corner, vdd, temp, card):
    """Trim the corner's part, then read every gray level at its code."""
    folder = RECORDS / f"linearity_{corner}"
    label = f"{corner}, {temp:g} C, {vdd:g} V"
    results, ripple = trim_parts(folder, vdd, temp, [card], label)
    warn_ripple(f"{corner} tester run", ripple)
    code = results[0]["code"]
    log(f"{corner}: tester chose code {code} (predicted {results[0]['predicted_mv']:.3f} mV, "
        f"untrimmed offset {results[0]['offset_mv']:+.3f} mV)")

    levels = gray_levels(vdd)
    drive, windows = linearity_schedule(levels, range(GRAY_LEVELS))
    measures = part_measures(windows, 1)
    pins = [[f"{vdd * bit:g}" for bit in trim.code_bits(code)]]
    text = deck(f"* colbuf model, gray levels, {label}, code {code}",
                vdd, temp, [card], drive, pins, measures, drive.time)
    readings = read_parts(simulate(folder, "levels", text, temp), measures, f"{corner} levels")
    warn_ripple(f"{corner} level run", worst_ripple_mv(readings))
    log(f"{corner}: {GRAY_LEVELS} levels read")
    errors = {}
    for window, value in readings[0].items():
        if window.startswith("e"):
            approach, index = window[1:].split("_")
            errors[(approach, int(index))] = value * 1e3
    return code, errors


def linearity(cards, corners):
    log("linearity: the model parts are trimmed at each corner itself, while the "
        "transistor trim bench trims at 27 C and 5 V")
    runs = run_jobs([(corner, lambda corner=corner: linearity_corner(
        corner, *corners[corner], cards[corner])) for corner in CORNERS])
    codes = {corner: runs[corner][0] for corner in CORNERS}

    summary = []
    series = {}
    for corner in CORNERS:
        vdd, _ = corners[corner]
        levels = gray_levels(vdd)
        errors = runs[corner][1]
        table = [(index, levels[index], approach, errors[(approach, index)])
                 for index in range(GRAY_LEVELS) for approach in trim.APPROACHES]
        path = RECORDS / f"linearity_{corner}.csv"
        path.write_text("index,level_v,approach,error_mv\n" + "".join(
            f"{index},{level:.6f},{approach},{error:.4f}\n" for index, level, approach, error in table))
        worst = max(table, key=lambda row: abs(row[3]))
        over = sum(1 for index in range(GRAY_LEVELS)
                   if max(abs(errors[(approach, index)]) for approach in trim.APPROACHES) > LIMIT_MV)
        summary.append((corner, codes[corner], GRAY_LEVELS, f"{abs(worst[3]):.3f}",
                        f"{worst[1]:.4f}", over))
        series[corner] = table
        log(f"{corner}: code {codes[corner]}, worst {worst[3]:+.3f} mV at {worst[1]:.3f} V "
            f"({worst[2]}), {over} levels over {LIMIT_MV:g} mV")

    comments = [
        "Generated by scripts/records.py in make linearity, from commit "
        f"{head_commit()}, with the behaviour model {model_name()} "
        "(signoff sim signoff/colbuf.toml model, cards in build/records/model_C)",
        "Each model part is trimmed by tester/colbuf_tester.py at the corner itself, "
        "while the transistor trim bench trims at 27 C and 5 V",
        f"The error Vout(far)-Vin is read at {GRAY_LEVELS} gray levels from 1.5 V to "
        "VDD-0.5 V, each approached from 0.2 V below and above",
        "worst_mv is the largest |error| and over_4mv counts the levels whose worse "
        f"approach exceeds {LIMIT_MV:g} mV",
    ]
    write_csv(SUMMARIES / "linearity_summary.csv", comments,
              ("corner", "code", "levels", "worst_mv", "worst_level_v", "over_4mv"), summary)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, table in series.items():
        for approach, style in (("below", "-"), ("above", "--")):
            points = [(level, error) for _, level, kind, error in table if kind == approach]
            axes.plot(*zip(*points), style, color=COLOURS[corner], linewidth=1,
                      label=f"{corner} code {codes[corner]}, from {approach}")
    axes.set_xlabel("level (V)")
    axes.set_ylabel("Vout(far) - Vin (mV)")
    axes.set_title(f"make linearity: colbuf.va model, cards fitted by bench/model.py\n"
                   f"trimmed at each corner, commit {head_commit()}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    save_plot(figure, PLOTS / "linearity.png")
    plt.close(figure)


# Yield

def yield_group(corner, vdd, temp, cards, group, groups):
    folder = RECORDS / f"yield_{corner}" / f"deck_{group:02d}"
    label = f"{corner} deck {group + 1} of {groups}"
    results, ripple = trim_parts(folder, vdd, temp, cards, label)
    warn_ripple(f"{label} tester run", ripple)
    codes = [result["code"] for result in results]
    worst, ripple = check_parts(folder, vdd, temp, cards, codes, label)
    warn_ripple(f"{label} check run", ripple)
    within = sum(1 for value in worst if value <= LIMIT_MV)
    log(f"{label} done: {within} of {len(cards)} parts within {LIMIT_MV:g} mV")
    return codes, worst


def yield_record(arguments, cards, corners):
    trim_dir = arguments.trim_dir.resolve()
    if not trim_dir.is_dir():
        raise RecordError(f"no trim folders at {trim_dir}: run make signoff or pass --trim-dir")
    run = signoff_run(trim_dir)
    log(f"reading the trimmed samples of {run}")

    plans = {}
    for corner_index, corner in enumerate(CORNERS):
        vdd, temp = corners[corner]
        samples = read_samples(trim_dir, corner, vdd)
        statistics = {name: (float(numpy.mean(values)), float(numpy.std(values, ddof=1)))
                      for name, values in samples.items()}
        count = len(samples["offset_mv"])
        log(f"{corner}: {count} samples, " + ", ".join(
            f"{name} {mean:+.4f} sd {sd:.4f}" for name, (mean, sd) in statistics.items()))
        log(f"{corner}: card step {card_step_mv(cards[corner]):.4f} mV at {temp:g} C, "
            f"samples' mean step {statistics['step_mv'][0]:.4f} mV at 27 C")
        draws = draw_parts(statistics, arguments.parts, SEED, corner_index)
        parts = [{name: float(draws[name][index]) for name in DRAWN}
                 for index in range(arguments.parts)]
        mapped = [part_card(cards[corner], part, statistics["step_mv"][0]) for part in parts]
        plans[corner] = (parts, mapped, statistics, count)

    jobs = []
    for corner in CORNERS:
        vdd, temp = corners[corner]
        mapped = plans[corner][1]
        groups = math.ceil(len(mapped) / arguments.deck_parts)
        for group in range(groups):
            chosen = mapped[group * arguments.deck_parts:(group + 1) * arguments.deck_parts]
            jobs.append(((corner, group), lambda corner=corner, vdd=vdd, temp=temp,
                         chosen=chosen, group=group, groups=groups: yield_group(
                             corner, vdd, temp, chosen, group, groups)))
    log(f"running {len(jobs)} decks of up to {arguments.deck_parts} parts, {JOBS} at once")
    outcome = run_jobs(jobs)

    summary = []
    worst_by_corner = {}
    for corner in CORNERS:
        parts, mapped, statistics, count = plans[corner]
        codes, worst = [], []
        for group in range(math.ceil(len(parts) / arguments.deck_parts)):
            codes += outcome[(corner, group)][0]
            worst += outcome[(corner, group)][1]
        table = RECORDS / f"yield_{corner}.csv"
        table.write_text(",".join(("part",) + DRAWN + ("code", "worst_mv")) + "\n" + "".join(
            f"{index}," + ",".join(f"{part[name]:.5f}" for name in DRAWN)
            + f",{code},{value:.4f}\n"
            for index, (part, code, value) in enumerate(zip(parts, codes, worst))))
        values = numpy.array(worst)
        within = int(numpy.sum(values <= LIMIT_MV))
        summary.append((corner, len(values), within, f"{within / len(values):.4f}",
                        f"{values.max():.3f}", f"{numpy.median(values):.3f}",
                        f"{numpy.percentile(values, 99):.3f}"))
        worst_by_corner[corner] = values
        log(f"{corner}: {within} of {len(values)} parts within {LIMIT_MV:g} mV, worst "
            f"{values.max():.3f} mV, median {numpy.median(values):.3f} mV")

    counts = ", ".join(f"{corner} {plans[corner][3]}" for corner in CORNERS)
    comments = [
        f"Generated by scripts/records.py in make yield, from commit {head_commit()}, "
        f"with the behaviour model {model_name()}, reading the trimmed samples of {run}",
        f"Parts drawn with seed {SEED} from independent normal distributions of untrimmed "
        "offset, zone width, trim step and level slope and curvature, with the means and "
        f"standard deviations of the trimmed transistor samples ({counts})",
        "Each part takes the corner's card with its drawn offset, zone and level terms, "
        "and bit weights scaled by its step over the samples' mean step",
        "Each part is trimmed by tester/colbuf_tester.py at the corner itself and checked "
        "at 1.5 V to VDD-0.5 V in 0.5 V steps, rising then falling",
        "worst_mv, median_mv and p99_mv are taken over the largest |error| of each part",
    ]
    write_csv(SUMMARIES / "yield.csv", comments,
              ("corner", "parts", "within_4mv", "fraction", "worst_mv", "median_mv", "p99_mv"),
              summary)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4))
    top = max(LIMIT_MV * 1.1, max(values.max() for values in worst_by_corner.values()))
    bins = numpy.linspace(0, top, 50)
    for corner, values in worst_by_corner.items():
        axes.hist(values, bins=bins, histtype="step", linewidth=1.2, color=COLOURS[corner],
                  label=f"{corner}: {numpy.sum(values <= LIMIT_MV)} of {len(values)} within")
    axes.axvline(LIMIT_MV, color="black", linestyle="--", linewidth=1, label="4 mV limit")
    axes.set_xlabel("worst |Vout(far) - Vin| of a part after trim (mV)")
    axes.set_ylabel("parts")
    axes.set_title(f"make yield: colbuf.va model, commit {head_commit()}, seed {SEED}\n"
                   f"independent normal draws from the trimmed samples of\n{run}", fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save_plot(figure, PLOTS / "yield.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records of the behaviour model.")
    parser.add_argument("record", choices=("linearity", "yield"))
    parser.add_argument("--reuse", action="store_true",
                        help="keep a fitted card that is already in build/records")
    parser.add_argument("--trim-dir", type=pathlib.Path, default=TRIM_DIR,
                        help="trim folders of the sign-off run, for yield")
    parser.add_argument("--parts", type=int, default=PARTS, help="drawn parts per corner")
    parser.add_argument("--deck-parts", type=int, default=DECK_PARTS,
                        help="parts in one deck")
    arguments = parser.parse_args(argv)

    began = time.monotonic()
    try:
        if not OSDI.exists():
            raise RecordError(f"no compiled model at {OSDI.relative_to(ROOT)}: run make model")
        if arguments.parts < 1 or arguments.deck_parts < 1:
            raise RecordError("--parts and --deck-parts must be positive")
        corners = corner_table()
        cards = fit_cards(arguments.reuse)
        if arguments.record == "linearity":
            linearity(cards, corners)
        else:
            yield_record(arguments, cards, corners)
    except (RecordError, OSError, tomllib.TOMLDecodeError, json.JSONDecodeError) as problem:
        print(f"records: error: {problem}", file=sys.stderr, flush=True)
        return 1
    log(f"{arguments.record} done in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
