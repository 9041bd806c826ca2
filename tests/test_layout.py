# ==============================================================================
# test_layout.py: GDS views drawn from the cell descriptions
# ==============================================================================
import copy
from pathlib import Path

import pytest

from isearchsizer import cells, kit, rom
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
    changed["inverter"]["wp_um"] = kit.snap(changed["inverter"]["wp_um"] * scale)
    changed["inverter"]["fingers_p"] = cells.finger_count(changed["inverter"]["wp_um"])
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


# ------------------------------------------------------------------------------
# Sizings across the sizer's range
# ------------------------------------------------------------------------------
# bits, unit side, C_R w, wn, wp/wn, l, fingers_n, fingers_p
SWEEP = {
    "smallest":       (8,  1.145, 1.145, 1.0,   1, 0.13, 1, 1),
    "largest_side":   (8,  5.8,   40.0,  16.0,  2, 0.13, 8, 16),
    "long_channel":   (8,  3.6,   20.75, 4.0,   6, 0.5,  2, 12),
    "narrow_fingers": (8,  1.145, 2.0,   1.085, 1, 0.13, 7, 7),
    "banded_word4":   (4,  2.4,   1.145, 1.0,   3, 0.2,  1, 2),
    "word16":         (16, 3.6,   60.0,  8.0,   2, 0.13, 4, 8),
}
ROM_LINES = {4: "1x01", 8: WORD, 16: "10x1001x01x1x100"}


def swept_sizing(bits, side, reference_w, wn, ratio, l, fingers_n, fingers_p):
    sizing = copy.deepcopy(cells.read_sizing(8))
    sizing["bits"] = bits
    sizing["unit_cap"]["side_um"] = side
    sizing["reference_cap"].update(w_um=reference_w, l_um=side)
    sizing["inverter"].update(wn_um=wn, wp_um=round(wn * ratio, 3), l_um=l, fingers_n=fingers_n, fingers_p=fingers_p)
    return sizing


@pytest.fixture(scope="module", params=list(SWEEP))
def swept(request, tmp_path_factory):
    bits, *size = SWEEP[request.param]
    library = cells.library(ROM_LINES[bits], swept_sizing(bits, *size))
    paths = {path.stem: path for path in build.write(library, tmp_path_factory.mktemp(request.param))}
    return paths, {cell.name: cell for cell in library}


def described(cell, known, pick):
    """Sum of pick(device) over a cell and everything it instantiates."""
    total = sum(pick(device) for device in cell.devices)
    return total + sum(described(known[one.cell], known, pick) for one in cell.instances)


def mim_area(layout, top):
    index = layout.find_layer(*draw.LAYERS["MIM"])
    if index is None:
        return 0.0
    return draw.db().Region(top.begin_shapes_rec(index)).area() / 1e6


def test_swept_ports_labelled_in_top_cell(swept):
    paths, known = swept
    for name, cell in known.items():
        layout, top = read(paths[name])
        assert set(cell.ports) <= set(top_labels(layout, top)), name


def test_swept_gates_follow_description(swept):
    paths, known = swept
    for name, cell in known.items():
        layout, top = read(paths[name])
        for model, in_well in (("sg13_lv_pmos", True), ("sg13_lv_nmos", False)):
            area = described(cell, known, lambda one: one.params["w"] * one.params["l"] if one.model == model else 0.0)
            assert gate_area(layout, top, in_well) == pytest.approx(area, rel=1e-3), f"{name} {model}"


def test_swept_mim_follows_description(swept):
    paths, known = swept
    for name, cell in known.items():
        layout, top = read(paths[name])
        area = described(cell, known, lambda one: one.params["w"] * one.params["l"] if one.model == "cap_cmim" else 0.0)
        assert mim_area(layout, top) == pytest.approx(area, rel=1e-6), name


def pin_boxes(layout, top):
    """{net: pin box in um} of the labelled pins in a cell's top."""
    found = {}
    for number in METAL_NUMBERS:
        labels = layout.find_layer(number, draw.LABEL_DATATYPE)
        pins = layout.find_layer(number, draw.PIN_DATATYPE)
        if labels is None or pins is None:
            continue
        boxes = [shape.dbbox() for shape in top.shapes(pins).each()]
        for shape in top.shapes(labels).each():
            found.update({shape.dtext.string: box for box in boxes if box.contains(shape.dtext.trans.disp)})
    return found


def test_swept_latch_rails_meet_detector(swept):
    paths, known = swept
    detector = next(name for name in known if name.startswith("carom_det"))
    latch = next(name for name in known if name.startswith("carom_latch"))
    rails = {}
    for name in (detector, latch):
        pins = pin_boxes(*read(paths[name]))
        rails[name] = [(pins[net].bottom, pins[net].top) for net in ("VDD", "MID", "RST")]
    assert rails[detector] == rails[latch]


def test_sizes_given_as_whole_numbers_stay_in_um():
    assert draw.param_text("w", 16) == "16u"
    assert draw.param_text("l", 0.13) == "0.13u"
    assert draw.param_text("ng", 8) == "8"


# ------------------------------------------------------------------------------
# Autozeroed cells
# ------------------------------------------------------------------------------
CASES = ROOT / "tests" / "cases"

# unit side, C_Z w and l, wn, wp/wn, l, fingers_n, fingers_p, gate wn, gate wp, gate l, hold w
AZ_SWEEP = {
    "provisional": None,
    "smallest":    (1.145, 1.145, 1.145, 1.0,   1, 0.13, 1, 1,  0.15, 0.15, 0.13, 0.15),
    "largest":     (5.8,   4.1,   4.1,   16.0,  2, 0.13, 8, 16, 2.0,  2.0,  0.13, 2.0),
    "long_cz":     (1.87,  6.0,   1.2,   1.0, 2.5, 0.18, 1, 2,  0.5,  0.5,  0.5,  0.3),
}


def az_swept_sizing(side, zero_w, zero_l, wn, ratio, l, fingers_n, fingers_p, gate_wn, gate_wp, gate_l, hold_w):
    sizing = copy.deepcopy(cells.read_sizing(8, CASES, "autozero"))
    sizing["unit_cap"]["side_um"] = side
    sizing["zero_cap"].update(w_um=zero_w, l_um=zero_l)
    sizing["inverter"].update(wn_um=wn, wp_um=round(wn * ratio, 3), l_um=l, fingers_n=fingers_n, fingers_p=fingers_p)
    sizing["gate"].update(wn_um=gate_wn, wp_um=gate_wp, l_um=gate_l)
    sizing["hold"]["w_um"] = hold_w
    return sizing


@pytest.fixture(scope="module", params=list(AZ_SWEEP))
def az_swept(request, tmp_path_factory):
    size = AZ_SWEEP[request.param]
    sizing = az_swept_sizing(*size) if size else cells.read_sizing(8, CASES, "autozero")
    library = cells.az_library(WORD, sizing)
    paths = {path.stem: path for path in build.write(library, tmp_path_factory.mktemp(f"az_{request.param}"))}
    return paths, {cell.name: cell for cell in library}


def test_az_every_cell_drawn_and_labelled(az_swept):
    paths, known = az_swept
    assert set(paths) == set(known)
    for name, cell in known.items():
        layout, top = read(paths[name])
        assert top.name == name
        assert set(cell.ports) <= set(top_labels(layout, top)), name


def test_az_word_labels(az_swept):
    paths, _ = az_swept
    labels = top_labels(*read(paths["carom_azword8"]))
    assert labels["SUM"] == "TopMetal1"
    assert all(labels[f"{line}{bit}"] == "Metal2" for line in ("BL", "BLB") for bit in range(8))
    assert "XL" not in labels


def test_az_gates_and_mim_follow_description(az_swept):
    paths, known = az_swept
    for name, cell in known.items():
        layout, top = read(paths[name])
        for model, in_well in (("sg13_lv_pmos", True), ("sg13_lv_nmos", False)):
            area = described(cell, known, lambda one: one.params["w"] * one.params["l"] if one.model == model else 0.0)
            assert gate_area(layout, top, in_well) == pytest.approx(area, rel=1e-3), f"{name} {model}"
        area = described(cell, known, lambda one: one.params["w"] * one.params["l"] if one.model == "cap_cmim" else 0.0)
        assert mim_area(layout, top) == pytest.approx(area, rel=1e-6), name


def test_az_latch_rails_meet_detector(az_swept):
    paths, _ = az_swept
    rails = {}
    for name in ("carom_azdet8", "carom_azlatch"):
        pins = pin_boxes(*read(paths[name]))
        rails[name] = [(pins[net].bottom, pins[net].top) for net in ("VDD", "MID", "RST")]
    assert rails["carom_azdet8"] == rails["carom_azlatch"]


def test_az_drawing_refuses_small_zero_cap(tmp_path):
    sizing = copy.deepcopy(cells.read_sizing(8, CASES, "autozero"))
    sizing["zero_cap"]["w_um"] = 1.0
    with pytest.raises(ValueError, match="least cap_cmim"):
        build.write(cells.az_library(WORD, sizing), tmp_path)
    assert not list(tmp_path.iterdir())
