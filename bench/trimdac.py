#!/usr/bin/env python3
# Trim DAC transfer

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spicerun import BenchError, finish, prepare, start, substitute  # noqa: E402

TEMPLATE = pathlib.Path(__file__).resolve().parent / "trimdac.spice"

CODES = 64
MID_CODE = 32

# Four runs of codes walk out from mid code at once, each on one core
SEGMENTS = ((32, 1, 16), (48, 1, 16), (31, -1, 16), (15, -1, 16))

# First guess of a run's zone centre, from a step of 0.9 mV
GUESS_STEP = 0.9e-3

EDGES = re.compile(r"code (\d+): edges (\S+) mV and (\S+) mV")


def log(text):
    print(f"trimdac: {text}", file=sys.stderr, flush=True)


def segment_lines(first, direction, count):
    guess = (first - MID_CODE) * GUESS_STEP
    return (f".csparam first_code={first}\n.csparam direction={direction}\n"
            f".csparam code_count={count}\n.csparam start_guess={guess:.6g}")


def read_edges(output, expected):
    edges = {}
    for line in output.splitlines():
        match = EDGES.fullmatch(line.strip())
        if match is None:
            continue
        code = int(match[1])
        if code in edges:
            raise BenchError(f"code {code} was measured twice")
        edges[code] = (float(match[2]), float(match[3]))
    missing = sorted(set(expected) - set(edges))
    if missing:
        raise BenchError("no edges for codes " + ", ".join(map(str, missing)))
    return edges


def figures(edges):
    """Steps, smaller half-range, zone and centre at mid code, in mV."""
    centre = [(edges[code][0] + edges[code][1]) / 2 for code in range(CODES)]
    steps = [centre[code + 1] - centre[code] for code in range(CODES - 1)]
    return {
        "step_min_mv": min(steps),
        "step_max_mv": max(steps),
        "range_mv": min(centre[CODES - 1] - centre[MID_CODE],
                        centre[MID_CODE] - centre[0]),
        "zone_mv": edges[MID_CODE][1] - edges[MID_CODE][0],
        "centre_mv": centre[MID_CODE],
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as problem:
        print(f"trimdac: error: signoff setting missing: {problem}", file=sys.stderr)
        return 1

    try:
        # Start every run of codes
        prepare(folder)
        runs = []
        for first, direction, count in SEGMENTS:
            name = f"codes_{first}"
            text = substitute(TEMPLATE, {
                "* INCLUDES": f".include {header}\n.include {netlist}",
                "* SEGMENT": segment_lines(first, direction, count),
            })
            codes = [first + direction * order for order in range(count)]
            runs.append((name, codes, start(folder, name, text)))
            log(f"{name}.sp: codes {codes[0]} to {codes[-1]}")

        # Collect the edges
        edges = {}
        problems = []
        for name, codes, process in runs:
            try:
                output = finish(folder, name, process)
                edges.update(read_edges(output, codes))
                log(f"{name}.sp done")
            except BenchError as problem:
                problems.append(str(problem))
        if problems:
            raise BenchError("; ".join(problems))
        if sorted(edges) != list(range(CODES)):
            raise BenchError("the runs did not cover codes 0 to 63 once each")
    except (BenchError, OSError) as problem:
        print(f"trimdac: error: {problem}", file=sys.stderr)
        return 1

    for name, value in figures(edges).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
