# Trim bench measurement tests

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import trim  # noqa: E402


def measure_line(name, value, start, stop):
    return f"{name:<20}=  {value} from=  {start:e} to=  {stop:e}"


def windows(names, start=1e-5, stop=1.1e-5):
    return [(name, "avg", "error", start, stop) for name in names]


def listing(*values):
    return "\n".join([
        "No. of Data Rows : 12801",
        trim.DRAW_BEGIN,
        " BSIM4v5: Berkeley Short Channel IGFET Model-4",
        "     device m.xd.xin.x1.msky130_ m.xd.xin.x2.msky130_",
        "      model xd.xin.x1:nhv_model. xd.xin.x2:nhv_model.",
        "     delvto  " + "  ".join(values),
        "",
        trim.DRAW_END,
    ])


def pwl_value(text, source, time):
    """Value of a PWL source in a deck at a time, by linear interpolation."""
    match = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", text, re.M)
    numbers = [float(word) for word in match[1].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"{source} has no value at {time}")


# Read measures

def test_measures_known_answer():
    output = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        measure_line("e16_low_below", "-1.234500e-03", 1e-5, 1.10005e-5),
        "ematch  = 5 at= 2e-06",
        measure_line("ifall_1500", "8.120000e-06", 1e-5, 1.1e-5),
    ])
    values = trim.read_measures(output, windows(["e16_low_below", "ifall_1500"]))
    assert values == {"e16_low_below": -1.2345e-3, "ifall_1500": 8.12e-6}


def test_measures_missing():
    output = measure_line("e16_low_below", "1e-3", 1e-5, 1.1e-5)
    with pytest.raises(trim.BenchError, match="e16_low_above is missing"):
        trim.read_measures(output, windows(["e16_low_below", "e16_low_above"]))


@pytest.mark.parametrize("value", ["nan", "1.2.3e-3", "inf", "failed"])
def test_measures_garbled(value):
    output = measure_line("e16_low_below", value, 1e-5, 1.1e-5)
    with pytest.raises(trim.BenchError, match="e16_low_below"):
        trim.read_measures(output, windows(["e16_low_below"]))


def test_measures_window_past_end():
    # A transient that stopped early leaves zero over a reversed window
    output = measure_line("e16_low_below", "0.000000e+00", 1e-5, 0.5e-5)
    with pytest.raises(trim.BenchError, match="covered"):
        trim.read_measures(output, windows(["e16_low_below"]))


def test_measures_printed_twice():
    line = measure_line("e16_low_below", "1e-3", 1e-5, 1.1e-5)
    with pytest.raises(trim.BenchError, match="twice"):
        trim.read_measures(line + "\n" + line, windows(["e16_low_below"]))


def test_measures_empty_output():
    with pytest.raises(trim.BenchError, match="missing"):
        trim.read_measures("", windows(["e16_low_below"]))


# Compute figures

def test_production_figures():
    values = {f"e{code}_{level}_{approach}": 0.0
              for code in trim.CODES for level in trim.TESTER_LEVELS
              for approach in trim.APPROACHES}
    values.update({"e32_low_below": -1.0e-3, "e32_low_above": 1.4e-3,
                   "e32_high_below": -0.6e-3, "e32_high_above": 1.8e-3,
                   "e16_low_below": 2.5e-3})
    rows, offset_mv = trim.production_figures(values)
    assert offset_mv == pytest.approx(0.4)
    assert (16, "low", "below", pytest.approx(2.5)) in rows
    assert (32, "high", "above", pytest.approx(1.8)) in rows
    assert len(rows) == 16


def test_check_figures():
    values = {"erise_1500": 1.0e-3, "efall_1500": 3.0e-3,
              "erise_2000": -2.5e-3, "efall_2000": -1.0e-3,
              "irise_1500": 9.0e-6, "ifall_1500": 12.0e-6,
              "irise_2000": 9.5e-6, "ifall_2000": 9.0e-6}
    static_error_mv, zone_mv, iq_ua, errors = trim.check_figures(values, [1.5, 2.0])
    assert static_error_mv == pytest.approx(3.0)
    assert zone_mv == pytest.approx(1.5)
    assert iq_ua == pytest.approx(12.0)
    assert errors[("rise", 2.0)] == pytest.approx(-2.5)


def run2_values(errors_mv, currents_ua=None):
    """Run 2's values in V and A, from errors in mV and currents in uA."""
    values = {f"e{key}": error * 1e-3 for key, error in errors_mv.items()}
    for key in errors_mv:
        values[f"i{key}"] = (currents_ua or {}).get(key, 9.0) * 1e-6
    return values


def errors_at(rise_low, fall_low, rise_high, fall_high):
    return {"rise_1500": rise_low, "fall_1500": fall_low,
            "rise_2000": rise_high, "fall_2000": fall_high}


@pytest.mark.parametrize("errors, worst", [
    pytest.param(errors_at(-3.5, -2.0, 1.0, 2.5), 3.5, id="negative_first"),
    pytest.param(errors_at(1.0, 2.5, -3.5, -2.0), 3.5, id="negative_last"),
    pytest.param(errors_at(0.5, -3.0, 1.0, 1.5), 3.0, id="negative_falling"),
    pytest.param(errors_at(-1.0, 1.5, 3.0, 0.5), 3.0, id="positive_rising"),
])
def test_static_error_is_largest_magnitude(errors, worst):
    static_error_mv, _, _, _ = trim.check_figures(run2_values(errors), [1.5, 2.0])
    assert static_error_mv == pytest.approx(worst)


@pytest.mark.parametrize("errors", [
    pytest.param(errors_at(-0.2, 0.3, -0.9, 0.6), id="narrow_first"),
    pytest.param(errors_at(-0.9, 0.6, -0.2, 0.3), id="narrow_last"),
])
def test_zone_is_narrowest_level(errors):
    _, zone_mv, _, _ = trim.check_figures(run2_values(errors), [1.5, 2.0])
    assert zone_mv == pytest.approx(0.5)


@pytest.mark.parametrize("currents", [
    pytest.param(errors_at(12.5, 9.0, 10.0, 8.0), id="rising_first"),
    pytest.param(errors_at(8.0, 10.0, 9.0, 12.5), id="falling_last"),
])
def test_iq_is_largest_current(currents):
    errors = errors_at(0.1, 0.4, 0.2, 0.5)
    _, _, iq_ua, _ = trim.check_figures(run2_values(errors, currents), [1.5, 2.0])
    assert iq_ua == pytest.approx(12.5)


def test_worst_ripple():
    values = {"e16_low_below": 5e-3, "p16_low_below": 0.2e-3,
              "p48_high_above": 3e-3, "irise_1500": 9e-6}
    ripple, where = trim.worst_ripple(values)
    assert ripple == pytest.approx(3.0)
    assert where == "48_high_above"


@pytest.mark.parametrize("first, last, worst, where", [
    (0.4e-3, 2.0e-3, 2.0, "48_high_above"),
    (2.0e-3, 0.4e-3, 2.0, "16_low_below"),
])
def test_worst_ripple_either_order(first, last, worst, where):
    values = {"p16_low_below": first, "e16_low_below": 9e-3,
              "prise_1500": 1.1e-3, "p48_high_above": last}
    ripple, name = trim.worst_ripple(values)
    assert ripple == pytest.approx(worst)
    assert name == where


# Compare mismatch draws

def test_draw_same_despite_spacing():
    first = trim.read_draw(listing("0.0488353", "-0.0388379"))
    second = trim.read_draw(listing("0.0488353 ", " -0.0388379").replace("  ", "   "))
    assert first == second
    assert first != trim.read_draw(listing("0.0488353", "-0.0388380"))


def test_draw_missing():
    with pytest.raises(trim.BenchError, match="missing"):
        trim.read_draw("No. of Data Rows : 12801\n" + trim.DRAW_BEGIN + "\n")


def test_draw_empty():
    with pytest.raises(trim.BenchError, match="empty"):
        trim.read_draw(f"{trim.DRAW_BEGIN}\nError: no such device\n{trim.DRAW_END}\n")


# Read the tester and the log

def test_tester_code():
    assert trim.read_tester("read 16 measurements\npredicted_error_mv = 1.6\n"
                            "trim_code = 38\n") == 38


@pytest.mark.parametrize("output", [
    "", "predicted_error_mv = 1.6\n", "trim_code = 64\n",
    "trim_code = 38\npredicted_error_mv = 1.6\n", "trim_code = -1\n"])
def test_tester_code_bad(output):
    with pytest.raises(trim.BenchError):
        trim.read_tester(output)


def test_log_clean():
    trim.check_log("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
                   "Warning: gmin stepping\n", -40)


@pytest.mark.parametrize("output, message", [
    ("Doing analysis at TEMP = 27.000000\nError: no such vector e\n", "no such vector"),
    ("Doing analysis at TEMP = 27.000000\ndoAnalyses: TRAN:  Timestep too small\n",
     "Timestep"),
    ("Doing analysis at TEMP = -40.000000\n", "not 27"),
    ("No. of Data Rows : 1\n", "not 27"),
])
def test_log_bad(output, message):
    with pytest.raises(trim.BenchError, match=message):
        trim.check_log(output, 27)


# Build decks

def test_judged_levels():
    assert trim.judged_levels(4.5) == [1.5, 2.0, 2.5, 3.0, 3.5, 4.0]
    assert trim.judged_levels(5.5)[-1] == 5.0
    assert len(trim.judged_levels(5.5)) == 8


def test_production_deck_windows():
    text, measures = trim.production_deck("header.spice", "cells.spice", "tt")
    assert ".temp 27\n" in text
    assert "let error = v(line10) - v(in)\n" in text
    assert "rline10 line9 line10 200\ncline10 line10 0 5e-12\n" in text
    averages = [entry for entry in measures if entry[1] == "avg"]
    assert len(averages) == 16
    for name, _, _, start, stop in averages:
        code, level_key, approach = name[1:].split("_")
        level = 1.5 if level_key == "low" else 4.5
        assert stop - start == pytest.approx(trim.WINDOW)
        assert pwl_value(text, "vdrive", start) == pytest.approx(level)
        assert pwl_value(text, "vdrive", stop - 1e-9) == pytest.approx(level)
        before = stop - trim.HOLD - 0.5e-6
        entry = level - 0.2 if approach == "below" else level + 0.2
        assert pwl_value(text, "vdrive", before) == pytest.approx(entry)
        pins = [pwl_value(text, f"vtrim{bit}", start) for bit in range(6)]
        assert pins == [5.0 * ((int(code) >> bit) & 1) for bit in range(6)]


def test_check_deck_windows():
    text, measures, levels = trim.check_deck("header.spice", "cells.spice",
                                             "ss_cold", 4.5, 33)
    assert "xd vdd 0 ibias in out vdd 0 0 0 0 vdd colbuf" in text
    assert ".temp" not in text
    assert "vdd vdd 0 4.5\n" in text
    assert "ib vdd ibias 1u\n" in text
    assert "let supply = -i(vdd)\n" in text
    averages = [entry for entry in measures
                if entry[1] == "avg" and entry[0].startswith("e")]
    assert [name for name, *_ in averages][:2] == ["erise_1500", "erise_2000"]
    assert [name for name, *_ in averages][-1] == "efall_1500"
    for name, _, _, start, stop in averages:
        level = int(name.split("_")[1]) / 1000
        assert pwl_value(text, "vdrive", start) == pytest.approx(level)
    first_rise = averages[0][4] - trim.HOLD - 0.5e-6
    first_fall = averages[len(levels)][4] - trim.HOLD - 0.5e-6
    assert pwl_value(text, "vdrive", first_rise) == pytest.approx(1.3)
    assert pwl_value(text, "vdrive", first_fall) == pytest.approx(4.2)


# Fingerprint the netlist

def test_netlist_digest_follows_includes(tmp_path):
    cells = tmp_path / "cells.spice"
    flat = tmp_path / "flat.spice"
    cells.write_text(f'* cells\n.include "{flat}"\n')
    flat.write_text(".param wk=3\n")
    before = trim.netlist_digest(cells)
    assert trim.netlist_digest(cells) == before
    flat.write_text(".param wk=4\n")
    assert trim.netlist_digest(cells) != before


def test_netlist_digest_missing_include(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".include absent.spice\n")
    with pytest.raises(trim.BenchError, match="absent.spice"):
        trim.netlist_digest(cells)
