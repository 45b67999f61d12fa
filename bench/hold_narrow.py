#!/usr/bin/env python3
# Hold with the zone closed edge to edge

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import hold  # noqa: E402
from spicerun import BenchError, finish, prepare, start, substitute  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

ZONE_DECK = ROOT / "bench" / "hold_narrow_zone.spice"
ZONE_FIGURES = ("zone_open_mv", "zone_narrow_mv", "shift_mv")
TOP_CELL = "colbuf"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# The zone edges are set by the two IN quarters of the pair: M1a against the
# sources into GP, M1b against the sink under GN. Nets inside a child cell
# are named INSTANCE_NET, as Magic names them in the flat extraction.
PAIR_GATE = "in"
UPPER_CHANNEL = {"xinput_d1a", "xinput_tail"}
LOWER_CHANNEL = {"xinput_d1b", "xinput_tail"}

FIGURE = re.compile(r"(\w+)\s*=\s*(\S+)")


def log(text):
    print(f"hold_narrow: {text}", file=sys.stderr, flush=True)


# Read the cell netlist

def logical_lines(path, seen=None):
    """Lines of a netlist and its includes, joined and lower-cased."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        include = re.match(r"\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", line, re.I)
        if include:
            candidates = [path.parent / include[1], ROOT / include[1]]
            found = [candidate for candidate in candidates if candidate.is_file()]
            if not found:
                raise BenchError(f"{path} includes {include[1]}, which is missing")
            lines += logical_lines(found[0], seen)
            continue
        lines.append(line)
    return [line.lower() for line in lines]


def read_cells(path):
    """Each subcircuit's ports and instance lines."""
    cells = {}
    current = None
    for line in logical_lines(path):
        words = re.sub(r"'[^']*'", "''", line).split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            cells[current][1].append(words)
    return cells


def kit_devices(cells, cell, path, nets):
    """Every kit MOS under a cell, with its ngspice path and resolved nets."""
    ports, instances = cells[cell]
    devices = []
    for words in instances:
        name = words[0]
        plain = [word for word in words[1:] if "=" not in word]
        model, connections = plain[-1], plain[:-1]
        local = [nets.get(net, f"{path[-1]}_{net}" if path else net)
                 for net in connections]
        if model in (PMOS, NMOS):
            devices.append({"path": path + [name], "model": model, "nets": local})
        elif model in cells:
            child_ports = cells[model][0]
            if len(child_ports) != len(local):
                raise BenchError(f"{name} connects {len(local)} nets to "
                                 f"{model}, which has {len(child_ports)} ports")
            devices += kit_devices(cells, model, path + [name],
                                   dict(zip(child_ports, local)))
    return devices


def cell_devices(netlist):
    """Every kit MOS of the top cell, with its path and resolved nets."""
    cells = read_cells(netlist)
    if TOP_CELL not in cells:
        raise BenchError(f"{netlist} has no subcircuit {TOP_CELL}")
    ports = cells[TOP_CELL][0]
    return kit_devices(cells, TOP_CELL, [], {port: port for port in ports})


def edge_devices(netlist):
    """The fingers of M1a and M1b, which set the upper and the lower edge."""
    devices = cell_devices(netlist)
    found = {}
    for kind, channel in (("upper", UPPER_CHANNEL), ("lower", LOWER_CHANNEL)):
        found[kind] = [device for device in devices if device["model"] == NMOS
                       and device["nets"][1] == PAIR_GATE
                       and {device["nets"][0], device["nets"][2]} == channel]
        if not found[kind]:
            raise BenchError(f"found no {kind} pair quarter in {netlist}")
        log(f"{kind} edge: " + ", ".join(".".join(device["path"]) for device in found[kind]))
    if len(found["upper"]) != len(found["lower"]):
        raise BenchError(f"the pair quarters have {len(found['upper'])} and "
                         f"{len(found['lower'])} fingers in {netlist}")
    return found["upper"], found["lower"]


# Write the decks

def alter_lines(upper, lower, buffers, shift):
    """Lines that move M1a up and M1b down in threshold by a shift in volts.

    The shift may be a number or a deck vector."""
    lines = [f"let shift = {shift}"]
    for devices, sign in ((upper, "-"), (lower, "+")):
        for device in devices:
            for buffer in buffers:
                instance = "@m." + ".".join([buffer] + device["path"] + [f"m{device['model']}"])
                lines += [f"let moved = {instance}[delvto] {sign} shift",
                          f"alter {instance}[delvto] = $&moved"]
    return "\n".join(lines)


def zone_deck(header, netlist, upper, lower):
    return substitute(ZONE_DECK, {
        "* INCLUDES": f".include {header}\n.include {netlist}",
        "* EDGE DEVICES": alter_lines(upper, lower, ("xprobe",), "zone_open / 2"),
    })


# Run ngspice

def read_figures(output, names):
    found = {}
    for line in output.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match and match[1] in names:
            found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("ngspice printed no " + ", ".join(missing))
    return found


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as problem:
        print(f"hold_narrow: error: signoff setting missing: {problem}", file=sys.stderr)
        return 1

    try:
        # Find the edge devices
        upper, lower = edge_devices(netlist)
        prepare(folder)

        # Measure the zone and the shift that closes it
        text = zone_deck(header, netlist, upper, lower)
        log("running zone.sp")
        figures = read_figures(finish(folder, "zone", start(folder, "zone", text)), ZONE_FIGURES)
        log("zone: " + ", ".join(f"{key} {figures[key]}" for key in ZONE_FIGURES))
        shift = float(figures["shift_mv"]) * 1e-3
        if not 0 < shift < 0.02:
            raise BenchError(f"the shift that closes the zone is {figures['shift_mv']} mV")

        # Hold with the zone closed, after the steps of the hold bench
        edge_lines = alter_lines(upper, lower, (hold.BUFFER,), f"{shift:.6g}")
        readings = hold.run_holds(folder, header, netlist, edge_lines, prefix="narrow")
        figures.update({key: f"{value:.6g}" for key, value in hold.worst(readings).items()})
    except (BenchError, OSError, ValueError) as problem:
        print(f"hold_narrow: error: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
