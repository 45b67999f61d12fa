# Datasheet script tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

LIMITS = {
    "corner": [{"name": "tt"}, {"name": "ss_cold"}],
    "spec": [
        {"name": "settle", "figure": "step.settle_us", "max": 3, "unit": "us", "about": "settling"},
        {"name": "error", "figure": "trim.error_mv", "max": 4, "unit": "mV", "about": "|error|",
         "samples": 3, "corners": ["tt"]},
        {"name": "fit", "figure": "model.fit_pct", "max": 10, "unit": "%", "about": "fit"},
    ],
}
CONFIG = {"name": "colbuf", "cell": [{"name": "colbuf", "layout": "build/layout/colbuf.gds"}],
          "bench": [{"name": "step"}, {"name": "trim", "cell": "colbuf"}, {"name": "model"}]}
PENDING = {"colbuf:spec:fit": "the model is not built yet."}
US = 1e-6
HOLD_NAMES = [f"hold {number}" for number in range(1, 9)]


def values(settle=(2.0, 2.5), errors=(1.0, 3.0, 2.0)):
    table = {"settle": [(corner, value, "us", "configured")
                        for corner, value in zip(("tt", "ss_cold"), settle)],
             "error": [(f"tt sample {n}", value, "mV", "configured")
                       for n, value in enumerate(errors, start=1)]}
    return table


@pytest.fixture
def spec_dir(tmp_path):
    for bench in ("step", "trim"):
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells\n* colbuf, extracted by Magic\n")
    return tmp_path


def test_level_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim: tester chose code 31\n"
                   "trim: level 1.5 V: rising +0.939 mV, falling -0.938 mV\n"
                   "trim: level 4.5 V: rising -1.307 mV, falling -1.301 mV\n")
    assert datasheet.parse_levels(log) == [(1.5, 0.939, -0.938), (4.5, -1.307, -1.301)]


@pytest.mark.parametrize("text", [
    "trim: level 1.5 V: rising +0.939 mV\n",
    "trim: level 1.5 V: rising +0.939 mV, falling nan mV\n",
    "trim: untrimmed offset -1.181 mV\n",
])
def test_level_line_garbled_or_absent(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_levels(log)


def test_code_centre(tmp_path):
    log = tmp_path / "codes_15.log"
    log.write_text("code 15: edges -15.6 mV and -14.4 mV\ncode 14: edges -1 mV and 3 mV\n")
    assert datasheet.parse_codes(log) == pytest.approx({15: -15.0, 14: 1.0})


@pytest.mark.parametrize("text", [
    "code 15: edges -15.6 mV and -14.4 mV\ncode 15: edges -15.6 mV and -14.4 mV\n",
    "code 15: edges -15.6 mV\n",
    "no codes here\n",
])
def test_code_line_repeated_garbled_or_absent(tmp_path, text):
    log = tmp_path / "codes_15.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_codes(log)


def test_missing_log(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.parse_levels(tmp_path / "command.log")


@pytest.mark.parametrize("settle", [(2.0, 2.5), (2.5, 2.0)])
def test_table_extremes_and_typical(spec_dir, settle):
    rows = datasheet.table_rows(LIMITS, CONFIG, values(settle), PENDING, spec_dir)
    minimum, typical, maximum = rows[0][1:4]
    assert (minimum, maximum) == ("2", "2.5")
    assert typical == datasheet.format_number(settle[0])
    assert rows[0][7] == "extracted, C only"


def test_table_sample_median_and_status(spec_dir):
    rows = datasheet.table_rows(LIMITS, CONFIG, values(errors=(1.0, 5.0, 2.0)), PENDING, spec_dir)
    assert rows[1][1:4] == ["1", "2", "5"]
    assert rows[1][8] == "missed"
    assert "\\|error\\|" in rows[1][0]


def test_table_pending_row(spec_dir):
    rows = datasheet.table_rows(LIMITS, CONFIG, values(), PENDING, spec_dir)
    assert rows[2][1] == "not measured"
    assert "the model is not built yet." in rows[2][8]


def test_table_ripple_window(spec_dir):
    limits = {"corner": LIMITS["corner"],
              "spec": [{"name": "ripple_lumped", "figure": "hold.ripple_lumped_mv", "max": 2,
                        "unit": "mV", "about": "peak-to-peak over 20 us after settling"}]}
    config = {"name": "colbuf", "bench": [{"name": "hold"}]}
    table = {"ripple_lumped": [("tt", 0.1, "mV", "schematic"), ("ss_cold", 0.2, "mV", "schematic")]}
    rows = datasheet.table_rows(limits, config, table, PENDING, spec_dir)
    assert "window that opens 3 us after each step" in rows[0][0]
    assert "after settling" not in rows[0][0]


def test_table_missing_row(spec_dir):
    table = values()
    del table["settle"]
    with pytest.raises(datasheet.DatasheetError, match="row settle is not in values.csv"):
        datasheet.table_rows(LIMITS, CONFIG, table, PENDING, spec_dir)


def test_table_missing_corner_or_sample(spec_dir):
    with pytest.raises(datasheet.DatasheetError, match="no value at ss_cold"):
        datasheet.table_rows(LIMITS, CONFIG, values(settle=(2.0,)), PENDING, spec_dir)
    with pytest.raises(datasheet.DatasheetError, match="has 2 at tt samples, not 3"):
        datasheet.table_rows(LIMITS, CONFIG, values(errors=(1.0, 2.0)), PENDING, spec_dir)


def test_view_needs_extraction(spec_dir):
    (spec_dir / "step" / "tt" / "cells.spice").write_text("* The cells\n* colbuf, schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="does not name an extracted netlist"):
        datasheet.table_rows(LIMITS, CONFIG, values(), PENDING, spec_dir)


def test_wrdata_after_tran():
    deck = ".control\nsave v(in)\ntran 5n 29u 0 5n\nlet error = v(far)\n.endc\n"
    lines = datasheet.deck_with_wrdata(deck, ["v(in)", "v(far)"]).splitlines()
    assert lines[2].startswith("tran ")
    assert lines[5] == "wrdata waveform.txt v(in) v(far)"
    assert lines[6] == "let error = v(far)"
    with pytest.raises(datasheet.DatasheetError, match="2 tran lines"):
        datasheet.deck_with_wrdata(deck + "tran 1n 1u\n", ["v(in)"])


def hold_run(folder, ripples=None):
    """A hold run folder with 8 holds a load, 10 us apart, and OUT - IN of 0.01 mV per us."""
    ripples = ripples or {"lumped": [1.0] * 8, "line": [0.5] * 8}
    lines = [",".join(datasheet.HOLD_COLUMNS)]
    for load, values in ripples.items():
        for number, (name, ripple) in enumerate(zip(HOLD_NAMES, values)):
            step = 10 * number * US
            lines.append(f"{load},approach,{name},{step:.9g},{step + 3 * US:.9g},"
                         f"{step + 5 * US:.9g},{ripple:.9g},0")
        run = folder / f"hold_{load}"
        run.mkdir(parents=True)
        rows = [f"{time * US:.10e} 1.5 {1.5 + time * 1e-5:.10e} 0" for time in range(90)]
        (run / "waveform.txt").write_text("time v(in) v(out) i(vprobe)\n" + "\n".join(rows) + "\n")
    (folder / "hold_windows.csv").write_text("\n".join(lines) + "\n")
    return folder


def signed_ripples(lumped=1.0, line=0.5):
    return {"ripple_lumped": [("tt", lumped, "mV", "configured")],
            "ripple_line": [("tt", line, "mV", "configured")]}


def test_hold_windows_and_traces(tmp_path):
    run = hold_run(tmp_path)
    holds = datasheet.read_hold_windows(run / "hold_windows.csv")
    assert [hold["name"] for hold in holds["line"]] == HOLD_NAMES
    assert holds["lumped"][2]["start"] == pytest.approx(23 * US)
    datasheet.check_hold_windows(holds, "tt", signed_ripples())

    traces = datasheet.hold_traces(run, holds)
    name, time_us, error_mv = traces["line"][2]
    assert name == "hold 3"
    assert time_us == pytest.approx([0, 1, 2])
    assert error_mv == pytest.approx([0.23, 0.24, 0.25])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("ripple_mv", "ripple"),
    lambda text: text.replace(",1,0\n", ",one,0\n", 1),
    lambda text: text.replace(",0\n", "\n", 1),
    lambda text: text.replace("line,", "lines,", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
])
def test_hold_windows_garbled(tmp_path, edit):
    csv_path = hold_run(tmp_path) / "hold_windows.csv"
    csv_path.write_text(edit(csv_path.read_text()))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_hold_windows(csv_path)


def test_hold_waveform_missing(tmp_path):
    run = hold_run(tmp_path)
    holds = datasheet.read_hold_windows(run / "hold_windows.csv")
    (run / "hold_line" / "waveform.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.hold_traces(run, holds)


@pytest.mark.parametrize("worst", [0, 7])
def test_hold_worst_ripple_against_values(tmp_path, worst):
    ripples = [0.1] * 8
    ripples[worst] = 1.2
    run = hold_run(tmp_path, {"lumped": ripples, "line": [0.5] * 8})
    holds = datasheet.read_hold_windows(run / "hold_windows.csv")
    signed = signed_ripples(lumped=1.2)
    datasheet.check_hold_windows(holds, "tt", signed)
    with pytest.raises(datasheet.DatasheetError, match=f"after the {HOLD_NAMES[worst]}"):
        datasheet.check_hold_windows(holds, "tt", signed_ripples(lumped=1.21))
    del signed["ripple_line"]
    with pytest.raises(datasheet.DatasheetError, match="0 ripple_line values at tt"):
        datasheet.check_hold_windows(holds, "tt", signed)
