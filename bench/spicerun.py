# ngspice runs of the command benches

import re
import subprocess

# Write this start-up file into the run folder, because ngspice reads it
# from there and the kit's models need the hsa compatibility mode.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURE = re.compile(r"^\s*error|timestep too small|aborted|not available", re.I)


class BenchError(RuntimeError):
    pass


def prepare(folder):
    """Write the start-up file once, before any run in the folder starts."""
    # Replace the file by renaming, because ngspice started meanwhile would
    # read a half-written file and run without the compatibility mode.
    spare = folder / ".spiceinit.new"
    spare.write_text(SPICEINIT)
    spare.replace(folder / ".spiceinit")


def start(folder, name, text):
    """Write a deck into the run folder and start ngspice on it."""
    (folder / f"{name}.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def finish(folder, name, process):
    """Wait for a run, keep its log and return its output."""
    output, _ = process.communicate()
    (folder / f"{name}.log").write_text(output)
    if process.returncode != 0:
        raise BenchError(f"ngspice failed on {name}.sp with status "
                         f"{process.returncode}, log in {name}.log")
    if "No compatibility mode selected" in output:
        raise BenchError(f"ngspice ran {name}.sp without the start-up file")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice on {name}.sp: {line.strip()}")
    return output


def substitute(template, replacements):
    """A template's text with each marker line replaced exactly once."""
    text = template.read_text()
    for marker, lines in replacements.items():
        if text.count(marker) != 1:
            raise BenchError(f"{template} holds {text.count(marker)} '{marker}' lines, not 1")
        text = text.replace(marker, lines)
    return text
