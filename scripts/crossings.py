#!/usr/bin/env python3
# Crossing runs

import argparse
import collections
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/colbuf_crossings.toml"
OUT = pathlib.Path("build/crossings")
MAX_JOBS = 4

# Cores that one run of a bench takes, where it is more than one
# The trimdac bench runs its four runs of codes at once, and the hold bench
# its two loads, each on a core.
BENCH_CORES = {"trimdac": 4, "hold": 2}

# Stop a run after 45 minutes, past the 30 minutes that signoff allows a deck
TIMEOUT_SECONDS = 45 * 60
STOP_SECONDS = 10

FIGURE = re.compile(r"(\w+)=(\S+)")
TRAILER = "Not a sign-off."
CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")
COLUMNS = ("bench", "corner") + CORNER_KEYS + (
    "figure", "value", "run", "reason", "seconds", "folder")

print_lock = threading.Lock()
run_lock = threading.Lock()
stopping = threading.Event()
running = set()


class Cores:
    """The cores that the runs share, taken and given back by each run."""

    def __init__(self, total):
        self.total = total
        self.free = total
        self.waiting = collections.deque()
        self.condition = threading.Condition()

    def take(self, count):
        """Wait for count cores, and return how many were taken (none once stopping)."""
        # Serve the runs in turn, so that a run of four cores is not kept
        # waiting by the runs of one core that start after it. A run wider
        # than the budget takes all of it and runs alone.
        count = min(count, self.total)
        turn = object()
        with self.condition:
            self.waiting.append(turn)
            while (self.waiting[0] is not turn or self.free < count) and not stopping.is_set():
                self.condition.wait(timeout=1)
            self.waiting.remove(turn)
            self.condition.notify_all()
            if stopping.is_set():
                return 0
            self.free -= count
            return count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def log(text):
    with print_lock:
        print(f"crossings: {text}", file=sys.stderr, flush=True)


def stop(process):
    # Ask signoff to stop before killing its group, because it starts
    # ngspice in a process group of its own and only signoff ends that.
    try:
        process.terminate()
        process.wait(timeout=STOP_SECONDS)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def read_config(path):
    with open(ROOT / path, "rb") as stream:
        config = tomllib.load(stream)
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners:
        raise ValueError(f"{path} has no [[corner]]")
    if not benches:
        raise ValueError(f"{path} has no [[bench]]")
    return corners, benches


def parse_figures(body):
    """Name and value pairs of a figure line, or None for any other line."""
    pairs = []
    for item in body.split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            return None
        pairs.append(match.groups())
    return pairs


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def parse_output(bench, corner, output):
    """Figures and failure reasons from what signoff sim printed."""
    prefix = f"{bench} {corner}: "
    figures, reasons = {}, []
    for line in output.splitlines():
        if not line.strip() or line.startswith(TRAILER):
            continue
        if not line.startswith(prefix):
            reasons.append(f"unparsed line: {line.strip()}")
            continue
        body = line[len(prefix):]
        pairs = parse_figures(body)
        if pairs is None:
            reasons.append(body)
            continue
        for name, value in pairs:
            if name in figures:
                reasons.append(f"{name} was printed more than once")
            figures[name] = value
            if not is_number(value):
                reasons.append(f"{name} printed {value}, not a number")
    return figures, reasons


def simulate(config, bench, corner, timeout, cores):
    taken = cores.take(BENCH_CORES.get(bench, 1))
    try:
        return run_one(config, bench, corner, timeout)
    finally:
        cores.give(taken)


def run_one(config, bench, corner, timeout):
    # Give each run its own folder, because signoff sim empties its folder
    # first and runs of one bench at other corners would share the default.
    folder = f"build/signoff/{pathlib.Path(config).stem}.sim.{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner,
               "-j", "1", "--out", folder]
    result = {"bench": bench, "corner": corner, "folder": folder,
              "figures": {}, "reasons": []}
    started = time.monotonic()

    # Start a session of its own, so that an interrupt reaches this script
    # alone and the runs are stopped in order.
    with run_lock:
        if stopping.is_set():
            result["reasons"].append("not run, interrupted")
            result["seconds"] = 0.0
            return result
        try:
            process = subprocess.Popen(
                command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, start_new_session=True)
        except OSError as error:
            result["reasons"].append(f"signoff could not start: {error}")
            result["seconds"] = time.monotonic() - started
            return result
        running.add(process)
    log(f"{bench} {corner} started")
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        stop(process)
        output, _ = process.communicate()
        result["reasons"].append(f"timed out after {timeout} s")
    finally:
        with run_lock:
            running.discard(process)
    if stopping.is_set():
        result["reasons"].append("interrupted")
    result["seconds"] = time.monotonic() - started

    # Judge the run
    figures, reasons = parse_output(bench, corner, output)
    result["figures"] = figures
    result["reasons"] += reasons
    if process.returncode != 0 and not result["reasons"]:
        result["reasons"].append(f"signoff sim exited with status {process.returncode}")
    if not figures and not result["reasons"]:
        result["reasons"].append("no figure was printed")
    return result


def outcome(future, bench, corner):
    """The run's result, or a failure that names the script's own error."""
    try:
        return future.result()
    except Exception as error:
        return {"bench": bench, "corner": corner, "folder": "none", "figures": {},
                "reasons": [f"crossings script error: {error!r}"], "seconds": 0.0}


def report_progress(result, done, total):
    seconds = round(result["seconds"])
    if result["reasons"]:
        text = "; ".join(result["reasons"])
        log(f"{result['bench']} {result['corner']} FAILED after {seconds} s "
            f"({done} of {total}): {text}")
    else:
        text = ", ".join(f"{name}={value}" for name, value in result["figures"].items())
        log(f"{result['bench']} {result['corner']} done in {seconds} s "
            f"({done} of {total}): {text}")


def csv_rows(results, corners):
    corner_values = {corner["name"]: corner for corner in corners}
    for result in results:
        state = "failed" if result["reasons"] else "measured"
        common = {
            "bench": result["bench"],
            "corner": result["corner"],
            "run": state,
            "reason": "; ".join(result["reasons"]),
            "seconds": f"{result['seconds']:.1f}",
            "folder": result["folder"],
        }
        for key in CORNER_KEYS:
            common[key] = corner_values[result["corner"]].get(key, "")
        if not result["figures"]:
            yield {**common, "figure": "none", "value": "failed"}
        for name, value in result["figures"].items():
            yield {**common, "figure": name, "value": value}


def write_csv(path, results, corners):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(csv_rows(results, corners))


def simple_table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def rst_report(results, corners, benches):
    corner_names = [corner["name"] for corner in corners]
    by_run = {(result["bench"], result["corner"]): result for result in results}

    # Collect the figure names of each bench in printed order
    rows = []
    for bench in benches:
        names = []
        for corner in corner_names:
            for name in by_run[bench, corner]["figures"]:
                if name not in names:
                    names.append(name)
        for name in names or ["none printed"]:
            row = [bench, name]
            for corner in corner_names:
                result = by_run[bench, corner]
                if result["reasons"]:
                    row.append("failed")
                else:
                    row.append(result["figures"].get(name, "missing"))
            rows.append(row)
    text = simple_table(["Bench", "Figure"] + corner_names, rows)

    # List the failures with their reasons
    failures = [result for result in results if result["reasons"]]
    if failures:
        text += "\n\nFailed runs:\n\n"
        for result in failures:
            reason = "; ".join(result["reasons"])
            if result["folder"] != "none" and result["folder"] not in reason:
                reason += f" (run in {result['folder']})"
            text += f"- ``{result['bench']}`` at {result['corner']}: {reason}\n"
    return text.rstrip("\n") + "\n"


def main():
    parser = argparse.ArgumentParser(description="Run each bench at each crossing corner.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", type=pathlib.Path, default=OUT,
                        help=f"folder of the tables, relative to the project (default {OUT})")
    parser.add_argument("--jobs", type=int, default=min(MAX_JOBS, os.cpu_count() or 1),
                        help=f"cores that the runs share, at most {MAX_JOBS}")
    parser.add_argument("--timeout", type=int, default=TIMEOUT_SECONDS,
                        help="seconds allowed for one run")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, MAX_JOBS))

    # Read the corners and benches
    try:
        corners, benches = read_config(arguments.config)
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        print(f"crossings: cannot read {arguments.config}: {error}", file=sys.stderr)
        return 2
    runs = [(bench, corner["name"]) for bench in benches for corner in corners]

    # Remove the last table, so that a broken run leaves none behind
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    csv_path = out / "crossings.csv"
    rst_path = out / "crossings.rst"
    for path in (csv_path, rst_path):
        path.unlink(missing_ok=True)

    # Stop the runs on a termination as on an interrupt
    signal.signal(signal.SIGTERM, signal.default_int_handler)

    # Run the benches
    log(f"{len(runs)} runs of {arguments.config} on {jobs} cores")
    started = time.monotonic()
    results = []
    interrupted = False
    cores = Cores(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as executor:
        futures = {executor.submit(simulate, arguments.config, bench, corner,
                                   arguments.timeout, cores): (bench, corner)
                   for bench, corner in runs}
        pending = set(futures)
        while pending:
            try:
                for future in concurrent.futures.as_completed(pending):
                    pending.discard(future)
                    results.append(outcome(future, *futures[future]))
                    report_progress(results[-1], len(results), len(runs))
            except KeyboardInterrupt:
                if interrupted:
                    continue
                interrupted = True
                log("interrupted, stopping the runs")
                with run_lock:
                    stopping.set()
                    processes = list(running)
                for process in processes:
                    stop(process)
    wall = time.monotonic() - started

    # Write the tables
    order = {run: index for index, run in enumerate(runs)}
    results.sort(key=lambda result: order[result["bench"], result["corner"]])
    write_csv(csv_path, results, corners)
    report = rst_report(results, corners, benches)
    rst_path.write_text(report)
    print(report, end="", flush=True)

    failed = sum(1 for result in results if result["reasons"])
    minutes, seconds = divmod(round(wall), 60)
    log(f"{len(runs)} runs, {failed} failed, wall time {minutes} min {seconds} s")
    log(f"table in {arguments.out / 'crossings.csv'}")
    if interrupted:
        return 130
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
