# Quiescent current bench bias headroom tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import iq  # noqa: E402
import spicerun  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"

SCHEMATIC = f"""* colbuf, schematic form
.subckt colbuf_bias VDD VSS IBIAS NT ND
xnt NT NT VSS VSS {NFET} L=10 W=1 nf=1 mult=1 m=1
xndc ND NT ndm VSS {NFET} L=1 W=3 nf=1 mult=1 m=1
xnd0 ndm ND VSS VSS {NFET} L=12 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
xnd1 ndm ND VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
.ends

.subckt colbuf_input VDD VSS INP NB NT
xt0 tc NB VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
xt1 tc NB VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
xtc tail NT tc VSS {NFET} L=1 W=36 nf=1 mult=1 m=1
x1a d1a INP tail VSS {NFET} L=4 W=80 nf=1 mult=1 m=1
.ends

.subckt colbuf_cmpn VDD VSS NB NT GN
xkc GN NT sn VSS {NFET} L=1 W=6 nf=1 mult=1 m=1
xk0 sn NB VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
xk1 sn NB VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
xs0 GN NB VDD VDD {PFET} L=20 W=8 nf=1 mult=1 m=1
.ends

.subckt colbuf_trimdac VDD VSS NT ND
xu4[0] s4 ND VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
xc5[1] c5 NT s5 VSS {NFET} L=1 W=0.75 nf=1 mult=1 m=1
xu5[0] s5 ND VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
xu5[1] s5 ND VSS VSS {NFET} L=12 W=6 nf=1 mult=1 m=1
.ends

.subckt colbuf VDD VSS IBIAS IN OUT
xbias VDD VSS IBIAS NT ND colbuf_bias
xinput VDD VSS IN IBIAS NT colbuf_input
xcmpn VDD VSS IBIAS NT GN colbuf_cmpn
xtrimdac VDD VSS NT ND colbuf_trimdac
.ends colbuf
"""

# Magic names either end of a finger the drain
EXTRACTION = f"""* colbuf, extracted by Magic
.subckt colbuf VDD VSS IBIAS IN OUT
X2 xinput_tc nt xinput_tail VSS {NFET} ad=1.3 pd=9.29 as=1.3 ps=9.29 w=9 l=1
X7 VSS IBIAS xinput_tc VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=12
X24 xinput_tc IBIAS VSS VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=12
X10 VSS nd xtrimdac_s3 VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=12
X11 VSS nd xtrimdac_s5 VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=12
X19 VSS nd xbias_ndm VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=12
X37 xtrimdac_s5 nt xtrimdac_c5 VSS {NFET} ad=0.2 pd=2.08 as=0.2 ps=2.08 w=0.75 l=1
X40 xcmpn_sn nt gn VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X57 xbias_ndm nt nd VSS {NFET} ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
X64 xcmpn_sn IBIAS VSS VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=12
X70 VSS nd xtrimdac_s5 VSS {NFET} ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=12
C0 xinput_tc VSS 1.2f
.ends colbuf
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def show_block(level, key, name, vds, vdsat):
    """What the deck prints for one reading, as ngspice 45 lays it out."""
    return (f"reading {level} {key}\n"
            " BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
            f"     device {name[:20]}\n"
            "      model  xbuf.x7:nhv_model.22\n"
            f"        vds              {vds}\n"
            f"      vdsat              {vdsat}\n"
            "\n")


def show_output(units, values):
    """Output with a reading of every unit at every level.

    values maps (level, key) to the printed vds and vdsat."""
    return "".join(show_block(level, key, iq.instance(unit), *values[(level, key)])
                   for level in range(len(iq.LEVELS)) for key, unit in units.items())


def even_values(units, vds="0.3", vdsat="0.1"):
    return {(level, key): (vds, vdsat)
            for level in range(len(iq.LEVELS)) for key in units}


# Find the bias units

def test_units_of_the_schematic(tmp_path):
    units = iq.bias_units(netlist(tmp_path, SCHEMATIC))
    assert {key: ".".join(unit["path"]) for key, unit in units.items()} == {
        "tail": "xinput.xt0", "diode": "xbias.xnd0",
        "sink": "xcmpn.xk0", "bit5": "xtrimdac.xu5[0]"}
    assert {unit["sign"] for unit in units.values()} == {1}
    assert iq.instance(units["bit5"]) == f"m.xbuf.xtrimdac.xu5[0].m{NFET}"
    assert iq.instance(units["tail"]) == f"m.xbuf.xinput.xt0.m{NFET}"


def test_units_of_the_extraction(tmp_path):
    units = iq.bias_units(netlist(tmp_path, EXTRACTION))
    assert {key: (".".join(unit["path"]), unit["sign"]) for key, unit in units.items()} == {
        "tail": ("x7", -1), "diode": ("x19", -1), "sink": ("x64", 1), "bit5": ("x11", -1)}
    assert iq.instance(units["diode"]) == f"m.xbuf.x19.m{NFET}"


@pytest.mark.parametrize("text, moves, label", [
    (SCHEMATIC, (("xu5[0] s5", "xu5[0] s4"), ("xu5[1] s5", "xu5[1] s4")), "DAC bit 5 unit"),
    (EXTRACTION, (("IBIAS xinput_tc VSS", "IBIAS xinput_tail VSS"),
                  ("xinput_tc IBIAS VSS", "xinput_tail IBIAS VSS")), "tail unit"),
])
def test_a_missing_unit_stops_the_bench(tmp_path, text, moves, label):
    # Move every finger of the unit onto another net
    for old, new in moves:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(spicerun.BenchError, match=f"found no {label} in"):
        iq.bias_units(netlist(tmp_path, text))


def test_a_missing_unit_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist(tmp_path, SCHEMATIC.replace(
        "xk0 sn NB", "xk0 sk NB").replace("xk1 sn NB", "xk1 sk NB"))))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert iq.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "iq: error: found no GN sink unit" in err


# Write the deck

def test_deck_keeps_the_template_and_cuts_the_earlier_levels(tmp_path):
    units = iq.bias_units(netlist(tmp_path, SCHEMATIC))
    text = iq.deck("header.spice", "cells.spice", units)
    lines = text.splitlines()
    assert ".include header.spice" in lines and ".include cells.spice" in lines
    template = [line for line in iq.TEMPLATE.read_text().splitlines()
                if line not in ("* INCLUDES", "* BIAS READINGS")]
    assert [line for line in lines if line in template] == template
    main = lines.index("tran 20n 60u 0 20n")
    first = lines.index("tran 20n 20u 0 20n")
    second = lines.index("tran 20n 40u 0 20n")
    assert lines.index("  print iq_ua") < lines.index("echo reading 2 tail") < first < second
    assert main < first
    assert lines[lines.index("echo reading 0 bit5") + 1] == (
        f"show m.xbuf.xtrimdac.xu5[0].m{NFET} : vds vdsat")
    assert text.count("show ") == 3 * 4


# Read ngspice output

def test_readings_of_the_extraction_turn_reversed_fingers(tmp_path):
    units = iq.bias_units(netlist(tmp_path, EXTRACTION))
    values = even_values(units)
    values[(0, "tail")] = ("-0.289999", "0.129736")
    values[(0, "sink")] = ("0.291215", "0.129736")
    readings = iq.read_readings(show_output(units, values), units)
    assert readings[(0, "tail", "vds")] == pytest.approx(0.289999)
    assert readings[(0, "tail", "vdsat")] == pytest.approx(0.129736)
    assert readings[(0, "sink", "vds")] == pytest.approx(0.291215)
    assert readings[(2, "bit5", "vds")] == pytest.approx(-0.3)


@pytest.mark.parametrize("printed", ["nan", "******", "-", "0", "0.000000e+00"])
def test_a_garbled_value_stops_the_bench(tmp_path, printed):
    units = iq.bias_units(netlist(tmp_path, SCHEMATIC))
    values = even_values(units)
    values[(1, "diode")] = ("0.286355", printed)
    with pytest.raises(spicerun.BenchError,
                       match=r"vdsat of the ND diode unit at mid range reads"):
        iq.read_readings(show_output(units, values), units)


def test_a_missing_value_stops_the_bench(tmp_path):
    units = iq.bias_units(netlist(tmp_path, SCHEMATIC))
    output = show_output(units, even_values(units))
    block = show_block(2, "bit5", iq.instance(units["bit5"]), "0.3", "0.1")
    output = output.replace(block, block.replace("      vdsat              0.1\n", ""))
    with pytest.raises(spicerun.BenchError, match=r"no vdsat of the DAC bit 5 unit at VDD-0.5 V"):
        iq.read_readings(output, units)


def test_a_missing_reading_stops_the_bench(tmp_path):
    units = iq.bias_units(netlist(tmp_path, SCHEMATIC))
    output = show_output(units, even_values(units))
    block = show_block(0, "tail", iq.instance(units["tail"]), "0.3", "0.1")
    with pytest.raises(spicerun.BenchError,
                       match=r"no vds of the tail unit at 1.5 V; no vdsat of the tail unit at 1.5 V"):
        iq.read_readings(output.replace(block, ""), units)


def test_another_device_in_a_reading_stops_the_bench(tmp_path):
    units = iq.bias_units(netlist(tmp_path, SCHEMATIC))
    output = show_output(units, even_values(units))
    output = output.replace("device m.xbuf.xcmpn.xk0.m", "device m.xbuf.xcmpn.xk1.m", 1)
    with pytest.raises(spicerun.BenchError, match="the sink reading shows device"):
        iq.read_readings(output, units)


def test_a_garbled_value_prints_no_figure(tmp_path, monkeypatch, capsys):
    cells = netlist(tmp_path, EXTRACTION)
    units = iq.bias_units(cells)
    values = even_values(units)
    values[(2, "tail")] = ("-0.295582", "nan")
    output = show_output(units, values) + "iq_ua = 1.3110620000e+01\n"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(iq, "start", lambda folder, name, text: None)
    monkeypatch.setattr(iq, "finish", lambda folder, name, process: output)
    assert iq.main() == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "vdsat of the tail unit at VDD-0.5 V reads nan" in err


def test_current_reads_the_deck_figure():
    assert iq.read_current("input at 1.5 V: 13.1131 uA\niq_ua = 1.3113140000e+01\n") == (
        pytest.approx(13.11314))
    with pytest.raises(spicerun.BenchError, match="ngspice printed no iq_ua"):
        iq.read_current("Error: a supply current average is missing\n")
    with pytest.raises(spicerun.BenchError, match="iq_ua reads inf"):
        iq.read_current("iq_ua = inf\n")


# Judge the headroom

@pytest.mark.parametrize("tight, loose", [("tail", "bit5"), ("bit5", "tail")])
def test_margin_is_the_worst_reading(tmp_path, tight, loose):
    units = iq.bias_units(netlist(tmp_path, SCHEMATIC))
    values = even_values(units, "0.30", "0.10")
    values[(2, tight)] = ("0.29", "0.13")
    values[(0, loose)] = ("0.30", "0.03")
    readings = iq.read_readings(show_output(units, values), units)
    found = iq.margins(readings, units)
    assert found[(0, loose)] == pytest.approx(270)
    assert found[(1, "diode")] == pytest.approx(200)
    margin_mv, where = iq.worst_margin(found)
    assert margin_mv == pytest.approx(160)
    assert where == (2, tight)


@pytest.mark.parametrize("first, second", [(0.161, 0.159), (0.159, 0.161)])
def test_margin_of_two_levels_in_either_order(first, second):
    found = {(0, "tail"): first * 1e3, (1, "tail"): second * 1e3}
    margin_mv, where = iq.worst_margin(found)
    assert margin_mv == pytest.approx(159)
    assert where == ((0, "tail") if first < second else (1, "tail"))


def test_report_lines():
    assert iq.report_line("tail unit", 0, 0.312, 0.105) == (
        "tail unit at 1.5 V: VDS 0.312 V, VDSAT 0.105 V, margin 207 mV, met")
    assert iq.report_line("DAC bit 5 unit", 2, 0.140, 0.105) == (
        "DAC bit 5 unit at VDD-0.5 V: VDS 0.140 V, VDSAT 0.105 V, "
        "margin 35 mV, missed (at least 50 mV)")
