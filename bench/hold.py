#!/usr/bin/env python3
# Hold ripple and limit cycle

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import BenchError, finish, prepare, start, substitute  # noqa: E402

TEMPLATE = pathlib.Path(__file__).resolve().parent / "hold.spice"
BUFFER = "xbuffer"

# Loads, each simulated in a deck of its own
LOADS = {
    "lumped": "cload load 0 10p",
    "line": "xcolumn load far column",
}
LOAD_TITLES = {"lumped": "10 pF", "line": "the line"}

# Steps before the holds: name, kind, level before the step (None for the
# level that the sequence has reached), level of the hold. Levels are deck
# expressions of vdd.
STEPS = (
    ("full-scale rise to VDD-0.5 V", "full", None, "vdd-0.5"),
    ("full-scale fall to 1.5 V", "full", None, "1.5"),
    ("approach to 1.5 V from below", "approach", "1.3", "1.5"),
    ("approach to 1.5 V from above", "approach", "1.7", "1.5"),
    ("approach to mid range from below", "approach", "(vdd+1)/2-0.2", "(vdd+1)/2"),
    ("approach to mid range from above", "approach", "(vdd+1)/2+0.2", "(vdd+1)/2"),
    ("approach to VDD-0.5 V from below", "approach", "vdd-0.7", "vdd-0.5"),
    ("approach to VDD-0.5 V from above", "approach", "vdd-0.3", "vdd-0.5"),
)
FIRST_LEVEL = "1.5"

# Times in s
LEAD = 2e-6
BEFORE = 6e-6
SEGMENT = 30e-6
EDGE = 20e-9
OPENS = 3e-6
WINDOW = 20e-6
STEP = 5e-9

# Band that the settling row uses, and the output current that counts as a pulse
BAND = 5e-3
PULSE = 100e-9


def log(text):
    print(f"hold: {text}", file=sys.stderr, flush=True)


# Write the decks

def sequence():
    """The steps with their times, and the PWL points of the input."""
    points = [(0.0, FIRST_LEVEL)]
    steps = []
    now, level = LEAD, FIRST_LEVEL
    for name, kind, before, target in STEPS:
        if before is not None:
            points += [(now, level), (now + EDGE, before)]
            now, level = now + BEFORE, before
        points += [(now, level), (now + EDGE, target)]
        steps.append({"name": name, "kind": kind, "time": now, "end": now + SEGMENT})
        now, level = now + SEGMENT, target
    return steps, points


def source_line(points):
    values = " ".join(f"{time * 1e6:.6g}u {{{level}}}" for time, level in points)
    return f"vsrc src 0 pwl({values})"


def deck_text(header, netlist, load, edge_lines=""):
    steps, points = sequence()
    stop = steps[-1]["end"]
    return substitute(TEMPLATE, {
        "* INCLUDES": f".include {header}\n.include {netlist}",
        "* SOURCE": source_line(points),
        "* LOAD": LOADS[load],
        "* EDGE DEVICES": edge_lines,
        "* TRAN": f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
    })


# Read the waveforms

def read_waveform(path):
    """Time, OUT - IN and the output current from a wrdata file."""
    import numpy

    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    wanted = ("time", "v(in)", "v(out)", "i(vprobe)")
    if tuple(names) != wanted:
        raise BenchError(f"{path} has the columns {names}, not {list(wanted)}")
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as problem:
        raise BenchError(f"{path} holds a line that is not a number: {problem}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(wanted):
        raise BenchError(f"{path} holds no table of {len(wanted)} columns")
    if not numpy.all(numpy.isfinite(rows)):
        raise BenchError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise BenchError(f"{path} has a time column that does not rise")
    return rows[:, 0], rows[:, 2] - rows[:, 1], rows[:, 3]


# Measure each hold

def last_entry(time, error, start, stop, band=BAND):
    """The last time in [start, stop] at which |error| comes back inside the band.

    Returns start if the error stays inside from start on, and None if it is
    outside the band at stop."""
    import numpy

    inside = (time >= start) & (time <= stop)
    if not numpy.any(inside):
        raise BenchError(f"no point between {start:.6g} s and {stop:.6g} s")
    times, values = time[inside], numpy.abs(error[inside])
    if values[-1] >= band:
        return None
    outside = numpy.nonzero(values >= band)[0]
    if len(outside) == 0:
        return float(start)

    # Interpolate the crossing after the last point outside
    index = outside[-1]
    fraction = (values[index] - band) / (values[index] - values[index + 1])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def window_start(time, error, step, end, load):
    """Where the hold window opens after a step at the given time.

    It opens 3 us after the step, and on 10 pF at the last entry of OUT into
    the settling band when that is later."""
    opens = step + OPENS
    if load == "line":
        return opens
    entry = last_entry(time, error, step, end)
    if entry is None:
        raise BenchError(f"OUT is outside the {BAND * 1e3:g} mV band at the end of the "
                         f"hold after the step at {step * 1e6:.4g} us")
    return max(opens, entry)


def ripple_and_pulses(time, error, current, start, stop):
    """Peak-to-peak of OUT - IN in volts and the count of output current
    pulses above 100 nA in the window. A current already above it when the
    window opens counts as a pulse."""
    import numpy

    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise BenchError(f"fewer than two points between {start:.6g} s and {stop:.6g} s")
    values = error[inside]
    above = numpy.abs(current[inside]) > PULSE
    pulses = int(above[0]) + int(numpy.count_nonzero(above[1:] & ~above[:-1]))
    return float(values.max() - values.min()), pulses


def measure_load(time, error, current, load, steps):
    """Each hold's window, ripple in mV and pulse count on one load."""
    readings = []
    for step in steps:
        start = window_start(time, error, step["time"], step["end"], load)
        stop = start + WINDOW
        if stop > step["end"] + 1e-12:
            raise BenchError(f"the window after the {step['name']} on {LOAD_TITLES[load]} "
                             f"opens at {(start - step['time']) * 1e6:.4g} us, too late to "
                             f"end within the hold")
        ripple, pulses = ripple_and_pulses(time, error, current, start, stop)
        readings.append({**step, "load": load, "opens_us": (start - step["time"]) * 1e6,
                         "start": start, "stop": stop, "ripple_mv": ripple * 1e3,
                         "pulses": pulses})
    return readings


def worst(readings):
    """The worst ripple and pulse count of each load, over all holds."""
    figures = {}
    for load in LOADS:
        mine = [reading for reading in readings if reading["load"] == load]
        if len(mine) != len(STEPS):
            raise BenchError(f"{len(mine)} holds on {LOAD_TITLES[load]}, not {len(STEPS)}")
        for reading in mine:
            if math.isnan(reading["ripple_mv"]) or math.isinf(reading["ripple_mv"]):
                raise BenchError(f"the ripple after the {reading['name']} is not a number")
        figures[f"ripple_{load}_mv"] = max(reading["ripple_mv"] for reading in mine)
        figures[f"pulses_{load}"] = max(reading["pulses"] for reading in mine)
    return figures


def worst_of_kind(readings, load, kind):
    return max(reading["ripple_mv"] for reading in readings
               if reading["load"] == load and reading["kind"] == kind)


# Run ngspice

def run_holds(folder, header, netlist, edge_lines="", prefix="hold"):
    """Run both loads side by side and return the reading of every hold."""
    steps, _ = sequence()
    runs = []
    for load in LOADS:
        run_folder = folder / f"{prefix}_{load}"
        run_folder.mkdir(parents=True, exist_ok=True)
        prepare(run_folder)
        text = deck_text(pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(),
                         load, edge_lines)
        log(f"running {run_folder.name}/{load}.sp")
        runs.append((load, run_folder, start(run_folder, load, text)))
    readings, problems = [], []
    for load, run_folder, process in runs:
        try:
            finish(run_folder, load, process)
            time, error, current = read_waveform(run_folder / "waveform.txt")
            readings += measure_load(time, error, current, load, steps)
        except BenchError as problem:
            problems.append(str(problem))
    if problems:
        raise BenchError("; ".join(problems))
    write_readings(folder / f"{prefix}_windows.csv", readings)
    for reading in readings:
        log(f"{reading['name']} on {LOAD_TITLES[reading['load']]}: window opens "
            f"{reading['opens_us']:.3f} us after the step, {reading['ripple_mv']:.4g} mV, "
            f"{reading['pulses']} pulses")
    for load in LOADS:
        log(f"worst on {LOAD_TITLES[load]}: full scale "
            f"{worst_of_kind(readings, load, 'full'):.4g} mV, approaches "
            f"{worst_of_kind(readings, load, 'approach'):.4g} mV")
    return readings


def write_readings(path, readings):
    columns = ("load", "kind", "name", "time", "start", "stop", "ripple_mv", "pulses")
    lines = [",".join(columns)]
    for reading in readings:
        lines.append(",".join(f"{reading[key]:.9g}" if isinstance(reading[key], float)
                              else str(reading[key]) for key in columns))
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as problem:
        print(f"hold: error: signoff setting missing: {problem}", file=sys.stderr)
        return 1

    try:
        figures = worst(run_holds(folder, header, netlist))
    except (BenchError, OSError, ValueError) as problem:
        print(f"hold: error: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
