# Sign-off verdict of the make target

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Print the configuration file as the run's log, and exit with the status beside it
FAKE_SIGNOFF = """#!/bin/sh
cat "$2"
exit "$(cat "$2.exit")"
"""

pytestmark = pytest.mark.skipif(shutil.which("make") is None, reason="needs make")


def make_signoff(folder, runs):
    """Status and output of make signoff over fake runs of (last line, exit status)."""
    (folder / "bin").mkdir()
    (folder / "signoff").mkdir()
    fake = folder / "bin" / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)

    # Write one configuration per run
    configs = []
    for number, (last_line, code) in enumerate(runs):
        config = folder / "signoff" / f"run{number}.toml"
        config.write_text(f"checking run {number}\n{last_line}\n")
        (folder / "signoff" / f"run{number}.toml.exit").write_text(f"{code}\n")
        configs.append(f"signoff/{config.name}")

    # Skip the netlist, layout and model, which only real runs need
    environment = dict(os.environ, PATH=f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run(
        ["make", "-s", "-f", str(ROOT / "Makefile"), "-o", "netlist", "-o", "layout",
         "-o", "model", "signoff", f"CONFIGS={' '.join(configs)}", "SIGNOFF_FLAGS="],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("last_line", [
    "SIGNOFF PASS colbuf: 6 passed; not applicable: lef, rebuilt, goals",
    "SIGNOFF OPEN colbuf: 2 failed, both pending",
    "SIGNOFF PASS",
])
def test_signed_off(tmp_path, last_line):
    status, output = make_signoff(tmp_path, [(last_line, 0)])
    assert status == 0, output


@pytest.mark.parametrize("last_line, code", [
    ("SIGNOFF PARTIAL colbuf: --only left checks out", 0),
    ("SIGNOFF FAIL colbuf (not signed off): 0 passed; failed: lvs", 1),
    ("SIGNOFF ERROR: another run is using build/signoff/colbuf; give another --out", 2),
    ("SIGNOFF OPEN colbuf: 2 failed, both pending", 1),
    ("SIGNOFF PASS colbuf: 6 passed", 3),
    ("SIGNOFF PASSED", 0),
    ("Traceback (most recent call last):", 0),
    ("", 0),
])
def test_not_signed_off(tmp_path, last_line, code):
    status, output = make_signoff(tmp_path, [(last_line, code)])
    assert status != 0, output


def test_one_failed_configuration_fails_the_target(tmp_path):
    status, output = make_signoff(tmp_path, [("SIGNOFF PARTIAL colbuf_core", 0),
                                             ("SIGNOFF PASS colbuf", 0)])
    assert status != 0, output
    assert "was not signed off: SIGNOFF PARTIAL colbuf_core" in output
