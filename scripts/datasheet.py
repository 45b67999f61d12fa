#!/usr/bin/env python3
# Datasheet table and plots

import argparse
import concurrent.futures
import csv
import fnmatch
import math
import pathlib
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from hold import BAND, LOAD_TITLES, LOADS, OPENS, STEPS, WINDOW  # noqa: E402
from hold import read_waveform as read_hold_waveform  # noqa: E402
from spicerun import FAILURE, BenchError  # noqa: E402

LIMITS = ROOT / "signoff" / "colbuf.limits.toml"
CONFIG = ROOT / "signoff" / "colbuf.toml"
PENDING = ROOT / "signoff" / "pending"
TABLE = ROOT / "doc" / "datasheet_table.rst"
PLOTS = ROOT / "doc" / "plots"
SIGNOFF_DIR = ROOT / "build" / "signoff" / "colbuf"

PLOT_CORNERS = ("tt", "ss_cold", "ff_hot")
HOLD_CORNER = "tt"
CODES = range(64)
MID_CODE = 32
MAX_JOBS = 3
PLOT_BYTES = 100_000
RERUN_TOLERANCE = 1e-3
SETTLE_BAND_MV = 5

# Name this script in every plot, in place of the matplotlib version
GENERATOR = "scripts/datasheet.py, generated; do not edit"

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
LEVEL_LINE = re.compile(
    rf"trim: level ({NUMBER}) V: rising ({NUMBER}) mV, falling ({NUMBER}) mV")
CODE_LINE = re.compile(rf"code (\d+): edges ({NUMBER}) mV and ({NUMBER}) mV")
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")
TRAN_LINE = re.compile(r"^\s*tran\s", re.I)
HOLD_COLUMNS = ["load", "kind", "name", "time", "start", "stop", "ripple_mv", "pulses"]


# Short names of the specification's rows, for the table
TITLES = {
    "iq": "Quiescent current",
    "iq_stretch": "Quiescent current, stretch",
    "iq_samples": "Quiescent current, every trimmed sample",
    "settle_rise": "Settling, rising",
    "settle_fall": "Settling, falling",
    "static_error": "Static error after trim",
    "offset_sigma": "Untrimmed offset sigma",
    "ripple_lumped": "Hold ripple, 10 pF",
    "ripple_line": "Hold ripple, column line",
    "limit_cycle_lumped": "Current pulses, 10 pF, in the same window",
    "limit_cycle_line": "Current pulses, column line, in the same window",
    "trim_step_min": "Trim step, smallest",
    "trim_step_max": "Trim step, largest",
    "trim_range": "Trim half-range, smaller",
    "model_settle": "Model settling against transistors",
    "function_tt": "Gray-level misses after a supply ramp, tt",
    "function": "Gray-level misses after a supply ramp",
}


# The rows whose conditions the table states more closely than the
# specification's short text, with the hold bench's own window
HOLD_WINDOW = (f"peak-to-peak over the {WINDOW * 1e6:g} us window that opens "
               f"{OPENS * 1e6:g} us after each step")
ABOUT = {
    "ripple_lumped": f"{HOLD_WINDOW} (on 10 pF at OUT's last entry into the {BAND * 1e3:g} mV "
                     "band, where that is later), 10 pF lumped load",
    "ripple_line": f"{HOLD_WINDOW}, full column line",
}


class DatasheetError(RuntimeError):
    pass


def log(text):
    print(f"datasheet: {text}", flush=True)


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as problem:
        raise DatasheetError(f"cannot read {path}: {problem.strerror}")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as problem:
        raise DatasheetError(f"{path}: {problem}")


# Sign-off inputs

def read_pending(path):
    """Pending keys and their reasons, in file order."""
    pending = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config_name, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config_name}:spec:{row}", key):
            return reason
    return None


def read_values(path):
    """Rows of values.csv as {row: [(where, value, unit, netlist), ...]}."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    values = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path} line {number}: expected 5 fields, found {len(fields)}")
        row, where, value, unit, netlist = fields
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {value!r} is not a number")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def where_corner(where):
    """The corner of a values.csv place such as 'tt sample 3' or 'ss_cold, sigma of 20 samples'."""
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def cell_views(config):
    """The view that the sign-off simulates for each cell of the configuration."""
    views = {}
    for cell in config.get("cell", []):
        if cell.get("netlist"):
            views[cell["name"]] = "given netlist"
        elif cell.get("layout"):
            parasitics = cell.get("parasitics", "c")
            views[cell["name"]] = "extracted, C only" if parasitics == "c" else f"extracted, {parasitics.upper()}"
        else:
            views[cell["name"]] = "schematic"
    return views


def bench_view(bench, config, netlists, spec_dir):
    """The view of a bench's figures, from the netlist column and the configuration.

    "configured" means the cell's own key in signoff/colbuf.toml, and a cell
    with a layout key is simulated from its extraction. The run folders'
    cells.spice must say the same, or the table would name the wrong view.
    """
    if netlists == {"schematic"}:
        return "schematic"
    if netlists != {"configured"}:
        raise DatasheetError(f"bench {bench}: netlist column holds {sorted(netlists)}, "
                             f"expected configured or schematic")
    entry = next((b for b in config.get("bench", []) if b["name"] == bench), None)
    if entry is None:
        raise DatasheetError(f"bench {bench} is not in {CONFIG.relative_to(ROOT)}")
    views = cell_views(config)
    cells = [entry["cell"]] if entry.get("cell") else list(views)
    found = {views[cell] for cell in cells}
    if len(found) != 1:
        raise DatasheetError(f"bench {bench}: cells of mixed views {sorted(found)}")
    view = found.pop()

    # Check the extraction in one run folder of the bench
    if view.startswith("extracted"):
        runs = sorted((spec_dir / bench).glob("*/cells.spice"))
        if not runs:
            raise DatasheetError(f"no run folder with cells.spice under {spec_dir / bench}")
        head = "\n".join(read_text(runs[0]).splitlines()[:5])
        if "extracted" not in head:
            raise DatasheetError(f"{runs[0]} does not name an extracted netlist, "
                                 f"but {CONFIG.relative_to(ROOT)} gives the cell a layout")
    return view


# Electrical characteristics table

def rst_text(text):
    """Plain text with the characters that reStructuredText would read as markup escaped."""
    return re.sub(r"([|*`\\])", r"\\\1", text)


def format_number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{format_number(spec['min'])} to {format_number(spec['max'])}"
    elif "max" in spec:
        text = f"at most {format_number(spec['max'])}"
    else:
        text = f"at least {format_number(spec['min'])}"
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def row_met(spec, numbers):
    low = spec.get("min", -math.inf)
    high = spec.get("max", math.inf)
    return all(low <= value <= high for value in numbers)


def runs_text(bench, spec, corners):
    text = f"``{bench}``, "
    if spec.get("samples") and not spec.get("statistic"):
        text += f"{spec['samples']} samples at "
    elif spec.get("statistic"):
        text += f"{spec['statistic']} of {spec['samples']} samples at "
    return text + ", ".join(corners)


def table_rows(limits, config, values, pending, spec_dir):
    all_corners = [corner["name"] for corner in limits["corner"]]
    config_name = config.get("name", CONFIG.stem)
    rows = []
    problems = []
    for spec in limits["spec"]:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        corners = spec.get("corners", all_corners)
        title = TITLES.get(name, name)
        about = f"{title} (``{name}``)\n\n{rst_text(ABOUT.get(name, spec['about']))}"
        unit = spec.get("unit", "")

        # Escape a unit such as %, which alone in a cell reads as a transition
        if unit and not unit[0].isalnum():
            unit = "\\" + unit
        entries = values.get(name)

        # Print a pending row that has no figures as not measured
        if not entries:
            reason = pending_reason(pending, config_name, name)
            if reason is None:
                problems.append(f"row {name} is not in values.csv and not in signoff/pending")
                continue
            status = f"not measured, because {rst_text(reason)}"
            rows.append([about] + ["not measured"] * 3 + [limit_text(spec), unit,
                         runs_text(bench, spec, corners), "not run", status])
            continue

        # Check that every corner of the row is there
        by_corner = {}
        for where, value, _, _ in entries:
            by_corner.setdefault(where_corner(where), []).append(value)
        missing = [corner for corner in corners if corner not in by_corner]
        if missing:
            problems.append(f"row {name} has no value at {', '.join(missing)}")
            continue
        samples = spec.get("samples") if not spec.get("statistic") else None
        short = [f"{len(by_corner[corner])} at {corner}" for corner in corners
                 if samples and len(by_corner[corner]) != samples]
        if short:
            problems.append(f"row {name} has {', '.join(short)} samples, not {samples}")
            continue

        numbers = [value for _, value, _, _ in entries]
        typical = statistics.median(by_corner["tt"]) if "tt" in by_corner else None
        view = bench_view(bench, config, {netlist for *_, netlist in entries}, spec_dir)
        status = "met" if row_met(spec, numbers) else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        rows.append([about, format_number(min(numbers)),
                     format_number(typical) if typical is not None else "",
                     format_number(max(numbers)), limit_text(spec), unit,
                     runs_text(bench, spec, corners), view, status])
    if problems:
        raise DatasheetError("values.csv does not cover the specification:\n  " + "\n  ".join(problems))
    return rows


def write_table(rows, path, source):
    header = ["Parameter", "Min", "Typ", "Max", "Limit", "Unit", "Runs", "View", "Status"]
    lines = [f".. Generated by scripts/datasheet.py from the sign-off's values in {source}. Do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 30 7 7 7 10 5 14 10 10",
             ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            marker = "* -" if index == 0 else "  -"
            paragraphs = cell.split("\n\n")
            lines.append(f"   {marker} {paragraphs[0]}".rstrip())
            for paragraph in paragraphs[1:]:
                lines += ["", f"       {paragraph}"]
    path.write_text("\n".join(lines) + "\n")


# Reruns of the sign-off decks

def deck_with_wrdata(text, vectors):
    """The deck with a wrdata of the vectors after its tran line."""
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if TRAN_LINE.match(line)]
    if len(trans) != 1:
        raise DatasheetError(f"deck holds {len(trans)} tran lines, not 1")
    lines[trans[0] + 1:trans[0] + 1] = [
        "set wr_singlescale", "set wr_vecnames", f"wrdata waveform.txt {' '.join(vectors)}"]
    return "\n".join(lines) + "\n"


def rerun(name, source, spiceinit, vectors, work):
    """Copy a run folder, add the wrdata, run ngspice and return (columns, figures)."""
    folder = work / name
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("run.log*"))
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(deck_with_wrdata(read_text(deck), vectors))

    log(f"{name}: ngspice started in {folder}")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / "rerun.log").write_text(result.stdout)
    if result.returncode != 0:
        raise DatasheetError(f"{name}: ngspice exited with status {result.returncode}, "
                             f"log in {folder / 'rerun.log'}")
    if "No compatibility mode selected" in result.stdout:
        raise DatasheetError(f"{name}: ngspice ran without the start-up file")
    for line in result.stdout.splitlines():
        if FAILURE.search(line):
            raise DatasheetError(f"{name}: ngspice reported '{line.strip()}'")

    figures = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    columns = read_waveform(folder / "waveform.txt", ["time"] + vectors)
    log(f"{name}: done in {time.monotonic() - started:.0f} s, {len(columns['time'])} points")
    return columns, figures


def read_waveform(path, names):
    import numpy

    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != names:
        raise DatasheetError(f"{path}: expected columns {names}, found {lines[:1]}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as problem:
        raise DatasheetError(f"{path}: {problem}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise DatasheetError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def agrees(value, signed):
    return abs(value - signed) <= RERUN_TOLERANCE * max(abs(signed), 1e-3)


def check_rerun(name, bench, corner, figures, limits, values):
    """Compare the rerun's printed figures with the sign-off's values of that run."""
    for spec in limits["spec"]:
        figure_bench, _, figure = spec["figure"].partition(".")
        if figure_bench != bench:
            continue
        signed = [value for where, value, _, _ in values.get(spec["name"], []) if where == corner]
        if not signed:
            continue
        if figure not in figures:
            raise DatasheetError(f"{name}: the rerun printed no {figure}")
        if not agrees(figures[figure], signed[0]):
            raise DatasheetError(f"{name}: the rerun gave {figure} = {figures[figure]:.6g}, "
                                 f"but values.csv holds {signed[0]:.6g} for {spec['name']}")


# Hold bench output

def read_hold_windows(path):
    """The holds of a hold_windows.csv as {load: [hold, ...]}, in file order."""
    reader = csv.reader(read_text(path).splitlines())
    header = next(reader, None)
    if header != HOLD_COLUMNS:
        raise DatasheetError(f"{path}: unexpected header {header}")
    holds = {load: [] for load in LOADS}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(HOLD_COLUMNS):
            raise DatasheetError(f"{path} line {number}: expected {len(HOLD_COLUMNS)} fields, "
                                 f"found {len(fields)}")
        load, kind, name = fields[:3]
        if load not in holds:
            raise DatasheetError(f"{path} line {number}: unknown load {load!r}")
        try:
            step, start, stop, ripple = (float(field) for field in fields[3:7])
            pulses = int(fields[7])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: {','.join(fields[3:])} are not numbers")
        if not all(math.isfinite(value) for value in (step, start, stop, ripple)):
            raise DatasheetError(f"{path} line {number}: a value is not finite")
        if not step <= start < stop:
            raise DatasheetError(f"{path} line {number}: the window {start:.6g} s to "
                                 f"{stop:.6g} s does not follow the step at {step:.6g} s")
        holds[load].append({"kind": kind, "name": name, "time": step, "start": start,
                            "stop": stop, "ripple_mv": ripple, "pulses": pulses})

    # Check the count of holds on each load
    short = [f"{len(found)} holds on {LOAD_TITLES[load]}, not {len(STEPS)}"
             for load, found in holds.items() if len(found) != len(STEPS)]
    if short:
        raise DatasheetError(f"{path}: {'; '.join(short)}")
    return holds


def check_hold_windows(holds, corner, values):
    """Compare each load's worst ripple with the sign-off's ripple row."""
    for load, found in holds.items():
        row = f"ripple_{load}"
        signed = [value for where, value, _, _ in values.get(row, []) if where == corner]
        if len(signed) != 1:
            raise DatasheetError(f"values.csv holds {len(signed)} {row} values at {corner}, not 1")
        worst = max(found, key=lambda hold: hold["ripple_mv"])
        if not agrees(worst["ripple_mv"], signed[0]):
            raise DatasheetError(f"hold_windows.csv gives {worst['ripple_mv']:.6g} mV after the "
                                 f"{worst['name']} on {LOAD_TITLES[load]}, but values.csv holds "
                                 f"{signed[0]:.6g} for {row}")


def hold_traces(run_dir, holds):
    """Each hold's OUT - IN in mV against the time since its window opened, in us."""
    traces = {}
    for load, found in holds.items():
        path = run_dir / f"hold_{load}" / "waveform.txt"
        try:
            seconds, error, _ = read_hold_waveform(path)
        except OSError as problem:
            raise DatasheetError(f"cannot read {path}: {problem.strerror}")
        except (BenchError, ValueError) as problem:
            raise DatasheetError(f"{path}: {problem}")
        traces[load] = []
        for hold in found:
            inside = (seconds >= hold["start"]) & (seconds <= hold["stop"])
            if inside.sum() < 2:
                raise DatasheetError(f"{path}: fewer than two points in the window after the "
                                     f"{hold['name']}")
            traces[load].append((hold["name"], (seconds[inside] - hold["start"]) * 1e6,
                                 error[inside] * 1e3))
    return traces


# Log parsers

def parse_levels(path):
    """Trimmed errors as [(level V, rising mV, falling mV)] from a trim command log."""
    levels = []
    for line in read_text(path).splitlines():
        if not line.startswith("trim: level"):
            continue
        match = LEVEL_LINE.fullmatch(line.strip())
        if not match:
            raise DatasheetError(f"{path}: cannot parse '{line.strip()}'")
        levels.append(tuple(float(group) for group in match.groups()))
    if not levels:
        raise DatasheetError(f"{path}: no 'trim: level' lines")
    return levels


def parse_codes(path):
    """Zone centres as {code: mV} from a trimdac walk log."""
    centres = {}
    for line in read_text(path).splitlines():
        if not line.startswith("code "):
            continue
        match = CODE_LINE.fullmatch(line.strip())
        if not match:
            raise DatasheetError(f"{path}: cannot parse '{line.strip()}'")
        code = int(match[1])
        if code in centres:
            raise DatasheetError(f"{path}: code {code} appears twice")
        centres[code] = (float(match[2]) + float(match[3])) / 2
    if not centres:
        raise DatasheetError(f"{path}: no 'code N: edges' lines")
    return centres


def trim_errors(spec_dir, corner, samples):
    errors = []
    for sample in range(1, samples + 1):
        errors.append(parse_levels(spec_dir / "trim" / f"{corner}_sample_{sample}" / "command.log"))
    return errors


def trimdac_centres(spec_dir, corner):
    logs = sorted((spec_dir / "trimdac" / corner).glob("codes_*.log"))
    if not logs:
        raise DatasheetError(f"no codes_*.log in {spec_dir / 'trimdac' / corner}")
    centres = {}
    for path in logs:
        for code, centre in parse_codes(path).items():
            if code in centres:
                raise DatasheetError(f"{path}: code {code} is in another walk too")
            centres[code] = centre
    missing = [code for code in CODES if code not in centres]
    if missing:
        raise DatasheetError(f"trimdac {corner}: no centre for codes {missing}")
    return [centres[code] for code in CODES]


# Plots

def start_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 7, "axes.titlesize": 7, "lines.linewidth": 0.8})
    return pyplot


def save_figure(pyplot, figure, name):
    path = PLOTS / name
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR})
    pyplot.close(figure)
    size = path.stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_BYTES}")
    log(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def plot_step(runs, view):
    pyplot = start_figure()
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for corner, columns in runs.items():
        time_us = columns["time"] * 1e6
        line, = top.plot(time_us, columns["v(far)"], label=f"{corner} v(far)")
        top.plot(time_us, columns["v(in)"], color=line.get_color(), linestyle=":",
                 label=f"{corner} v(in)")
        bottom.plot(time_us, (columns["v(far)"] - columns["v(in)"]) * 1e3, label=corner)
    top.set_ylabel("V")
    top.legend(ncol=3, loc="lower right", bbox_to_anchor=(1, 0.08))
    top.set_title(f"step bench, far end of the column line, {', '.join(runs)}, {view}")
    for edge in (-SETTLE_BAND_MV, SETTLE_BAND_MV):
        bottom.axhline(edge, color="grey", linestyle="--")
    bottom.set_ylim(-20, 20)
    bottom.set_ylabel("v(far) - v(in) (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    save_figure(pyplot, figure, "step.png")


def plot_static_error(errors, samples, view, limit):
    pyplot = start_figure()
    figure, axes = pyplot.subplots(1, len(errors), sharey=True, figsize=(6, 4), dpi=100)
    for axis, (corner, parts) in zip(axes, errors.items()):
        for part in parts:
            levels = [level for level, _, _ in part]
            line, = axis.plot(levels, [rising for _, rising, _ in part], marker=".", markersize=2)
            axis.plot(levels, [falling for _, _, falling in part], color=line.get_color(), linestyle=":")
        for edge in (-limit, limit):
            axis.axhline(edge, color="grey", linestyle="--")
        axis.set_title(corner)
        axis.set_xlabel("level (V)")
    axes[0].set_ylabel("error after trim, v(far) - v(in) (mV)")
    axes[0].plot([], [], color="black", label="rising")
    axes[0].plot([], [], color="black", linestyle=":", label="falling")
    axes[0].legend(loc="lower left")
    figure.suptitle(f"trim bench, {samples} samples a corner, each at the tester's code, {view}",
                    fontsize=7)
    save_figure(pyplot, figure, "static_error.png")


def plot_trim_transfer(centres, view, step_min, step_max):
    pyplot = start_figure()
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6, 4), dpi=100)
    for corner, values in centres.items():
        left.plot(list(CODES), values, marker=".", markersize=2, label=corner)
        steps = [later - earlier for earlier, later in zip(values, values[1:])]
        right.plot(list(CODES)[1:], steps, marker=".", markersize=2, label=corner)
    left.set_title(f"trimdac bench, zone centre, {view}")
    left.set_xlabel("code")
    left.set_ylabel("zone centre (mV)")
    left.axvline(MID_CODE, color="grey", linestyle=":")
    left.legend()
    for edge in (step_min, step_max):
        right.axhline(edge, color="grey", linestyle="--")
    right.set_title(f"trimdac bench, step to each code, {view}")
    right.set_xlabel("code")
    right.set_ylabel("centre step from the code below (mV)")
    right.set_ylim(0, step_max * 1.2)
    right.legend()
    save_figure(pyplot, figure, "trim_transfer.png")


def plot_hold(traces, corner, view):
    pyplot = start_figure()
    figure, axes = pyplot.subplot_mosaic([list(traces), ["legend"] * len(traces)],
                                         height_ratios=[5, 1], figsize=(6, 4), dpi=100)
    opening = {
        "lumped": f"window from {OPENS * 1e6:g} us after the step, or from OUT's\n"
                  f"last entry into the {BAND * 1e3:g} mV band if later",
        "line": f"window from {OPENS * 1e6:g} us after the step",
    }
    load_names = {"lumped": "10 pF", "line": "column line"}
    for load, found in traces.items():
        axis = axes[load]
        for name, time_us, error_mv in found:
            axis.plot(time_us, error_mv, label=name)
        axis.set_title(f"hold bench, {corner}, {view}, {load_names[load]}\n{opening[load]}")
        axis.set_xlabel("time since the window opened (us)")
        axis.set_ylabel("OUT - IN (mV)")

    # Name the holds once, below both panels
    axes["legend"].axis("off")
    axes["legend"].legend(*axes[next(iter(traces))].get_legend_handles_labels(),
                          ncol=2, loc="center")
    save_figure(pyplot, figure, "hold.png")


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table and plots "
                                     "from the sign-off's output.")
    parser.add_argument("--signoff-dir", type=pathlib.Path, default=SIGNOFF_DIR,
                        help="output of 'signoff run signoff/colbuf.toml' "
                             "(default build/signoff/colbuf)")
    parser.add_argument("--keep-runs", action="store_true",
                        help="keep the temporary folder of the reruns")
    args = parser.parse_args(argv)
    signoff_dir = args.signoff_dir.resolve()
    spec_dir = signoff_dir / "spec"

    try:
        return write_datasheet(signoff_dir, spec_dir, args.keep_runs)
    except DatasheetError as problem:
        print(f"datasheet: error: {problem}", file=sys.stderr)
        return 1


def write_datasheet(signoff_dir, spec_dir, keep_runs):
    # Read the specification and the sign-off's figures
    limits = read_toml(LIMITS)
    config = read_toml(CONFIG)
    pending = read_pending(PENDING)
    values = read_values(spec_dir / "values.csv")
    log(f"read {sum(len(rows) for rows in values.values())} values of "
        f"{len(values)} rows from {spec_dir / 'values.csv'}")
    specs = {spec["name"]: spec for spec in limits["spec"]}

    # Write the table
    rows = table_rows(limits, config, values, pending, spec_dir)
    write_table(rows, TABLE, f"build/signoff/{signoff_dir.name}/spec/values.csv")
    log(f"wrote {TABLE.relative_to(ROOT)} with {len(rows)} rows")

    # Parse the trim and trimdac logs before any simulation
    samples = specs["static_error"]["samples"]
    errors = {corner: trim_errors(spec_dir, corner, samples) for corner in PLOT_CORNERS}
    log(f"parsed {samples} trim logs at each of {', '.join(PLOT_CORNERS)}")
    centres = {corner: trimdac_centres(spec_dir, corner) for corner in PLOT_CORNERS}
    log(f"parsed the trimdac walks at {', '.join(PLOT_CORNERS)}")
    views = {}
    for bench in ("step", "hold", "trim", "trimdac"):
        netlists = {netlist for spec in limits["spec"] if spec["figure"].startswith(f"{bench}.")
                    for *_, netlist in values.get(spec["name"], [])}
        views[bench] = bench_view(bench, config, netlists, spec_dir)

    # Read the hold bench's windows and waveforms
    hold_dir = spec_dir / "hold" / HOLD_CORNER
    holds = read_hold_windows(hold_dir / "hold_windows.csv")
    check_hold_windows(holds, HOLD_CORNER, values)
    traces = hold_traces(hold_dir, holds)
    log(f"read {sum(len(found) for found in holds.values())} holds at {HOLD_CORNER} "
        f"from {hold_dir}, worst ripple agrees with values.csv")

    # Find the reruns' folders
    spiceinit = signoff_dir / "spice" / ".spiceinit"
    if "set num_threads=1" not in read_text(spiceinit).splitlines():
        raise DatasheetError(f"{spiceinit} does not set num_threads=1")
    jobs = {}
    for corner in PLOT_CORNERS:
        jobs[f"step {corner}"] = (spec_dir / "step" / corner, ["v(in)", "v(far)"])
    for name, (source, _) in jobs.items():
        if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
            raise DatasheetError(f"{name}: missing run.sp or cells.spice in {source}")

    # Rerun the step decks
    work = pathlib.Path(tempfile.mkdtemp(prefix="colbuf_datasheet_"))
    log(f"rerunning {len(jobs)} decks in {work}, at most {MAX_JOBS} at once")
    results = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            futures = {pool.submit(rerun, name.replace(" ", "_"), source, spiceinit,
                                   vectors, work): name
                       for name, (source, vectors) in jobs.items()}
            try:
                for future in concurrent.futures.as_completed(futures):
                    name = futures[future]
                    columns, figures = future.result()
                    bench, corner = name.split()
                    check_rerun(name, bench, corner, figures, limits, values)
                    results[name] = columns
            except DatasheetError:
                # Drop the runs not started yet, and let the running ones finish
                pool.shutdown(cancel_futures=True)
                raise
    finally:
        if keep_runs:
            log(f"kept the reruns in {work}")
        else:
            shutil.rmtree(work, ignore_errors=True)

    # Draw the plots
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_step({corner: results[f"step {corner}"] for corner in PLOT_CORNERS}, views["step"])
    plot_static_error(errors, samples, views["trim"], specs["static_error"]["max"])
    plot_trim_transfer(centres, views["trimdac"], specs["trim_step_min"]["min"],
                       specs["trim_step_max"]["max"])
    plot_hold(traces, HOLD_CORNER, views["hold"])
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
