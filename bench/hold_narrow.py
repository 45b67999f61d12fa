#!/usr/bin/env python3
# Hold with the dead zone narrowed

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import BenchError, finish, prepare, start, substitute  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Each deck with the buffers whose edge devices it weakens
DECKS = (
    ("zone", ROOT / "bench" / "hold_narrow_zone.spice", ("xprobe",),
     ("zone_open_mv", "zone_narrow_mv", "source_shift_mv", "sink_shift_mv")),
    ("hold", ROOT / "bench" / "hold_narrow.spice", ("xlumped", "xline"),
     ("ripple_lumped_mv", "ripple_line_mv", "pulses_lumped", "pulses_line")),
)
TOP_CELL = "colbuf"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"

# The upper edge is set by the two PMOS sources from PU into GP, the lower
# one by the two NMOS sinks from the bias line under the sink node of
# colbuf_cmpn. Nets inside a child cell are named INSTANCE_NET, as Magic
# names them in the flat extraction.
SOURCE_GATE = "pu"
SOURCE_CHANNEL = {"gp", "vdd"}
SINK_GATE = "ibias"
SINK_CHANNEL = {"xcmpn_sn", "vss"}
EDGE_DEVICES = 2

# The kit's mismatch coefficients in V um over the root of the gate area
PMOS_COEFFICIENT = "12m"
NMOS_COEFFICIENT = "8.2m"
SIGMAS = 4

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


def edge_devices(netlist):
    cells = read_cells(netlist)
    if TOP_CELL not in cells:
        raise BenchError(f"{netlist} has no subcircuit {TOP_CELL}")
    ports = cells[TOP_CELL][0]
    devices = kit_devices(cells, TOP_CELL, [], {port: port for port in ports})
    sources = [device for device in devices if device["model"] == PMOS
               and device["nets"][1] == SOURCE_GATE
               and {device["nets"][0], device["nets"][2]} == SOURCE_CHANNEL]
    sinks = [device for device in devices if device["model"] == NMOS
             and device["nets"][1] == SINK_GATE
             and {device["nets"][0], device["nets"][2]} == SINK_CHANNEL]
    for kind, found in (("PMOS source", sources), ("NMOS sink", sinks)):
        if len(found) != EDGE_DEVICES:
            raise BenchError(f"found {len(found)} {kind}s of the zone edges in "
                             f"{netlist}, not {EDGE_DEVICES}")
        log(f"{kind}s: " + ", ".join(".".join(device["path"]) for device in found))
    return sources, sinks


# Write the deck

def alter_lines(sources, sinks, buffers):
    lines = []
    for kind, devices, coefficient, sign, figure in (
            ("source", sources, PMOS_COEFFICIENT, "-", "shift_source"),
            ("sink", sinks, NMOS_COEFFICIENT, "+", "shift_sink")):
        for index, device in enumerate(devices):
            for buffer in buffers:
                model = device["model"]
                instance = "@m." + ".".join([buffer] + device["path"] + [f"m{model}"])
                lines += [
                    f"let area = 1e12*{instance}[w]*{instance}[l]",
                    f"let shift = {SIGMAS}*{coefficient}/sqrt(area)",
                ]
                if index == 0 and buffer == buffers[0]:
                    lines.append(f"let {figure} = shift")
                lines += [
                    f"let shift = {instance}[delvto] {sign} shift",
                    f"alter {instance}[delvto] = $&shift",
                ]
    return "\n".join(lines)


def deck(template, header, netlist, sources, sinks, buffers):
    return substitute(template, {
        "* INCLUDES": f".include {header}\n.include {netlist}",
        "* EDGE DEVICES": alter_lines(sources, sinks, buffers),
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
        sources, sinks = edge_devices(netlist)

        # Simulate the zone and the hold at once
        prepare(folder)
        runs = []
        for name, template, buffers, names in DECKS:
            text = deck(template, header, netlist, sources, sinks, buffers)
            runs.append((name, names, start(folder, name, text)))
            log(f"running {name}.sp")
        figures = {}
        problems = []
        for name, names, process in runs:
            try:
                output = finish(folder, name, process)
                figures.update(read_figures(output, names))
                log(f"{name}: " + ", ".join(f"{key} {figures[key]}" for key in names))
            except BenchError as problem:
                problems.append(str(problem))
        if problems:
            raise BenchError("; ".join(problems))
    except (BenchError, OSError) as problem:
        print(f"hold_narrow: error: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
