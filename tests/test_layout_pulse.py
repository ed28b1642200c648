
import pytest

from rimtas import RimtasError
from rimtas.layout import netlist, pulse
from rimtas.layout.probe import probe
from rimtas.render import cell_netlist

CELL = "tsense_pulse"


@pytest.fixture
def cell(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(cell_netlist(CELL))
    return netlist.read_cell(path, CELL)


def names(devices):
    return [device.name for device in devices]


def test_floorplan_holds_every_device_once(cell):
    plan = pulse.pulse_floorplan(cell)
    placed = [name for band in plan.bands for name in names(band.devices)]
    assert sorted(placed) == sorted(names(cell.devices))


def test_legs_sit_between_the_reference_units(cell):
    row = names(pulse.leg_row(cell))
    legs = [name for name in row if not name.startswith("MR_")]
    assert len(row) == len(cell.by_group("MR")) + len(legs)
    first, last = row.index(legs[0]), row.index(legs[-1])
    assert row[first:last + 1] == legs
    assert row[0].startswith("MR_") and row[-1].startswith("MR_")


def test_unequal_units_are_refused(cell):
    leg = cell.by_group("ML2")[0]
    leg.w *= 2
    with pytest.raises(RimtasError, match="differ in size"):
        pulse.pulse_floorplan(cell)


def test_matched_units_share_one_row(cell, tmp_path):
    plan = pulse.pulse_floorplan(cell)
    plan.plan(probe(plan.variants(), tmp_path))
    matched = set(names(pulse.leg_row(cell)))
    rows = [tier for tier in plan.tiers if matched & set(names(tier.items))]
    assert len(rows) == 1
    assert matched <= set(names(rows[0].items))
