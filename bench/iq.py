#!/usr/bin/env python3
# Quiescent current and bias headroom

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hold_narrow  # noqa: E402
from spicerun import BenchError, finish, prepare, start, substitute  # noqa: E402

TEMPLATE = pathlib.Path(__file__).resolve().parent / "iq.spice"
BUFFER = "xbuf"

# Bias units by key, label, gate net and drain net. Each is a kit NMOS with
# its source on VSS, found by its nets in the schematic and the extraction.
BIAS_UNITS = (
    ("tail", "tail unit", "ibias", "xinput_tc"),
    ("diode", "ND diode unit", "nd", "xbias_ndm"),
    ("sink", "GN sink unit", "ibias", "xcmpn_sn"),
    ("bit5", "DAC bit 5 unit", "nd", "xtrimdac_s5"),
)
RAIL = "vss"

# Settled input levels, as the deck labels them, and the end of each
LEVELS = (("1.5 V", "20u"), ("mid range", "40u"), ("VDD-0.5 V", "60u"))

# Least VDS over VDSAT that a bias unit should hold, in V
MARGIN = 0.050

TRAN = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)$", re.M)
MARKER = re.compile(r"reading (\d+) (\w+)")
DEVICE = re.compile(r"device\s+(\S+)")
VALUE = re.compile(r"(vds|vdsat)\s+(\S+)")


def log(text):
    print(f"iq: {text}", file=sys.stderr, flush=True)


# Find the bias units

def bias_units(netlist):
    """One finger of each bias unit, with the sign that turns its vds drain to source."""
    devices = hold_narrow.cell_devices(netlist)
    units = {}
    for key, label, gate, drain in BIAS_UNITS:
        fingers = [device for device in devices if device["model"] == hold_narrow.NMOS
                   and device["nets"][1] == gate
                   and {device["nets"][0], device["nets"][2]} == {drain, RAIL}]
        if not fingers:
            raise BenchError(f"found no {label} in {netlist}: no {hold_narrow.NMOS} "
                             f"with gate {gate} between {drain} and {RAIL}")

        # Take the first finger. The extraction may name either end the drain.
        finger = fingers[0]
        sign = 1 if finger["nets"][0] == drain else -1
        units[key] = {"label": label, "path": finger["path"], "model": finger["model"],
                      "sign": sign}
    return units


def instance(unit):
    """The ngspice name of a unit's kit MOS in the bench's buffer."""
    return "m." + ".".join([BUFFER, *unit["path"], f"m{unit['model']}"])


# Write the deck

def show_lines(units, level):
    """Lines that print vds and vdsat of every unit, each after its marker.

    show reads a device by a name with brackets, as xu5[0] of the schematic,
    where an @ vector cuts the name at its first bracket."""
    lines = []
    for key, unit in units.items():
        lines += [f"echo reading {level} {key}", f"show {instance(unit)} : vds vdsat"]
    return lines


def deck(header, netlist, units):
    text = TEMPLATE.read_text()
    runs = TRAN.findall(text)
    if len(runs) != 1:
        raise BenchError(f"{TEMPLATE} holds {len(runs)} tran lines, not 1")
    step, stop, begin, largest = runs[0]
    if stop != LEVELS[-1][1]:
        raise BenchError(f"{TEMPLATE} runs to {stop}, not to the end of the last level")

    # Read the last level from this run, and each earlier one from the same
    # transient cut short at its end
    last = len(LEVELS) - 1
    lines = show_lines(units, last)
    for level, (_, end) in enumerate(LEVELS[:-1]):
        lines.append(f"tran {step} {end} {begin} {largest}")
        lines += show_lines(units, level)
    return substitute(TEMPLATE, {
        "* INCLUDES": f".include {header}\n.include {netlist}",
        "* BIAS READINGS": "\n".join(lines),
    })


# Read ngspice output

def read_readings(output, units):
    """vds and vdsat in V of every unit at every level, with vds drain to source."""
    found = {}
    current = None
    for line in output.splitlines():
        text = line.strip()
        marker = MARKER.fullmatch(text)
        if marker:
            current = (int(marker[1]), marker[2])
            if current in found:
                raise BenchError(f"the {marker[2]} reading at level {marker[1]} was printed twice")
            found[current] = {}
            continue
        device = DEVICE.fullmatch(text)
        if device and current:
            # Check the name, which show cuts short
            if current[1] in units and not instance(units[current[1]]).startswith(device[1]):
                raise BenchError(f"the {current[1]} reading shows device {device[1]}")
            continue
        value = VALUE.fullmatch(text)
        if value and current:
            if value[1] in found[current]:
                raise BenchError(f"{value[1]} of the {current[1]} reading at level "
                                 f"{current[0]} was printed twice")
            found[current][value[1]] = value[2]

    readings = {}
    problems = []
    for level, (name, _) in enumerate(LEVELS):
        for key, unit in units.items():
            values = found.get((level, key), {})
            for parameter in ("vds", "vdsat"):
                word = values.get(parameter)
                if word is None:
                    problems.append(f"no {parameter} of the {unit['label']} at {name}")
                    continue
                try:
                    number = float(word)
                except ValueError:
                    number = math.nan

                # Refuse exactly zero as well, which no conducting unit reads,
                # so that a value left unset never passes as a reading.
                if not math.isfinite(number) or number == 0:
                    problems.append(f"{parameter} of the {unit['label']} at {name} reads {word}")
                    continue
                if parameter == "vds":
                    number *= unit["sign"]
                readings[(level, key, parameter)] = number
    if problems:
        raise BenchError("; ".join(problems))
    return readings


def read_current(output):
    """The deck's iq_ua, the worst level's supply current in uA."""
    word = hold_narrow.read_figures(output, ("iq_ua",))["iq_ua"]
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"iq_ua reads {word}")
    return value


# Judge the headroom

def margins(readings, units):
    """VDS less VDSAT in mV of every unit at every level."""
    return {(level, key): (readings[(level, key, "vds")] - readings[(level, key, "vdsat")]) * 1e3
            for level in range(len(LEVELS)) for key in units}


def worst_margin(found):
    """The smallest margin in mV and the level and unit that hold it."""
    where = min(found, key=found.get)
    return found[where], where


def report_line(label, level, vds, vdsat):
    margin_mv = (vds - vdsat) * 1e3
    verdict = "met" if margin_mv >= MARGIN * 1e3 else f"missed (at least {MARGIN * 1e3:.0f} mV)"
    return (f"{label} at {LEVELS[level][0]}: VDS {vds:.3f} V, VDSAT {vdsat:.3f} V, "
            f"margin {margin_mv:.0f} mV, {verdict}")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as problem:
        print(f"iq: error: signoff setting missing: {problem}", file=sys.stderr)
        return 1

    try:
        # Find the bias units
        units = bias_units(netlist)
        for unit in units.values():
            log(f"{unit['label']}: {'.'.join(unit['path'])}")

        # Run the transient
        prepare(folder)
        log("running iq.sp")
        output = finish(folder, "iq", start(folder, "iq", deck(header, netlist, units)))
        iq_ua = read_current(output)
        readings = read_readings(output, units)
    except (BenchError, OSError) as problem:
        print(f"iq: error: {problem}", file=sys.stderr)
        return 1

    # Report every reading and the figures
    for level in range(len(LEVELS)):
        for key, unit in units.items():
            print(report_line(unit["label"], level, readings[(level, key, "vds")],
                               readings[(level, key, "vdsat")]))
    found = margins(readings, units)
    margin_mv, (level, key) = worst_margin(found)
    log(f"smallest margin {margin_mv:.2f} mV, {units[key]['label']} at {LEVELS[level][0]}")
    short = [reading for reading, value in found.items() if value < MARGIN * 1e3]
    if short:
        log(f"warning: {len(short)} readings hold less than {MARGIN * 1e3:.0f} mV over VDSAT")
    print(f"iq_ua = {iq_ua:.10g}")
    print(f"bias_margin_mv = {margin_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
