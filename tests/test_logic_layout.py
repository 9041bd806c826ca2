# ==============================================================================
# test_logic_layout.py: pins, heights and devices of the logic cells
# ==============================================================================
import itertools

import pytest

from isearchsizer import cells, kit
from isearchsizer.layout import build, draw

SIDE_METAL = {"across": "Metal3", "top": "Metal4", "bottom": "Metal4"}
RAIL_SIDE  = {"VDD": "top", "VSS": "bottom"}
PCELLS     = {pcell: model for model, pcell in kit.PCELLS.items()}
MIXED      = dict(zip(cells.PHASES, itertools.cycle((16, 1, 6, 3, 12, 2, 8, 4))))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    library = [cells.bldrv(1, 1), cells.bldrv(16, 3), cells.xldrv(1), cells.ctrl(MIXED)]
    folder = tmp_path_factory.mktemp("logic")
    paths = {path.stem: path for path in build.write(library, folder)}
    found = {}
    for cell in library:
        layout = draw.db().Layout()
        layout.read(str(paths[cell.name]))
        found[cell.name] = (cell, layout, layout.top_cell())
    return found


def pins(layout, top):
    """{net: [(metal, pin box in um)]} of labels standing on a pin shape of their metal."""
    found = {}
    for metal in draw.METALS:
        number, _ = draw.LAYERS[metal]
        labels, shapes = layout.find_layer(number, draw.LABEL_DATATYPE), layout.find_layer(number, draw.PIN_DATATYPE)
        if labels is None or shapes is None:
            continue
        boxes = [shape.dbbox() for shape in top.shapes(shapes).each()]
        for label in top.shapes(labels).each():
            for box in boxes:
                if box.contains(label.dtext.trans.disp.to_p()):
                    found.setdefault(label.dtext.string, []).append((metal, box))
    return found


def sides_of(cell):
    return {**cell.frame["sides"], **RAIL_SIDE}


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["carom_bldrv_1_1", "carom_bldrv_16_3", "carom_xldrv", "carom_ctrl"])
def test_every_port_pinned_at_its_side(drawn, name):
    cell, layout, top = drawn[name]
    outline = top.dbbox()
    found = pins(layout, top)
    for port in cell.ports:
        side = sides_of(cell)[port]
        assert port in found, f"{name}: {port} has no labelled pin"
        metal = "Metal1" if port in RAIL_SIDE else SIDE_METAL[side]
        boxes = [box for pin_metal, box in found[port] if pin_metal == metal]
        assert boxes, f"{name}: {port} is not pinned on {metal}"
        if side == "across":
            assert any(box.left == outline.left for box in boxes) and any(box.right == outline.right for box in boxes)
            assert len({box.center().y for box in boxes}) == 1
        elif side == "top":
            assert any(box.top == outline.top for box in boxes)
        else:
            assert any(box.bottom == outline.bottom for box in boxes)


def test_across_ports_share_heights(drawn):
    heights = {}
    for name in ("carom_bldrv_1_1", "carom_bldrv_16_3", "carom_xldrv"):
        cell, layout, top = drawn[name]
        found = pins(layout, top)
        for port, side in cell.frame["sides"].items():
            if side == "across":
                heights.setdefault(port, set()).update(box.center().y for _, box in found[port])
    assert heights and all(len(ys) == 1 for ys in heights.values()), heights


def test_drivers_share_one_height(drawn):
    assert len({round(drawn[name][2].dbbox().height(), 3) for name in ("carom_bldrv_1_1", "carom_bldrv_16_3", "carom_xldrv")}) == 1


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["carom_bldrv_1_1", "carom_bldrv_16_3", "carom_xldrv", "carom_ctrl"])
def test_one_pcell_a_device(drawn, name):
    cell, _, top = drawn[name]
    placed = {}
    for instance in top.each_inst():
        model = PCELLS[instance.cell.name.split("$")[0]]
        placed[model] = placed.get(model, 0) + instance.size()
    described = {}
    for device in cell.devices:
        described[device.model] = described.get(device.model, 0) + 1
    assert placed == described
