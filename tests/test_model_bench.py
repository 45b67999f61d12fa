# Model bench measurement tests

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402

VDD = 5.0

# Trim DAC of 0.9 mV per code, with bit 5 a little over its 28.8 mV share
STEP_MV = 0.9
BIT5_MV = 28.9
MID_CENTRE_MV = -0.7
TRIM_STEP_MV = (31 * STEP_MV + BIT5_MV) / 63


def step_output(rise, fall):
    return "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        f"settle_rise_us = {rise:.10e}",
        f"settle_fall_us = {fall:.10e}",
        f"settle_us = {max(rise, fall):.10e}",
        "Total analysis time (seconds) = 1.234",
    ])


def centre_mv(code, sign=1):
    low_bits = code & (model.MID_CODE - 1)
    bit5 = BIT5_MV if code & model.MID_CODE else 0.0
    return sign * (low_bits * STEP_MV + bit5 - BIT5_MV) + MID_CENTRE_MV


def centre_lines(codes, sign=1):
    return "\n".join(f"code {code}: centre {centre_mv(code, sign):.6f} mV"
                     for code in (model.MID_CODE,) + codes)


def mid_sweep():
    """Forced-output sweep at mid level in the columns that wrdata writes."""
    offset = numpy.linspace(-0.3, 0.3, 61)
    current = 1e-3 * numpy.tanh((offset - 0.002) / 0.05)
    supply = 8e-6 + 4e-6 / (1 + numpy.exp((offset - 0.05) / 0.01))
    columns = numpy.zeros((len(offset), 8))
    columns[:, 0], columns[:, 1], columns[:, 3] = offset, current, -supply
    columns[:, 5] = 4.0 - 0.2 * numpy.tanh(offset / 0.05)
    columns[:, 7] = 1.0 - 0.2 * numpy.tanh(offset / 0.05)
    return numpy.split(columns, [20, 40])


def level_sweep(centre):
    offset = numpy.linspace(-0.04, 0.04, 81)
    return numpy.column_stack([offset, 1e-4 * (offset - centre)])


class FakeBench(model.Bench):
    """Bench that hands out fixed tables and outputs instead of running ngspice."""

    def __init__(self, outputs, folder="run"):
        super().__init__(folder, "header.spice", "cells.spice", VDD)
        self.outputs = outputs

    def tables(self):
        mid = mid_sweep()
        tables = {f"mid_{k}": mid[k - 1] for k in (1, 2, 3)}
        tables.update({f"ends_{k}": numpy.zeros((5, 2)) for k in range(1, 5)})
        tables.update({"level_1": level_sweep(0.003), "level_2": level_sweep(-0.001),
                       "dynamic": numpy.zeros((10, 10))})
        return tables

    def forced(self, runs, card=None, sources=None):
        return runs

    def step(self, card=None):
        return "step_model" if card is not None else "step_transistors"

    def launch(self, name, text):
        return name, text

    def collect(self, launched):
        return {name: self.outputs.get(name, "") for name, _ in launched}

    def model_run(self, kind, card):
        return ""

    def read(self, stem):
        return self.tables()[stem]


def measured(transistors, sign=1):
    """What measure returns, with the centres of the synthetic trim DAC."""
    bench = FakeBench({})
    mid_x, mid_i, mid_supply, mid_gp, mid_gn = model.sweep(bench, ("mid_1", "mid_2", "mid_3"))
    centres = {code: 1e-3 * centre_mv(code, sign)
               for code in (model.MID_CODE,) + model.UP_CODES + model.DOWN_CODES}
    return {"mid_x": mid_x, "mid_i": mid_i, "mid_supply": mid_supply,
            "mid_source_gate": VDD - mid_gp, "mid_sink_gate": mid_gn,
            "ends": [bench.read(f"ends_{k}") for k in range(1, 5)],
            "levels": [bench.read("level_1"), bench.read("level_2")],
            "dynamic": bench.read("dynamic"), "centres": centres,
            "step": transistors}


@pytest.fixture
def bench_main(monkeypatch, tmp_path):
    """Run the bench's main on fixed measurements, without fits or ngspice."""
    osdi = tmp_path / "colbuf.osdi"
    osdi.write_text("")
    monkeypatch.setattr(model, "OSDI", osdi)

    # Set the sign-off settings
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD)),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)

    # Keep the first guess, because every fit step runs ngspice
    monkeypatch.setattr(model, "fit", lambda bench, start, names, residual, label: dict(start))
    monkeypatch.setattr(model, "gate_law", lambda data, fitted, standing: {"source": 1.0, "sink": 1.0})

    def run(transistors, fitted, sign=1):
        outputs = {"step_model": fitted}
        monkeypatch.setattr(model, "Bench", lambda *settings: FakeBench(outputs, tmp_path))
        monkeypatch.setattr(model, "measure", lambda bench: measured(transistors, sign))
        status = model.main()
        card = (tmp_path / "colbuf_model.lib").read_text()
        return status, card

    return run


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def card_value(card, name):
    words = dict(word.split("=") for word in card.split() if "=" in word)
    return float(words[name])


# Read the settling figures

def test_settle_known_answer():
    output = "\n".join([
        "settle_rise_us = 1.4544180000e+00",
        "settle_fall_us = 1.6602300000e+00",
        "settle_us = 1.6602300000e+00",
    ])
    assert model.settle(output, "step_transistors.sp") == (1.454418, 1.66023)


def test_settle_order_of_lines():
    output = "settle_fall_us = 2.5\nsettle_rise_us = 1.25\n"
    assert model.settle(output, "step_model.sp") == (1.25, 2.5)


@pytest.mark.parametrize("line, name", [
    ("  settle_rise_us = 1.45", "settle_rise_us"),
    ("settle_fall_us=2.0e+00", "settle_fall_us"),
])
def test_step_figures_match(line, name):
    match = model.STEP_FIGURES.match(line)
    assert match[1] == name


@pytest.mark.parametrize("line", [
    "settle_us = 1.66",
    "rising step: far end still 12.3 mV from the input after 12 us",
    "Error: the falling step was not measured",
    "print settle_rise_us",
])
def test_step_figures_ignore(line):
    assert model.STEP_FIGURES.match(line) is None


def test_settle_missing_fall():
    output = ("settle_rise_us = 1.45\n"
              "falling step: far end still 7.5 mV from the input after 12 us\n")
    with pytest.raises(model.BenchError, match="step_model.sp printed no settle_fall_us"):
        model.settle(output, "step_model.sp")


def test_settle_empty_output():
    with pytest.raises(model.BenchError, match="settle_fall_us, settle_rise_us"):
        model.settle("", "step_model.sp")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1.2.3e-3", "failed", "0", "-0.4"])
def test_settle_garbled(value):
    output = f"settle_rise_us = {value}\nsettle_fall_us = 1.66\n"
    with pytest.raises(model.BenchError, match="settle_rise_us"):
        model.settle(output, "step_model.sp")


# Read the trim centres

def trim_outputs(up, down):
    return {"trim_up": up, "trim_down": down, "step_transistors": step_output(1.5, 2.0)}


def test_centres_known_answer():
    outputs = trim_outputs(centre_lines(model.UP_CODES), centre_lines(model.DOWN_CODES))
    data = model.measure(FakeBench(outputs))
    assert data["centres"][model.MID_CODE] == pytest.approx(MID_CENTRE_MV * 1e-3)
    assert data["centres"][33] == pytest.approx((MID_CENTRE_MV + STEP_MV) * 1e-3)
    assert data["centres"][0] == pytest.approx((MID_CENTRE_MV - BIT5_MV) * 1e-3)
    assert sorted(data["centres"]) == [0, 24, 32, 33, 34, 36, 40, 48, 63]


def test_centres_missing_code():
    outputs = trim_outputs(centre_lines(model.UP_CODES), centre_lines((24, 63)))
    with pytest.raises(model.BenchError, match="no centre for codes 0"):
        model.measure(FakeBench(outputs))


@pytest.mark.parametrize("value", ["nan", "-inf", "1.2.3", "0.4-"])
def test_centres_garbled(value):
    lines = centre_lines(model.UP_CODES).replace(
        f"code 36: centre {centre_mv(36):.6f} mV", f"code 36: centre {value} mV")
    outputs = trim_outputs(lines, centre_lines(model.DOWN_CODES))
    with pytest.raises(model.BenchError, match="code 36 centre"):
        model.measure(FakeBench(outputs))


# Fit the trim step and the bit weights

@pytest.mark.parametrize("sign", [1, -1])
def test_trim_step_and_bit_five(bench_main, capsys, sign):
    status, card = bench_main(step_output(1.5, 2.0), step_output(1.5, 2.0), sign)
    figures = printed(capsys.readouterr().out)
    assert status == 0
    assert figures["trim_step_mv"] == pytest.approx(sign * TRIM_STEP_MV, rel=1e-5)
    assert figures["bit5_mv"] == pytest.approx(sign * BIT5_MV, rel=1e-5)
    for bit in range(5):
        assert card_value(card, f"bit{bit}") == pytest.approx(sign * STEP_MV * 1e-3 * 2 ** bit)
    assert card_value(card, "bit5") == pytest.approx(sign * BIT5_MV * 1e-3)


# Compare the settling of the model

@pytest.mark.parametrize("rise, fall, model_rise, model_fall, worst", [
    (2.0, 1.0, 2.2, 1.05, 10.0),
    (1.0, 2.0, 1.05, 2.2, 10.0),
    (2.0, 1.0, 1.6, 1.05, 20.0),
    (1.0, 2.0, 1.05, 1.6, 20.0),
    (2.0, 1.0, 2.5, 1.0, 25.0),
])
def test_settle_error_worse_of_rise_and_fall(bench_main, capsys, rise, fall,
                                             model_rise, model_fall, worst):
    status, _ = bench_main(step_output(rise, fall), step_output(model_rise, model_fall))
    figures = printed(capsys.readouterr().out)
    assert status == 0
    assert (figures["settle_rise_us"], figures["settle_fall_us"]) == (rise, fall)
    assert (figures["model_rise_us"], figures["model_fall_us"]) == (model_rise, model_fall)
    assert figures["settle_err_pct"] == pytest.approx(worst, rel=1e-5)


def test_unsettled_model_keeps_the_fit(bench_main, capsys):
    fitted = ("settle_rise_us = 1.5\n"
              "falling step: far end still 7.5 mV from the input after 12 us\n")
    status, _ = bench_main(step_output(1.5, 2.0), fitted)
    out, err = capsys.readouterr()
    assert status == 1
    assert "trim_step_mv" in printed(out)
    assert "settle_err_pct" not in printed(out)
    assert "step_model.sp printed no settle_fall_us" in err
    assert "far end still 7.5 mV" in err


def test_garbled_settling_fails_the_bench(bench_main, capsys):
    status, _ = bench_main(step_output(1.5, 2.0),
                           "settle_rise_us = nan\nsettle_fall_us = 2.0\n")
    out, err = capsys.readouterr()
    assert status == 1
    assert "settle_err_pct" not in printed(out)
    assert "settle_rise_us is not finite" in err
