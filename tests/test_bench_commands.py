# Narrowed hold and trim DAC command tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import hold  # noqa: E402
import hold_narrow  # noqa: E402
import spicerun  # noqa: E402
import trimdac  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"

SCHEMATIC = f"""* two levels
.subckt colbuf_input VSS INP INN
x1a d1a INP tail VSS {NFET} L=4 W=80 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
x1b d1b INP tail VSS {NFET} L=4 W=80
+ nf=1
x2a d2a INN tail VSS {NFET} L=4 W=80 nf=1
x2b d2b INN tail VSS {NFET} L=4 W=80 nf=1
.ends
.subckt colbuf VDD VSS IBIAS IN OUT
xinput VSS IN OUT colbuf_input
xbn GP IN OUT VSS {NFET} L=4 W=1 nf=1
.ends colbuf
"""

EXTRACTED = f"""* flat
.subckt colbuf VDD VSS IBIAS IN OUT
X9 xinput_tail IN xinput_d1a VSS {NFET} w=40 l=4
X92 xinput_tail IN xinput_d1b VSS {NFET} w=40 l=4
X186 xinput_tail IN xinput_d1a VSS {NFET} w=40 l=4
X198 xinput_tail IN xinput_d1b VSS {NFET} w=40 l=4
X7 xinput_tail OUT xinput_d2a VSS {NFET} w=40 l=4
X163 OUT IN gp VSS {NFET} w=1 l=4
C1 IN OUT 9.6e-15
.ends
"""


def names(devices):
    return [".".join(device["path"]) for device in devices]


def test_edge_devices_of_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    upper, lower = hold_narrow.edge_devices(netlist)
    assert names(upper) == ["xinput.x1a"]
    assert names(lower) == ["xinput.x1b"]


def test_edge_devices_of_the_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    upper, lower = hold_narrow.edge_devices(netlist)
    assert names(upper) == ["x9", "x186"]
    assert names(lower) == ["x92", "x198"]


def test_alter_lines_move_the_quarters_apart(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    upper, lower = hold_narrow.edge_devices(netlist)
    text = hold_narrow.alter_lines(upper, lower, ("xprobe",), "0.0036")
    lines = text.splitlines()
    assert lines[0] == "let shift = 0.0036"
    upper_index = lines.index(f"alter @m.xprobe.x9.m{NFET}[delvto] = $&moved")
    lower_index = lines.index(f"alter @m.xprobe.x92.m{NFET}[delvto] = $&moved")
    assert lines[upper_index - 1] == f"let moved = @m.xprobe.x9.m{NFET}[delvto] - shift"
    assert lines[lower_index - 1] == f"let moved = @m.xprobe.x92.m{NFET}[delvto] + shift"
    assert text.count("alter ") == 4


def test_a_missing_pair_quarter_stops_the_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("xinput_d1b", "xinput_d2b"))
    with pytest.raises(spicerun.BenchError, match="no lower pair quarter"):
        hold_narrow.edge_devices(netlist)


def test_unequal_finger_counts_stop_the_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("X198 xinput_tail IN xinput_d1b", "X198 xinput_tail IN xinput_d1a"))
    with pytest.raises(spicerun.BenchError, match="3 and 1 fingers"):
        hold_narrow.edge_devices(netlist)


def ideal_edges(step_mv=0.9, centre_mv=-0.7, zone_mv=0.35):
    return {code: (centre_mv + (code - 32) * step_mv - zone_mv / 2,
                   centre_mv + (code - 32) * step_mv + zone_mv / 2)
            for code in range(64)}


def test_trimdac_figures_of_an_even_transfer():
    figures = trimdac.figures(ideal_edges())
    assert figures["step_min_mv"] == pytest.approx(0.9)
    assert figures["step_max_mv"] == pytest.approx(0.9)
    assert figures["range_mv"] == pytest.approx(31 * 0.9)
    assert figures["zone_mv"] == pytest.approx(0.35)
    assert figures["centre_mv"] == pytest.approx(-0.7)


def test_trimdac_reads_a_weak_bit_five():
    edges = ideal_edges()
    for code in range(32, 64):
        sink, source = edges[code]
        edges[code] = (sink - 0.5, source - 0.5)
    figures = trimdac.figures(edges)
    assert figures["step_min_mv"] == pytest.approx(0.4)


def edges_of_steps(steps_mv, zone_mv=0.35):
    centres = [0.0]
    for step in steps_mv:
        centres.append(centres[-1] + step)
    return {code: (centre - centres[32] - zone_mv / 2, centre - centres[32] + zone_mv / 2)
            for code, centre in enumerate(centres)}


@pytest.mark.parametrize("wide_code, narrow_code", [(40, 20), (20, 40)])
def test_trimdac_step_max_of_unequal_steps(wide_code, narrow_code):
    steps = [0.9] * 63
    steps[wide_code] = 1.4
    steps[narrow_code] = 0.5
    figures = trimdac.figures(edges_of_steps(steps))
    assert figures["step_max_mv"] == pytest.approx(1.4)
    assert figures["step_min_mv"] == pytest.approx(0.5)
    assert figures["zone_mv"] == pytest.approx(0.35)


def test_trimdac_segments_cover_every_code_once():
    codes = [first + direction * order
             for first, direction, count in trimdac.SEGMENTS
             for order in range(count)]
    assert sorted(codes) == list(range(64))


def test_trimdac_edge_lines():
    output = "code 32: edges -0.835126 mV and -0.527013 mV\ncode 33: edges 0.04 mV and 0.35 mV\n"
    assert trimdac.read_edges(output, [32, 33]) == {
        32: (-0.835126, -0.527013), 33: (0.04, 0.35)}
    with pytest.raises(spicerun.BenchError, match="no edges for codes 34"):
        trimdac.read_edges(output, [32, 33, 34])


def test_narrowed_hold_deck_alters_the_loaded_buffer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    upper, lower = hold_narrow.edge_devices(netlist)
    lines = hold_narrow.alter_lines(upper, lower, (hold.BUFFER,), "0.0041")
    text = hold.deck_text(tmp_path / "header.spice", netlist, "lumped", lines)
    assert f"alter @m.xbuffer.x9.m{NFET}[delvto] = $&moved" in text
    assert "xbuffer vdd 0 bias in out 0 0 0 0 0 vdd colbuf" in text
    assert text.index("alter @m.xbuffer") < text.index("\ntran ")
