# Trim tester tests

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tester"
SCRIPT = ROOT / "tester" / "colbuf_tester.py"

sys.path.insert(0, str(ROOT / "tester"))
import colbuf_tester  # noqa: E402


def choose(name):
    return colbuf_tester.choose(colbuf_tester.read_measurements(CASES / name))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def naive_interpolated_code(measurements):
    """Code chosen by a model that draws one line from code 16 to code 32."""
    best = None
    for code in range(64):
        figure = 0.0
        for level in colbuf_tester.LEVELS:
            for approach in colbuf_tester.APPROACHES:
                e16 = measurements[(16, level, approach)]
                e32 = measurements[(32, level, approach)]
                e = e16 + (e32 - e16) * (code - 16) / 16
                figure = max(figure, abs(e))
        key = (round(figure, 9), abs(code - 32), code)
        best = min(best, key) if best else key
    return best[2]


def test_basic_part():
    code, figure = choose("part_basic.csv")
    assert code == 32 + round(5.0 / 0.9)
    assert figure == pytest.approx(abs(5.0 - 0.9 * 6) + 1.2, abs=0.01)


def test_step_sign_reversed():
    code, figure = choose("part_step_reversed.csv")
    assert code == 32 - round(5.0 / 0.9)
    assert figure == pytest.approx(abs(5.0 - 0.9 * 6) + 1.2, abs=0.01)


def test_low_level_worse():
    code, figure = choose("part_low_worse.csv")
    assert code == 32 + round(3.5 / 0.9)
    assert figure == pytest.approx(abs(2.0 - 0.9 * 4) + 1.2, abs=0.01)


def test_high_level_worse():
    code, figure = choose("part_high_worse.csv")
    assert code == 32 + round(1.5 / 0.9)
    assert figure == pytest.approx(abs(-1.0 - 0.9 * 2) + 1.2, abs=0.01)


def test_below_worse():
    code, figure = choose("part_below_worse.csv")
    assert code == 32 + round(4.0 / 0.9)
    assert figure == pytest.approx(abs(-6.0 + 0.9 * 4), abs=0.01)


def test_above_worse():
    code, figure = choose("part_above_worse.csv")
    assert code == 32 - round(3.0 / 0.9)
    assert figure == pytest.approx(abs(5.0 - 0.9 * 3), abs=0.01)


def test_bit5_heavy():
    measurements = colbuf_tester.read_measurements(CASES / "part_bit5_heavy.csv")
    code, figure = colbuf_tester.choose(measurements)
    assert code == 31
    assert figure == pytest.approx(0.9 * (31 - 30.9) + 1.2, abs=0.01)
    assert naive_interpolated_code(measurements) != 31


def test_tie_goes_to_mid_code():
    code, figure = choose("part_tie_mid.csv")
    assert code == 32
    assert figure == pytest.approx(0.45 + 1.2, abs=0.01)


def test_tie_goes_to_lower_code():
    code, figure = choose("part_tie_equidistant.csv")
    assert code == 30
    assert figure == pytest.approx(1.2, abs=0.01)


def test_choose_code_returns_int():
    measurements = colbuf_tester.read_measurements(CASES / "part_basic.csv")
    code = colbuf_tester.choose_code(measurements)
    assert type(code) is int
    assert code == 38


def test_command_line(tmp_path):
    out = tmp_path / "code.txt"
    result = run(CASES / "part_basic.csv", "--out", out)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "trim_code = 38"
    assert "predicted_error_mv = 1.600" in lines
    assert out.read_text() == "38\n"


BAD_CASES = [
    ("bad_missing.csv", "missing measurement: code 48 high above"),
    ("bad_duplicate.csv", "duplicate measurement for code 31, level high, "
                          "approach above"),
    ("bad_value.csv", "'3.8mV' is not a number"),
    ("bad_nan.csv", "'nan' is not finite"),
    ("bad_inf.csv", "'-inf' is not finite"),
    ("bad_columns.csv", "expected 4 columns"),
    ("bad_level.csv", "unknown level 'mid'"),
    ("bad_approach.csv", "unknown approach 'across'"),
    ("bad_code_64.csv", "code 64 is outside 0..63"),
    ("bad_code_minus_1.csv", "code -1 is outside 0..63"),
    ("bad_code_20.csv", "code 20 is not one of the measured codes"),
    ("bad_code_text.csv", "code '31.5' is not an integer"),
    ("bad_no_header.csv", "missing header"),
    ("bad_empty.csv", "empty file"),
]


@pytest.mark.parametrize("name, message", BAD_CASES)
def test_bad_input_function(name, message):
    with pytest.raises(colbuf_tester.TesterError) as problem:
        colbuf_tester.read_measurements(CASES / name)
    assert message in str(problem.value)


@pytest.mark.parametrize("name, message", BAD_CASES)
def test_bad_input_command_line(name, message, tmp_path):
    out = tmp_path / "code.txt"
    result = run(CASES / name, "--out", out)
    assert result.returncode == 2
    assert message in result.stderr
    assert "trim_code" not in result.stdout
    assert not out.exists()


def test_comments_only_is_empty(tmp_path):
    path = tmp_path / "comments.csv"
    path.write_text("# nothing measured\n\n")
    result = run(path)
    assert result.returncode == 2
    assert "empty file" in result.stderr


def test_choose_code_rejects_incomplete_dict():
    measurements = colbuf_tester.read_measurements(CASES / "part_basic.csv")
    del measurements[(16, "low", "below")]
    with pytest.raises(colbuf_tester.TesterError, match="missing measurement"):
        colbuf_tester.choose_code(measurements)


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.csv")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
