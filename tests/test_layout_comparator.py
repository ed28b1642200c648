
import klayout.db as db
import pytest

from rimtas import RimtasError
from rimtas.layout import check, comparator, draw_comparator, netlist, rules
from rimtas.layout.probe import probe
from rimtas.render import cell_netlist

CELL = "tsense_comparator"


@pytest.fixture
def comparator_netlist(tmp_path):
    path = tmp_path / "spice" / f"{CELL}.spice"
    path.parent.mkdir()
    path.write_text(cell_netlist(CELL))
    return path


@pytest.fixture
def cell(comparator_netlist):
    return netlist.read_cell(comparator_netlist, CELL)


def names(devices):
    return [device.name for device in devices]


# FLOORPLAN

def test_floorplan_holds_every_device_once(cell):
    plan = comparator.comparator_floorplan(cell)
    placed = [name for band in plan.bands for name in names(band.devices)]
    assert sorted(placed) == sorted(names(cell.devices))


def test_pair_row_puts_the_common_gate_between_the_diode_units(cell):
    assert names(comparator.pair_row(cell)) == ["MD_0", "MCG_0", "MD_1"]


def test_pair_is_kept_together(cell):
    nmos = comparator.comparator_floorplan(cell).bands[0]
    assert nmos.kind == "nmos"
    assert nmos.keep == {"MD_0", "MCG_0", "MD_1"}
    order = names(nmos.devices)
    start = order.index("MD_0")
    assert order[start:start + 3] == ["MD_0", "MCG_0", "MD_1"]


def test_inverters_sit_under_their_pmos(cell):
    nmos, pmos = (names(band.devices) for band in comparator.comparator_floorplan(cell).bands)
    assert nmos.index("MON_0") < nmos.index("MD_0")
    assert pmos[-1] == "ML_0"


def test_missing_pair(cell):
    cell.devices = [device for device in cell.devices if device.group != "MCG"]
    with pytest.raises(RimtasError, match="MCG and MD"):
        comparator.comparator_floorplan(cell)


def test_planned_pair_row_order(cell, tmp_path):
    plan = comparator.comparator_floorplan(cell)
    plan.plan(probe(plan.variants(), tmp_path))
    rows = [names(tier.items) for tier in plan.tiers]
    assert sorted(name for row in rows for name in row) == sorted(names(cell.devices))
    pair = next(row for row in rows if "MCG_0" in row)
    start = pair.index("MD_0")
    assert pair[start:start + 3] == ["MD_0", "MCG_0", "MD_1"]


# WHOLE CELL

def test_draw_comparator(comparator_netlist):
    build = comparator_netlist.parent.parent
    path = draw_comparator(netlist=comparator_netlist, build=build)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    labels = {shape.text_string for shape in top.shapes(layout.layer(rules.METALS["m2"][0], rules.TEXT)).each() if shape.is_text()}
    assert labels == {"VDD", "VSS", "VC", "IBIAS", "IREF", "VREF", "OUT"}
    errors, extracted = check.magic_check(path, CELL, build)
    assert errors == 0
    assert check.compare(extracted, comparator_netlist, CELL, build)
