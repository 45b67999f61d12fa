# Hold bench measurement tests

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import hold  # noqa: E402
from spicerun import BenchError  # noqa: E402

US = 1e-6


def trace(end_us=30, step_ns=5):
    return numpy.arange(0, end_us * US, step_ns * 1e-9)


# Sequence of steps

def test_sequence_times_and_levels():
    steps, points = hold.sequence()
    assert [step["kind"] for step in steps] == ["full"] * 2 + ["approach"] * 6
    assert steps[0]["time"] == pytest.approx(hold.LEAD)
    assert steps[1]["time"] == pytest.approx(hold.LEAD + hold.SEGMENT)

    # Each approach waits at its level before for 6 us
    third = steps[2]["time"]
    assert third == pytest.approx(hold.LEAD + 2 * hold.SEGMENT + hold.BEFORE)
    assert steps[-1]["end"] == pytest.approx(hold.LEAD + 8 * hold.SEGMENT + 6 * hold.BEFORE)

    # The input reaches each hold level one edge after its step
    levels = {round(time, 12): level for time, level in points}
    for step, (_, _, _, target) in zip(steps, hold.STEPS):
        assert levels[round(step["time"] + hold.EDGE, 12)] == target
    assert levels[round(third - hold.BEFORE + hold.EDGE, 12)] == "1.3"


def test_source_line_writes_microseconds():
    line = hold.source_line([(0.0, "1.5"), (2e-6, "1.5"), (2.02e-6, "vdd-0.5")])
    assert line == "vsrc src 0 pwl(0u {1.5} 2u {1.5} 2.02u {vdd-0.5})"


@pytest.mark.parametrize("load, element", [("lumped", "cload load 0 10p"),
                                           ("line", "xcolumn load far column")])
def test_deck_fills_every_marker(tmp_path, load, element):
    text = hold.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", load)
    lines = text.splitlines()
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert element in lines
    assert lines.count("tran 5e-09 0.000278 0 5e-09") == 1
    assert sum(line.startswith("vsrc src 0 pwl(") for line in lines) == 1
    for marker in ("* INCLUDES", "* SOURCE", "* LOAD", "* EDGE DEVICES", "* TRAN"):
        assert marker not in lines


# Band entry and window

def test_last_entry_of_a_decay():
    time = trace()
    error = 20e-3 * numpy.exp(-time / (2 * US))
    # 20 mV e^(-t/2us) falls to 5 mV at 2 ln 4 us
    entry = hold.last_entry(time, error, 0, 30 * US)
    assert entry == pytest.approx(2 * math.log(4) * US, rel=1e-3)


def test_last_entry_after_a_ring_that_leaves_again():
    time = trace()
    # Enters at about 1 us, leaves below -5 mV near 4.5 us, enters for good near 5.5 us
    error = numpy.where(time < 1 * US, 10e-3, 0.0)
    error = numpy.where((time > 4.5 * US) & (time < 5.5 * US), -8e-3, error)
    entry = hold.last_entry(time, error, 0, 30 * US)
    assert 5.49 * US <= entry <= 5.51 * US


def test_last_entry_when_always_inside_and_when_outside_at_the_end():
    time = trace()
    assert hold.last_entry(time, numpy.full_like(time, 1e-3), 2 * US, 30 * US) == 2 * US
    outside = numpy.where(time > 20 * US, 6e-3, 0.0)
    assert hold.last_entry(time, outside, 0, 30 * US) is None


def test_window_opens_three_microseconds_after_the_step_on_the_line():
    time = trace()
    late = numpy.where(time < 8 * US, 10e-3, 0.0)
    assert hold.window_start(time, late, 1 * US, 30 * US, "line") == pytest.approx(4 * US)


def test_window_opens_at_the_later_of_three_microseconds_and_the_entry_on_10_pf():
    time = trace()
    late = numpy.where(time < 8 * US, 10e-3, 0.0)
    early = numpy.where(time < 2 * US, 10e-3, 0.0)
    assert 7.99 * US <= hold.window_start(time, late, 1 * US, 30 * US, "lumped") <= 8.01 * US
    assert hold.window_start(time, early, 1 * US, 30 * US, "lumped") == pytest.approx(4 * US)


def test_window_on_10_pf_needs_a_settled_output():
    time = trace()
    cycle = 8e-3 * numpy.cos(2 * math.pi * (time - time[-1]) / US)
    with pytest.raises(BenchError, match="outside the 5 mV band"):
        hold.window_start(time, cycle, 1 * US, 30 * US, "lumped")


# Ripple and pulses

def test_ripple_is_peak_to_peak_of_the_error():
    time = trace()
    error = 1e-3 + 0.6e-3 * numpy.sin(2 * math.pi * time / (4 * US))
    ripple, pulses = hold.ripple_and_pulses(time, error, numpy.zeros_like(time),
                                            3 * US, 23 * US)
    assert ripple == pytest.approx(1.2e-3, rel=1e-3)
    assert pulses == 0


def test_pulses_are_counted_once_each_and_at_the_window_start():
    time = trace()
    current = numpy.zeros_like(time)
    # Already above 100 nA when the window opens at 3 us, then two pulses of each sign
    current[(time >= 2.5 * US) & (time < 3.2 * US)] = 150e-9
    current[(time >= 6 * US) & (time < 6.1 * US)] = -300e-9
    current[(time >= 9 * US) & (time < 9.5 * US)] = 120e-9
    current[(time >= 12 * US) & (time < 12.2 * US)] = 90e-9
    _, pulses = hold.ripple_and_pulses(time, numpy.zeros_like(time), current, 3 * US, 23 * US)
    assert pulses == 3


def test_a_late_entry_that_leaves_no_full_window_stops_the_bench():
    time = trace(end_us=40)
    error = numpy.where(time < 12 * US, 10e-3, 0.0)
    step = {"name": "test step", "kind": "full", "time": 1 * US, "end": 31 * US}
    with pytest.raises(BenchError, match="too late"):
        hold.measure_load(time, error, numpy.zeros_like(time), "lumped", [step])
    readings = hold.measure_load(time, error, numpy.zeros_like(time), "line", [step])
    assert readings[0]["opens_us"] == pytest.approx(3)
    assert readings[0]["ripple_mv"] == pytest.approx(10)


# Worst of the holds

def readings_for(values):
    readings = []
    for load, ripples, pulses in values:
        for index, (ripple, count) in enumerate(zip(ripples, pulses)):
            readings.append({"load": load, "name": f"step {index}",
                             "kind": "full" if index < 2 else "approach",
                             "ripple_mv": ripple, "pulses": count})
    return readings


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_the_holds_in_both_orders(reverse):
    lumped = [0.3, 3.9, 0.2, 0.1, 2.5, 0.4, 0.2, 0.1]
    line = [0.7, 0.2, 1.6, 0.1, 0.3, 0.2, 0.9, 0.1]
    lumped_pulses = [0, 1, 0, 0, 0, 0, 0, 0]
    line_pulses = [0, 0, 0, 0, 0, 0, 0, 2]
    if reverse:
        lumped, line = lumped[::-1], line[::-1]
        lumped_pulses, line_pulses = lumped_pulses[::-1], line_pulses[::-1]
    readings = readings_for([("lumped", lumped, lumped_pulses), ("line", line, line_pulses)])
    figures = hold.worst(readings)
    assert figures == {"ripple_lumped_mv": 3.9, "pulses_lumped": 1,
                       "ripple_line_mv": 1.6, "pulses_line": 2}


def test_worst_of_each_kind():
    readings = readings_for([("lumped", [0.3, 3.9, 0.2, 0.1, 2.5, 0.4, 0.2, 0.1], [0] * 8)])
    assert hold.worst_of_kind(readings, "lumped", "full") == 3.9
    assert hold.worst_of_kind(readings, "lumped", "approach") == 2.5


def test_worst_refuses_nan_and_a_missing_hold():
    good = [0.1] * 8
    with pytest.raises(BenchError, match="not a number"):
        hold.worst(readings_for([("lumped", [0.1] * 7 + [float("nan")], [0] * 8),
                                 ("line", good, [0] * 8)]))
    with pytest.raises(BenchError, match="7 holds"):
        hold.worst(readings_for([("lumped", [0.1] * 7, [0] * 7), ("line", good, [0] * 8)]))


# Waveform files

def test_read_waveform(tmp_path):
    path = tmp_path / "waveform.txt"
    path.write_text(" time v(in) v(out) i(vprobe)\n"
                    " 0 1.5 1.501 1e-9\n 1e-9 1.5 1.4995 -2e-7\n")
    time, error, current = hold.read_waveform(path)
    assert list(time) == [0, 1e-9]
    assert error == pytest.approx([1e-3, -0.5e-3])
    assert list(current) == [1e-9, -2e-7]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(in) v(out)\n0 1 1\n1 1 1\n", "columns"),
    ("time v(in) v(out) i(vprobe)\n0 1 1 0\n1e-9 1 x 0\n", "not a number"),
    ("time v(in) v(out) i(vprobe)\n0 1 1 0\n1e-9 1 nan 0\n", "not finite"),
    ("time v(in) v(out) i(vprobe)\n0 1 1 0\n", "no table"),
    ("time v(in) v(out) i(vprobe)\n0 1 1 0\n0 1 1 0\n", "does not rise"),
])
def test_read_waveform_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "waveform.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        hold.read_waveform(path)


def test_read_waveform_of_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        hold.read_waveform(tmp_path / "waveform.txt")
