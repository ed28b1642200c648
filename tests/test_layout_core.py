from pathlib import Path

import klayout.db as db
import pytest

from rimtas import RimtasError
from rimtas.layout import core, draw_core, netlist, rules
from rimtas.layout.canvas import Box
from rimtas.layout.instance import DrawnCell, Instance
from rimtas.layout.probe import Shape
from rimtas.render import cell_netlist

CELL = "tsense_core"


@pytest.fixture
def cell_path(tmp_path):
    path = tmp_path / "spice" / f"{CELL}.spice"
    path.parent.mkdir()
    path.write_text(cell_netlist(CELL))
    return path


@pytest.fixture
def cell(cell_path):
    return netlist.read_cell(cell_path, CELL, drawn=core.CHILDREN)


def drawn_cell(name, ports, walled=()):
    """A drawn cell with each port on a Metal2 pin along its lower edge; walled pins sit under a Metal2 bar."""
    pins = {port: ("m2", Box(1000 * index, 500, 1000 * index + 200, 1245)) for index, port in enumerate(ports, start=1)}
    metal = {name: db.Region() for name in rules.METALS}
    for port in walled:
        box = pins[port][1]
        metal["m2"].insert(db.Box(box.x0 - 300, 0, box.x1 + 300, 200))
        metal["m2"].insert(db.Box(box.x0 - 300, 1500, box.x1 + 300, 1700))
        metal["m2"].insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    outline = Box(-500, -500, 1000 * len(ports) + 1500, 2000)
    return DrawnCell(name, Path(f"/build/gds/{name}.gds"), outline, pins, metal, 0.001)


def children(cell):
    return {device.cell: drawn_cell(device.cell, list(device.nets)) for device in cell.devices if device.kind == "cell"}


def capacitor_shapes(variant, top="m6", bottom="m5"):
    plate = Box(0, 0, variant.w + 2 * rules.MIM_C, variant.l + 2 * rules.MIM_C)
    shape = Shape(variant, pins={"C1": plate.grown(-800), "C2": plate}, layers={"C1": top, "C2": bottom}, body=plate)
    return {variant: shape}


# FLOORPLAN

def test_floorplan_holds_every_device_once(cell):
    plan = core.core_floorplan(cell, children(cell))
    rows = [device.name for band in plan.bands if hasattr(band, "devices") for device in band.devices]
    parts = [part for band in plan.bands for part in getattr(band, "parts", [band])]
    placed = sorted(part.name for part in parts if isinstance(part, Instance))
    capacitors = [part.device.name for part in parts if isinstance(part, core.Capacitor)]
    assert sorted(rows) == sorted(device.name for device in cell.devices if device.kind in ("nmos", "pmos"))
    assert placed == ["bias", "comparator", "pulse"]
    assert capacitors == ["C"]


def test_missing_child_layout(cell):
    drawn = children(cell)
    del drawn[core.PULSE]
    with pytest.raises(RimtasError, match="no drawn layout of tsense_pulse"):
        core.core_floorplan(cell, drawn)


def test_child_without_a_pin(cell):
    drawn = children(cell)
    ports = [port for port in drawn[core.PULSE].pins if port != "RST"]
    drawn[core.PULSE] = drawn_cell(core.PULSE, ports)
    with pytest.raises(RimtasError, match="tsense_pulse has no pins RST"):
        core.core_floorplan(cell, drawn)


def test_missing_child_gds(cell_path, tmp_path):
    with pytest.raises(RimtasError, match="tsense_bias.gds not found"):
        draw_core(cell_path, build=tmp_path)


def test_core_without_its_capacitor(cell):
    cell.devices = [device for device in cell.devices if device.kind != "cmim"]
    with pytest.raises(RimtasError, match="expected one cap_cmim, found 0"):
        core.core_floorplan(cell, children(cell))


# CAPACITOR

def test_capacitor_taps_keep_their_spaces(cell):
    device = next(device for device in cell.devices if device.kind == "cmim")
    capacitor = core.Capacitor(device)
    tier = capacitor.tier(capacitor_shapes(capacitor.variant))
    assert [net for net, *_ in tier.down] == ["vc", "VSS"]
    plate = capacitor.shape.pins["C2"]
    top_x, bottom_x, via5_y, via4_y = capacitor.taps(plate)
    assert plate.y0 - (via5_y + rules.TOP_VIA // 2) >= rules.M5_F
    assert plate.y0 + rules.MIM_C - (via4_y + rules.VIA_HALF) >= rules.MIM_I
    assert bottom_x - top_x - rules.TOP_VIA >= rules.M5_F
    assert tier.body.y0 <= via5_y - rules.TM1_A // 2


def test_capacitor_plates_on_other_metals(cell):
    device = next(device for device in cell.devices if device.kind == "cmim")
    capacitor = core.Capacitor(device)
    with pytest.raises(RimtasError, match="not Metal5 and TopMetal1"):
        capacitor.tier(capacitor_shapes(capacitor.variant, top="m5", bottom="m4"))


def test_capacitor_of_a_transistor(cell):
    with pytest.raises(RimtasError, match="not a cap_cmim"):
        core.Capacitor(next(device for device in cell.devices if device.kind == "nmos"))


# SIDE BY SIDE

def test_parts_side_by_side_keep_their_gap():
    left, right = drawn_cell("left", ["A"]), drawn_cell("right", ["A", "B"])
    tier = core.Beside([Instance(left, "l"), Instance(right, "r")]).tiers({}, 0)[0]
    first, second = tier.items
    assert second.footprint.x0 - first.footprint.x1 == rules.PART_GAP
    assert tier.body.width == left.outline.width + rules.PART_GAP + right.outline.width


def test_raised_part_meets_the_top_of_the_band():
    low, tall = drawn_cell("low", ["A"]), drawn_cell("tall", ["A", "B"])
    tall.outline = Box(tall.outline.x0, tall.outline.y0, tall.outline.x1, 9000)
    short = Instance(low, "s")
    tier = core.Beside([Instance(tall, "t"), short], raised=[short]).tiers({}, 0)[0]
    first, second = tier.items
    assert second.footprint.y1 == first.footprint.y1 == 9000
    # the short cell's outline top is 2000, so its lead end rises with it by 7000
    edge = -500 - rules.MN_B - rules.END
    assert [(net, y) for net, _, y in tier.down] == [("A", edge), ("B", edge), ("A", edge + 7000)]


def test_raised_part_outside_the_band():
    part = Instance(drawn_cell("left", ["A"]), "l")
    with pytest.raises(RimtasError, match="raised part must be one of its parts"):
        core.Beside([part], raised=[Instance(drawn_cell("other", ["A"]), "o")])


def test_part_with_its_own_well_is_refused():
    class Welled(core.Band):
        def tiers(self, shapes, limit):
            tier = core.Tier("welled", metal="m2", body=Box(0, 0, 100, 100))
            tier.well = tier.body
            return [tier]

        def variants(self):
            return set()

    with pytest.raises(RimtasError, match="n-well of its own"):
        core.Beside([Welled()]).tiers({}, 0)


# LEAD SIDES

def test_lead_side_of_one_pin():
    tier = Instance(drawn_cell("cell", ["A", "B"]), "inst", sides={"B": "top"}).tier()
    assert [net for net, *_ in tier.down] == ["A"]
    assert [net for net, *_ in tier.up] == ["B"]


def test_lead_side_of_an_unknown_pin():
    with pytest.raises(RimtasError, match="no lead to give a side for C"):
        Instance(drawn_cell("cell", ["A", "B"]), "inst", sides={"C": "top"})


def test_lead_side_that_is_no_edge():
    with pytest.raises(RimtasError, match="not 'left'"):
        Instance(drawn_cell("cell", ["A"]), "inst", sides={"A": "left"})


def test_pulse_generator_sits_on_the_middle_band(cell):
    plan = core.core_floorplan(cell, children(cell))
    names = [getattr(band, "name", "") for band in plan.bands]
    assert names[1:3] == ["beside", "pulse"]
    middle = plan.bands[1]
    assert [part.name for part in middle.raised] == ["comparator"]
    assert {"istarve", "ibias", "vc"} <= plan.quiet and {"rst", "oscb", "cmp"} <= plan.noisy


# CLIMBING LEADS

def test_walled_pin_climbs_to_metal5():
    drawn = drawn_cell("walled", ["P"], walled=["P"])
    tier = Instance(drawn, "inst", climb=True).tier()
    layers = [layer for layer, _ in tier.wires]
    assert "m5" in layers and layers.count("via4") == 2


def test_walled_pin_without_climb():
    drawn = drawn_cell("walled", ["P"], walled=["P"])
    with pytest.raises(RimtasError, match="walled in on Metal2 towards"):
        Instance(drawn, "inst").tier()


def test_climb_with_no_room_for_its_pads():
    drawn = drawn_cell("walled", ["P"], walled=["P"])
    x, y = drawn.pins["P"][1].center
    drawn.metal["m3"].insert(db.Box(x - 1000, y - 1000, x + 1000, y - 300))
    drawn.metal["m3"].insert(db.Box(x - 1000, y + 300, x + 1000, y + 1000))
    drawn.metal["m3"].insert(db.Box(x - 1000, y - 300, x - 300, y + 300))
    drawn.metal["m3"].insert(db.Box(x + 300, y - 300, x + 1000, y + 300))
    with pytest.raises(RimtasError, match="walled in on Metal2 and Metal5"):
        Instance(drawn, "inst", climb=True).tier()
