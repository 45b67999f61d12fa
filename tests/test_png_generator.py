# Generator names in committed pictures

import importlib.util
import os
import pathlib
import shutil
import struct
import subprocess
import sys
import zlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import records  # noqa: E402

# Load the KLayout script by its path, under a name no installed module takes
spec = importlib.util.spec_from_file_location("layout_png", ROOT / "layout" / "png.py")
layout_png = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_png)

LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

GDS_SCRIPT = """import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("colbuf")
top.shapes(layout.layer(68, 20)).insert(pya.Box(0, 0, 20000, 10000))
layout.write(gds)
"""


def chunks(path):
    """Kind and body of every chunk of a PNG file, with each CRC checked."""
    data = pathlib.Path(path).read_bytes()
    assert data[:8] == layout_png.SIGNATURE
    found = []
    position = 8
    while position < len(data):
        length, = struct.unpack(">I", data[position:position + 4])
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        crc, = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        assert crc == zlib.crc32(kind + body), f"bad CRC on {kind!r}"
        found.append((kind.decode("ascii"), body))
        position += 12 + length
    assert found[0][0] == "IHDR" and found[-1][0] == "IEND"
    return found


def texts(path):
    return dict(body.decode("latin-1").split("\0", 1)
                for kind, body in chunks(path) if kind == "tEXt")


def small_figure(pyplot):
    figure, axes = pyplot.subplots(figsize=(2, 1), dpi=50)
    axes.plot([0, 1], [0, 1])
    return figure


# Add the text chunk

def test_added_text_chunk(tmp_path):
    pyplot = records.pyplot()
    figure = small_figure(pyplot)
    path = tmp_path / "plain.png"
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    before = chunks(path)

    layout_png.add_text(path, "Software", layout_png.GENERATOR)
    after = chunks(path)
    assert after[0] == before[0]
    assert after[1] == ("tEXt", b"Software\0layout/png.py, generated; do not edit")
    assert after[2:] == before[1:]
    assert pyplot.imread(path).shape[:2] == (50, 100)


def test_added_text_chunk_needs_a_png(tmp_path):
    path = tmp_path / "layout.png"
    path.write_bytes(b"GIF89a" + bytes(40))
    with pytest.raises(RuntimeError, match="not a PNG"):
        layout_png.add_text(path, "Software", layout_png.GENERATOR)


# Name the script in each plot

def test_datasheet_plot_names_its_script(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "PLOTS", tmp_path)
    pyplot = datasheet.start_figure()
    datasheet.save_figure(pyplot, small_figure(pyplot), "step.png")
    assert texts(tmp_path / "step.png") == {
        "Software": "scripts/datasheet.py, generated; do not edit"}


def test_records_plot_names_its_script(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    pyplot = records.pyplot()
    figure = small_figure(pyplot)
    records.save_plot(figure, tmp_path / "plots" / "yield.png")
    pyplot.close(figure)
    assert texts(tmp_path / "plots" / "yield.png") == {
        "Software": "scripts/records.py, generated; do not edit"}


@pytest.mark.skipif(shutil.which("klayout") is None or not LAYER_PROPERTIES.exists(),
                    reason="needs KLayout and the SKY130 layer properties")
def test_layout_picture_names_its_script(tmp_path):
    gds = tmp_path / "colbuf.gds"
    png = tmp_path / "layout.png"
    script = tmp_path / "gds.py"
    script.write_text(GDS_SCRIPT)
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"gds={gds}"],
                   check=True, timeout=120)
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "png.py"), "-rd", f"gds={gds}",
                    "-rd", f"png={png}", "-rd", "width=200"], check=True, timeout=120)
    assert texts(png)["Software"] == "layout/png.py, generated; do not edit"
    assert texts(png)["Cell1"] == "colbuf"
