# ==============================================================================
# test_layout.py: GDS views drawn from the cell descriptions
# ==============================================================================
import copy
from pathlib import Path

import pytest

from isearchsizer import cells, rom
from isearchsizer.layout import build, draw

ROOT = Path(__file__).resolve().parent.parent
WORD = rom.read_rom(ROOT / "tests" / "cases" / "word8.rom").words[0]
METAL_NUMBERS = {draw.LAYERS[name][0]: name for name in draw.METALS}


@pytest.fixture(scope="module")
def sizing():
    return cells.read_sizing(8)


@pytest.fixture(scope="module")
def gds(sizing, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    library = cells.library(WORD, sizing)
    return {path.stem: path for path in build.write(library, folder)}, library


def read(path):
    layout = draw.db().Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def top_labels(layout, top):
    """{label: metal} of labels in the top cell that sit on a pin shape of their metal."""
    found = {}
    for number, metal in METAL_NUMBERS.items():
        labels = layout.find_layer(number, draw.LABEL_DATATYPE)
        pins = layout.find_layer(number, draw.PIN_DATATYPE)
        if labels is None or pins is None:
            continue
        boxes = [shape.bbox() for shape in top.shapes(pins).each()]
        for shape in top.shapes(labels).each():
            if any(box.contains(shape.text.trans.disp) for box in boxes):
                found[shape.text.string] = metal
    return found


def gate_area(layout, top, in_well):
    klayout = draw.db()
    region = {}
    for name in ("GatPoly", "Activ", "NWell"):
        index = layout.find_layer(*draw.LAYERS[name])
        region[name] = klayout.Region(top.begin_shapes_rec(index)) if index is not None else klayout.Region()
    gates = region["GatPoly"] & region["Activ"]
    gates = gates & region["NWell"] if in_well else gates - region["NWell"]
    return gates.area() / 1e6


# ------------------------------------------------------------------------------
# Ports and labels
# ------------------------------------------------------------------------------
def test_every_cell_drawn(gds):
    paths, library = gds
    assert set(paths) == {cell.name for cell in library}
    for name, path in paths.items():
        layout, top = read(path)
        assert top.name == name


def test_every_port_labelled_in_top_cell(gds):
    paths, library = gds
    for cell in library:
        layout, top = read(paths[cell.name])
        labels = top_labels(layout, top)
        assert set(cell.ports) <= set(labels), f"{cell.name} lacks {set(cell.ports) - set(labels)}"


def test_sum_labelled_on_top_metal_of_word(gds):
    paths, _ = gds
    layout, top = read(paths["carom_word8"])
    assert top_labels(layout, top)["SUM"] == "TopMetal1"


def test_bit_lines_on_metal2(gds):
    paths, _ = gds
    layout, top = read(paths["carom_word8"])
    labels = top_labels(layout, top)
    assert all(labels[f"{line}{bit}"] == "Metal2" for line in ("BL", "BLB") for bit in range(8))


# ------------------------------------------------------------------------------
# One description for both views
# ------------------------------------------------------------------------------
def expected_gate_area(cell, model):
    return sum(device.params["w"] * device.params["l"] for device in cell.devices if device.model == model)


@pytest.mark.parametrize("scale", [1.0, 0.25], ids=["as_sized", "pmos_quartered"])
def test_detector_gates_follow_description(sizing, tmp_path, scale):
    changed = copy.deepcopy(sizing)
    changed["inverter"]["wp_um"] *= scale
    detector = cells.detector(changed)
    path = build.write([detector], tmp_path)[0]
    layout, top = read(path)
    assert gate_area(layout, top, True) == pytest.approx(expected_gate_area(detector, "sg13_lv_pmos"), rel=1e-3)
    assert gate_area(layout, top, False) == pytest.approx(expected_gate_area(detector, "sg13_lv_nmos"), rel=1e-3)


def test_reference_cap_follows_description(sizing, tmp_path):
    detector = cells.detector(sizing)
    layout, top = read(build.write([detector], tmp_path)[0])
    index = layout.find_layer(*draw.LAYERS["MIM"])
    area = draw.db().Region(top.begin_shapes_rec(index)).area() / 1e6
    reference = detector.device("CR").params
    assert area == pytest.approx(reference["w"] * reference["l"], rel=1e-6)
