#!/usr/bin/env python3
# Production trim tester

import argparse
import math
import re
import sys

HEADER = ("code", "level", "approach", "error_mv")
LEVELS = ("low", "high")
APPROACHES = ("below", "above")
MEASURED_CODES = (16, 31, 32, 48)
CODE_MIN = 0
CODE_MAX = 63
MID_CODE = 32

# Fit each half of the code range on its own
# Bit 5's weight error shows only in the step from 31 to 32, so no line may
# cross that step.
SEGMENTS = (
    ((0, 31), (16, 31)),
    ((32, 63), (32, 48)),
)

# Figures closer than this (mV) count as equal for the tie rule.
TIE_MV = 1e-9

EXIT_BAD_INPUT = 2

_NUMBER = re.compile(r"[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?")
_INTEGER = re.compile(r"[+-]?\d+")


class TesterError(ValueError):
    """Measurements that cannot be used; the message names every problem."""


def expected_keys():
    """All sixteen (code, level, approach) keys, in a fixed order."""
    return [(code, level, approach)
            for level in LEVELS
            for approach in APPROACHES
            for code in MEASURED_CODES]


def _parse_row(fields, where):
    """One data row to ((code, level, approach), error_mv); raises TesterError."""
    if len(fields) != len(HEADER):
        raise TesterError(f"{where}: expected {len(HEADER)} columns "
                          f"({','.join(HEADER)}), found {len(fields)}")
    code_text, level, approach, error_text = fields

    if not _INTEGER.fullmatch(code_text):
        raise TesterError(f"{where}: code {code_text!r} is not an integer")
    code = int(code_text)
    if not CODE_MIN <= code <= CODE_MAX:
        raise TesterError(f"{where}: code {code} is outside "
                          f"{CODE_MIN}..{CODE_MAX}")
    if code not in MEASURED_CODES:
        raise TesterError(f"{where}: code {code} is not one of the measured "
                          f"codes {', '.join(map(str, MEASURED_CODES))}")

    if level not in LEVELS:
        raise TesterError(f"{where}: unknown level {level!r} "
                          f"(expected {' or '.join(LEVELS)})")
    if approach not in APPROACHES:
        raise TesterError(f"{where}: unknown approach {approach!r} "
                          f"(expected {' or '.join(APPROACHES)})")

    try:
        error_mv = float(error_text)
    except ValueError:
        raise TesterError(f"{where}: error_mv {error_text!r} is not a number")
    if not math.isfinite(error_mv):
        raise TesterError(f"{where}: error_mv {error_text!r} is not finite")
    if not _NUMBER.fullmatch(error_text):
        raise TesterError(f"{where}: error_mv {error_text!r} is not a "
                          f"plain decimal number")
    return (code, level, approach), error_mv


def parse_measurements(lines, source="measurements"):
    """Parse CSV lines into {(code, level, approach): error_mv}.

    Every problem found is collected and reported in one TesterError. The
    result is checked complete with check_complete().
    """
    problems = []
    measurements = {}
    first_line = {}
    header_seen = False

    for number, raw in enumerate(lines, start=1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{source} line {number}"
        fields = [field.strip() for field in text.split(",")]
        if not header_seen:
            if tuple(fields) != HEADER:
                raise TesterError(f"{where}: missing header; expected "
                                  f"{','.join(HEADER)!r}, found {text!r}")
            header_seen = True
            continue
        try:
            key, error_mv = _parse_row(fields, where)
        except TesterError as problem:
            problems.append(str(problem))
            continue
        if key in measurements:
            code, level, approach = key
            problems.append(f"{where}: duplicate measurement for code {code}, "
                            f"level {level}, approach {approach} "
                            f"(first on line {first_line[key]})")
            continue
        measurements[key] = error_mv
        first_line[key] = number

    if not header_seen:
        raise TesterError(f"{source}: empty file: no header "
                          f"{','.join(HEADER)!r} and no measurements")
    if problems:
        raise TesterError("\n".join(problems))
    check_complete(measurements, source)
    return measurements


def check_complete(measurements, source="measurements"):
    """Raise TesterError naming every one of the sixteen keys that is absent."""
    missing = [key for key in expected_keys() if key not in measurements]
    if missing:
        names = "; ".join(f"code {code} {level} {approach}"
                          for code, level, approach in missing)
        raise TesterError(f"{source}: missing measurement"
                          f"{'s' if len(missing) > 1 else ''}: {names}")
    unexpected = [key for key in measurements if key not in expected_keys()]
    if unexpected:
        raise TesterError(f"{source}: unexpected measurement keys: "
                          f"{sorted(unexpected)}")
    for key, value in measurements.items():
        if not math.isfinite(value):
            raise TesterError(f"{source}: measurement {key} is not finite")


def read_measurements(path):
    """Read a measurements CSV file into {(code, level, approach): error_mv}."""
    try:
        with open(path, encoding="utf-8-sig") as handle:
            lines = handle.readlines()
    except OSError as problem:
        raise TesterError(f"cannot read {path}: {problem.strerror}")
    except UnicodeDecodeError:
        raise TesterError(f"{path}: not a UTF-8 text file")
    return parse_measurements(lines, source=str(path))


def segment_lines(measurements):
    """Fitted lines as {(level, approach): [(lo, hi, c0, e0, slope), ...]}.

    On codes lo..hi the predicted error is e0 + slope * (code - c0).
    """
    check_complete(measurements)
    lines = {}
    for level in LEVELS:
        for approach in APPROACHES:
            pieces = []
            for (lo, hi), (c0, c1) in SEGMENTS:
                e0 = measurements[(c0, level, approach)]
                e1 = measurements[(c1, level, approach)]
                pieces.append((lo, hi, c0, e0, (e1 - e0) / (c1 - c0)))
            lines[(level, approach)] = pieces
    return lines


def predict_errors(measurements):
    """Predicted error in mV as {code: {(level, approach): error_mv}}."""
    table = {code: {} for code in range(CODE_MIN, CODE_MAX + 1)}
    for series, pieces in segment_lines(measurements).items():
        for lo, hi, c0, e0, slope in pieces:
            for code in range(lo, hi + 1):
                table[code][series] = e0 + slope * (code - c0)
    return table


def code_figures(measurements):
    """Predicted worst |error| in mV for every code 0..63, as {code: mV}.

    At each level the worst is max(|below|, |above|); the code's figure is
    the worse of the two levels.
    """
    figures = {}
    for code, errors in predict_errors(measurements).items():
        per_level = [max(abs(errors[(level, approach)])
                         for approach in APPROACHES)
                     for level in LEVELS]
        figures[code] = max(per_level)
    return figures


def choose(measurements):
    """The chosen code and its predicted worst error: (code, figure_mv)."""
    figures = code_figures(measurements)
    best = min(figures.values())
    tied = [code for code, figure in figures.items()
            if figure - best <= TIE_MV]
    code = min(tied, key=lambda c: (abs(c - MID_CODE), c))
    return code, figures[code]


def choose_code(measurements):
    """The trim code (int) with the smallest predicted worst error."""
    return choose(measurements)[0]


def _report_lines(measurements):
    """Progress lines describing the fitted lines."""
    out = []
    for (level, approach), pieces in segment_lines(measurements).items():
        parts = []
        for lo, hi, c0, e0, slope in pieces:
            parts.append(f"codes {lo}..{hi}: {e0:+.3f} mV at {c0}, "
                         f"{slope:+.4f} mV/code")
        out.append(f"{level:<4} {approach:<5} " + "; ".join(parts))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Choose the column buffer's offset-trim code from "
                    "production measurements.")
    parser.add_argument("measurements", help="measurements CSV file "
                        "(code,level,approach,error_mv)")
    parser.add_argument("--out", metavar="CODEFILE",
                        help="write the chosen code and a newline here")
    args = parser.parse_args(argv)

    try:
        measurements = read_measurements(args.measurements)
        print(f"read {len(measurements)} measurements from "
              f"{args.measurements}")
        for line in _report_lines(measurements):
            print(line)
        code, figure = choose(measurements)
    except TesterError as problem:
        print(f"colbuf_tester: error: {problem}", file=sys.stderr)
        return EXIT_BAD_INPUT

    if args.out:
        try:
            with open(args.out, "w", encoding="utf-8") as handle:
                handle.write(f"{code}\n")
        except OSError as problem:
            print(f"colbuf_tester: error: cannot write {args.out}: "
                  f"{problem.strerror}", file=sys.stderr)
            return EXIT_BAD_INPUT
        print(f"wrote code {code} to {args.out}")

    print(f"predicted_error_mv = {figure:.3f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
