# Trim bench rest current tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import trim  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"

SCHEMATIC = f"""* colbuf, schematic form
.subckt colbuf_output VDD VSS GP GN OUT IN
xpd GP GP VDD VDD {PFET} L=1.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
xp OUT GP VDD VDD {PFET} L=1 W=160 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
xn OUT GN VSS VSS {NFET} L=0.8 W=40 nf=1 mult=1 m=1
xnd GN GN VSS VSS {NFET} L=3 W=0.42 nf=1 mult=1 m=1
xbn GP IN OUT VSS {NFET} L=4 W=1 nf=1 mult=1 m=1
xbp GN IN OUT VDD {PFET} L=4 W=1 nf=1 mult=1 m=1
.ends

.subckt colbuf VDD VSS IBIAS IN OUT
xcmpp GP PU VDD VDD {PFET} L=1 W=2 nf=1 mult=1 m=1
xoutput VDD VSS GP GN OUT IN colbuf_output
.ends colbuf
"""

EXTRACTION = f"""* colbuf, extracted by Magic
.subckt colbuf VDD VSS IBIAS IN OUT
X0 OUT gp VDD VDD {PFET} ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X1 VDD gp OUT VDD {PFET} ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X2 gp gp VDD VDD {PFET} ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=1.5
X3 OUT gp VSS VSS {NFET} ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=4
X4 VSS gn OUT VSS {NFET} ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.8
X5 xoutput_rp xoutput_rp VDD VDD {PFET} ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X6 OUT gp xoutput_rp VDD {PFET} ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
C0 OUT VSS 1.2f
C1 gp VDD 0.8f
.ends colbuf
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def paths(fingers):
    return [".".join(device["path"]) for device in fingers]


def readings(mp, mn, levels=(1.5, 3.0, 4.5)):
    """Rest measures in A, MP's and MN's the same at every level and direction."""
    return {f"r{name}_{direction}_{trim.level_name(level)}": value
            for name, value in (("mp", mp), ("mn", mn))
            for direction in ("rise", "fall") for level in levels}


def measure_line(name, value, start, stop):
    return f"{name:<20}=  {value} from=  {start:e} to=  {stop:e}"


# Find the output devices

def test_devices_schematic(tmp_path):
    found = trim.output_devices(netlist(tmp_path, SCHEMATIC))
    assert paths(found["mp"]) == ["xoutput.xp"]
    assert paths(found["mn"]) == ["xoutput.xn"]
    assert trim.drain_current(found["mp"][0]) == f"@m.xd.xoutput.xp.m{PFET}[id]"
    assert trim.drain_current(found["mn"][0]) == f"@m.xd.xoutput.xn.m{NFET}[id]"


def test_devices_extraction_split(tmp_path):
    found = trim.output_devices(netlist(tmp_path, EXTRACTION))
    assert paths(found["mp"]) == ["x0", "x1"]
    assert paths(found["mn"]) == ["x4"]
    assert trim.drain_current(found["mp"][1]) == f"@m.xd.x1.m{PFET}[id]"


def test_devices_missing(tmp_path):
    text = EXTRACTION.replace(f"X4 VSS gn OUT VSS {NFET}", f"X4 VSS gn xoutput_sn VSS {NFET}")
    with pytest.raises(trim.BenchError, match="found no MN"):
        trim.output_devices(netlist(tmp_path, text))


def test_devices_no_top_cell(tmp_path):
    text = SCHEMATIC.replace(".subckt colbuf VDD", ".subckt colbuf_top VDD")
    with pytest.raises(trim.BenchError, match="no subcircuit colbuf"):
        trim.output_devices(netlist(tmp_path, text))


def test_devices_missing_include(tmp_path):
    with pytest.raises(trim.BenchError, match="absent.spice"):
        trim.output_devices(netlist(tmp_path, ".include absent.spice\n"))


# Read the rest current in run 2

@pytest.mark.parametrize("vdd, levels", [
    (5.0, [1.5, 3.0, 4.5]),
    (4.5, [1.5, 2.5, 4.0]),
    (5.5, [1.5, 3.0, 5.0]),
])
def test_rest_levels(vdd, levels):
    assert trim.rest_levels(vdd) == levels


def test_check_deck_rest_measures(tmp_path):
    outputs = trim.output_devices(netlist(tmp_path, EXTRACTION))
    plain, plain_measures, _ = trim.check_deck("header.spice", "cells.spice", "tt", 5.0, 32)
    text, measures, _ = trim.check_deck("header.spice", "cells.spice", "tt", 5.0, 32, outputs)
    assert text.split(".control")[0] == plain.split(".control")[0]
    assert measures[:3] == plain_measures[:3]
    rests = [entry for entry in measures if entry[0].startswith("r")]
    assert sorted(name for name, *_ in rests) == sorted(readings(1, 1))
    windows = {entry[0][1:]: entry[3:] for entry in plain_measures if entry[0].startswith("e")}
    for name, function, vector, start, stop in rests:
        assert function == "avg"
        assert vector == f"rest_{name[1:3]}"
        assert (start, stop) == windows[name[4:]]
    assert f"let rest_mp = @m.xd.x0.m{PFET}[id] + @m.xd.x1.m{PFET}[id]\n" in text
    assert f"let rest_mn = @m.xd.x4.m{NFET}[id]\n" in text
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()
    assert f"@m.xd.x1.m{PFET}[id]" in saved


# Compute the rest figure

@pytest.mark.parametrize("mp, mn", [(0.12e-6, 0.09e-6), (0.09e-6, 0.12e-6)])
def test_rest_worst_of_unequal(mp, mn):
    values = readings(mp, mn)
    values["rmn_fall_3000"] = 0.05e-6
    rest_ua, currents = trim.rest_figures(values, [1.5, 3.0, 4.5], ["mp", "mn"])
    assert rest_ua == pytest.approx(0.12)
    assert currents[("mn", "fall", 3.0)] == pytest.approx(0.05)
    assert len(currents) == 12


def test_rest_worst_at_one_level():
    values = readings(0.08e-6, 0.08e-6)
    values["rmp_rise_4500"] = 0.21e-6
    rest_ua, _ = trim.rest_figures(values, [1.5, 3.0, 4.5], ["mp", "mn"])
    assert rest_ua == pytest.approx(0.21)


def test_rest_negative_current():
    values = readings(0.08e-6, 0.08e-6)
    values["rmp_fall_1500"] = -0.25e-6
    rest_ua, currents = trim.rest_figures(values, [1.5, 3.0, 4.5], ["mp", "mn"])
    assert rest_ua == pytest.approx(0.25)
    assert currents[("mp", "fall", 1.5)] == pytest.approx(0.25)


def test_rest_missing():
    values = readings(0.08e-6, 0.08e-6)
    del values["rmn_rise_3000"]
    with pytest.raises(trim.BenchError, match="rmn_rise_3000 is missing"):
        trim.rest_figures(values, [1.5, 3.0, 4.5], ["mp", "mn"])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0])
def test_rest_unreadable(value):
    values = readings(0.08e-6, 0.08e-6)
    values["rmp_fall_4500"] = value
    with pytest.raises(trim.BenchError, match="rmp_fall_4500 reads"):
        trim.rest_figures(values, [1.5, 3.0, 4.5], ["mp", "mn"])


def test_rest_no_devices():
    with pytest.raises(trim.BenchError, match="no rest current"):
        trim.rest_figures(readings(0.08e-6, 0.08e-6), [1.5, 3.0, 4.5], [])


@pytest.mark.parametrize("value", ["failed", "nan", "8.1.2e-08"])
def test_rest_measure_garbled(value):
    measures = [("rmp_rise_1500", "avg", "rest_mp", 1.5e-5, 1.6e-5),
                ("rmn_rise_1500", "avg", "rest_mn", 1.5e-5, 1.6e-5)]
    output = "\n".join([measure_line("rmp_rise_1500", value, 1.5e-5, 1.6e-5),
                        measure_line("rmn_rise_1500", "8.1e-08", 1.5e-5, 1.6e-5)])
    with pytest.raises(trim.BenchError, match="rmp_rise_1500"):
        trim.read_measures(output, measures)


def test_rest_measure_missing():
    measures = [("rmp_rise_1500", "avg", "rest_mp", 1.5e-5, 1.6e-5),
                ("rmn_rise_1500", "avg", "rest_mn", 1.5e-5, 1.6e-5)]
    output = measure_line("rmp_rise_1500", "8.1e-08", 1.5e-5, 1.6e-5)
    with pytest.raises(trim.BenchError, match="rmn_rise_1500 is missing"):
        trim.read_measures(output, measures)
