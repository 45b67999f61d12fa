# Long record parser and mapping tests

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import records  # noqa: E402

LOG = """trim: tt seed 1: run 1 at 27 C, 5 V, codes 16, 31, 32, 48
trim: untrimmed offset -1.181 mV
trim: tester chose code 31
trim: level 1.5 V: rising +0.939 mV, falling +0.938 mV
trim: level 3.0 V: rising -0.233 mV, falling -0.230 mV
trim: level 4.5 V: rising -1.307 mV, falling -1.301 mV
offset_mv = -1.1813
trim_code = 31
static_error_mv = 1.3074
zone_mv = 0.0006
"""

CARD = {"centre": -0.1e-3, "level_slope": 0.6e-3, "level_curve": -40e-6, "zone": 0.0,
        "source_pair": 1.4e-3, **{f"bit{bit}": 0.9e-3 * 2 ** bit for bit in range(6)}}


def table(error):
    """Tester rows of a part whose error follows error(code, level, approach)."""
    lines = ["code,level,approach,error_mv"]
    for code in (16, 31, 32, 48):
        for level in ("low", "high"):
            for approach in ("below", "above"):
                lines.append(f"{code},{level},{approach},{error(code, level, approach):.4f}")
    return "\n".join(lines) + "\n"


# Read the trim log

def test_command_log_known_answer():
    figures = records.parse_command_log(LOG, "command.log")
    assert figures["offset_mv"] == -1.1813
    assert figures["zone_mv"] == 0.0006
    assert figures["levels"] == [(1.5, 0.939, 0.938), (3.0, -0.233, -0.230),
                                 (4.5, -1.307, -1.301)]


def test_command_log_garbled_level():
    text = LOG.replace("falling -0.230 mV", "falling -0.230mV")
    with pytest.raises(records.RecordError, match="line 5: unparsed level line"):
        records.parse_command_log(text, "command.log")


def test_command_log_missing_zone():
    text = LOG.replace("zone_mv = 0.0006\n", "")
    with pytest.raises(records.RecordError, match="gives no zone_mv"):
        records.parse_command_log(text, "command.log")


def test_level_terms_about_the_middle():
    # Build exact errors with slope -0.7 mV/V and curvature 0.02 mV/V2 about 3 V
    levels = [(level, 0.1 - 0.7 * (level - 3.0) + 0.02 * (level - 3.0) ** 2,
               0.1 - 0.7 * (level - 3.0) + 0.02 * (level - 3.0) ** 2)
              for level in (1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5)]
    slope, curve = records.level_terms(levels, 5.0)
    assert slope == pytest.approx(-0.7)
    assert curve == pytest.approx(0.02)


# Read the tester rows

def test_trim_step_from_rows():
    steps = {16: 15.0, 31: 1.0, 32: 0.0, 48: -14.0}
    text = table(lambda code, level, approach: steps[code] + (0.2 if level == "high" else 0.0))
    measurements = records.parse_measurements(text, "measurements.csv")
    assert records.trim_step_mv(measurements) == pytest.approx((14 / 16 + 15 / 16) / 2)


def test_rows_missing_one():
    text = table(lambda code, level, approach: 0.0)
    text = "\n".join(line for line in text.splitlines() if line != "48,high,above,0.0000")
    with pytest.raises(records.RecordError, match="code 48 high above"):
        records.parse_measurements(text, "measurements.csv")


# Read and move a card

def test_card_known_answer():
    text = ("* fitted at tt\n"
            ".model colbuf_model colbuf bit0=0.000873927 bit1=0.0017 bit2=0.0035 bit3=0.007 "
            "bit4=0.014 bit5=0.0288 centre=-9.4e-05 level_curve=-3.8e-05 level_slope=0.00059\n")
    card = records.parse_card(text, "colbuf_model.lib")
    assert card["bit0"] == 0.000873927
    assert card["centre"] == -9.4e-05
    assert card["zone"] == 0.0


def test_card_garbled_parameter():
    text = ".model colbuf_model colbuf bit0=0.1m centre=0\n"
    with pytest.raises(records.RecordError, match="unparsed parameter 'bit0=0.1m'"):
        records.parse_card(text, "colbuf_model.lib")


def test_part_onto_card():
    part = {"offset_mv": 1.5, "zone_mv": -0.002, "step_mv": 0.99,
            "slope_mv": -0.8, "curve_mv": 0.03}
    before = dict(CARD)
    mapped = records.part_card(CARD, part, 0.9)

    # The logs give Vout-Vin and the card gives input offsets
    assert mapped["centre"] == pytest.approx(-1.5e-3)
    assert mapped["level_slope"] == pytest.approx(0.8e-3)
    assert mapped["level_curve"] == pytest.approx(-0.03e-3)
    assert mapped["zone"] == pytest.approx(-2e-6)
    for bit in range(6):
        assert mapped[f"bit{bit}"] == pytest.approx(CARD[f"bit{bit}"] * 1.1)
    assert mapped["source_pair"] == CARD["source_pair"]
    assert CARD == before


def test_draws_repeat_with_the_seed():
    statistics = {name: (1.0, 0.5) for name in records.DRAWN}
    first = records.draw_parts(statistics, 5, records.SEED, 0)
    again = records.draw_parts(statistics, 5, records.SEED, 0)
    other = records.draw_parts(statistics, 5, records.SEED, 1)
    assert all((first[name] == again[name]).all() for name in records.DRAWN)
    assert not (first["offset_mv"] == other["offset_mv"]).all()


# Match the trim bench's schedules

def test_tester_schedule_matches_trim_bench():
    text, measures = records.trim.production_deck("header.spice", "cells.spice", "tt")
    drive, trims, windows = records.production_schedule(records.trim.PRODUCTION_VDD)
    assert f"vdrive drive 0 {drive.pwl()}\n" in text
    for bit, schedule in enumerate(trims):
        assert f"vtrim{bit} trim{bit} 0 {schedule.pwl()}\n" in text
    expected = [(name[1:], start, stop) for name, function, _, start, stop in measures
                if function == "avg"]
    assert windows == expected


@pytest.mark.parametrize("vdd", [4.5, 5.0, 5.5])
def test_check_schedule_matches_trim_bench(vdd):
    text, measures, levels = records.trim.check_deck("header.spice", "cells.spice", "tt", vdd, 31)
    drive, windows, found = records.check_schedule(vdd)
    assert found == levels
    assert re.search(rf"^vdrive drive 0 {re.escape(drive.pwl())}$", text, re.M)
    assert windows == [(name[1:], start, stop) for name, _, vector, start, stop in measures
                       if vector == "error" and name.startswith("e")]


def test_gray_levels_span():
    levels = records.gray_levels(5.5)
    assert len(levels) == 256
    assert levels[0] == 1.5
    assert levels[-1] == pytest.approx(5.0)
