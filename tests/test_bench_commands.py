# Narrowed hold and trim DAC command tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import hold_narrow  # noqa: E402
import spicerun  # noqa: E402
import trimdac  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"

SCHEMATIC = f"""* two levels
.subckt colbuf_cmpp VDD PU GP
xs0 GP PU VDD VDD {PFET} L=20 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
xs1 GP PU VDD VDD {PFET} L=20 W=8 nf=1
xs2 KA PU VDD VDD {PFET} L=20 W=8 nf=1
.ends
.subckt colbuf_cmpn VSS NB GN
xk0 sn NB VSS VSS {NFET} L=12 W=6 nf=1
xk1 sn NB VSS VSS {NFET} L=12 W=6
+ nf=1
xc sn NT GN VSS {NFET} L=1 W=6 nf=1
.ends
.subckt colbuf VDD VSS IBIAS IN OUT
xcmpp VDD PU GP colbuf_cmpp
xcmpn VSS IBIAS GN colbuf_cmpn
.ends colbuf
"""

EXTRACTED = f"""* flat
.subckt colbuf VDD VSS IBIAS IN OUT
X46 gp pu VDD VDD {PFET} ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X47 VSS IBIAS xcmpn_sn VSS {NFET} w=6 l=12
X104 VDD pu gp VDD {PFET} w=8 l=20
X179 VSS IBIAS xcmpn_sn VSS {NFET} w=6 l=12
X5 xcmpn_sn nt gn VSS {NFET} w=6 l=1
C1 gp pu 2.8e-15
.ends
"""


def names(devices):
    return [".".join(device["path"]) for device in devices]


def test_edge_devices_of_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    sources, sinks = hold_narrow.edge_devices(netlist)
    assert names(sources) == ["xcmpp.xs0", "xcmpp.xs1"]
    assert names(sinks) == ["xcmpn.xk0", "xcmpn.xk1"]


def test_edge_devices_of_the_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    sources, sinks = hold_narrow.edge_devices(netlist)
    assert names(sources) == ["x46", "x104"]
    assert names(sinks) == ["x47", "x179"]


def test_alter_lines_name_the_kit_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    sources, sinks = hold_narrow.edge_devices(netlist)
    text = hold_narrow.alter_lines(sources, sinks, ("xprobe",))
    assert f"alter @m.xprobe.x46.m{PFET}[delvto] = $&shift" in text
    assert f"alter @m.xprobe.x179.m{NFET}[delvto] = $&shift" in text
    assert text.count("let shift_source = shift") == 1
    assert text.count("let shift_sink = shift") == 1


def test_a_missing_edge_device_stops_the_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.replace("X104 VDD pu gp", "X104 VDD pu ka"))
    with pytest.raises(spicerun.BenchError, match="found 1 PMOS source"):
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
