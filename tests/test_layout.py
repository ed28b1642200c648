
import klayout.db as db
import pytest

from rimtas import RimtasError
from rimtas.layout import array, draw_bias, floorplan, magic, netlist, rows, rules
from rimtas.layout.mend import mend_gds
from rimtas.render import cell_netlist

COUNTS = {"R1": 6, "R2": 14, "R3": 21}


@pytest.fixture
def bias_netlist(tmp_path):
    path = tmp_path / "spice" / "tsense_bias.spice"
    path.parent.mkdir()
    path.write_text(cell_netlist("tsense_bias"))
    return path


# RESISTOR ARRAY

def test_strap_count():
    found = array.straps(COUNTS, dummies=1)
    assert len(found) == sum(count - 1 for count in COUNTS.values())
    assert sum(strap.resistor == "R2" for strap in found) == 13


def test_straps_alternate_sides():
    sides = [strap.side for strap in array.straps({"R1": 5}, dummies=0)]
    assert sides == ["bottom", "top", "bottom", "top"]


def test_single_segment_has_no_strap():
    assert array.straps({"R1": 1}, dummies=2) == []


def test_array_slots():
    slots = array.interleave(COUNTS, dummies=2)
    assert len(slots) == sum(COUNTS.values()) + 4
    assert all(slot.resistor == array.DUMMY for slot in slots[:2] + slots[-2:])
    for name, count in COUNTS.items():
        assert sorted(slot.index for slot in slots if slot.resistor == name) == list(range(count))


def test_straps_join_neighbours_in_string():
    slots = array.interleave(COUNTS, dummies=1)
    for strap in array.straps(COUNTS, dummies=1):
        ends = {slots[strap.left], slots[strap.right]}
        assert ends == {array.Segment(strap.resistor, strap.index), array.Segment(strap.resistor, strap.index + 1)}


# NETLIST

def test_missing_netlist(tmp_path):
    with pytest.raises(RimtasError, match="netlist not found"):
        netlist.read_cell(tmp_path / "absent.spice", "tsense_bias")


def test_garbled_netlist(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt tsense_bias VDD VSS\nXM1_0 ng ng VSS VSS sg13_lv_nmos w=one l=2u\n.ends\n")
    with pytest.raises(RimtasError, match="cannot read the size"):
        netlist.read_cell(path, "tsense_bias")


def test_netlist_without_cell(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text("* nothing here\n.subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(RimtasError, match="no .subckt tsense_bias"):
        netlist.read_cell(path, "tsense_bias")


def test_unknown_model(bias_netlist):
    bias_netlist.write_text(bias_netlist.read_text().replace("rhigh", "rppd", 1))
    with pytest.raises(RimtasError, match="model 'rppd'"):
        netlist.read_cell(bias_netlist, "tsense_bias")


def test_rendered_netlist_reads(bias_netlist):
    cell = netlist.read_cell(bias_netlist, "tsense_bias")
    assert cell.ports == ["VDD", "VSS", "EN", "IBIAS", "IREF", "VREF", "ISTARVE"]
    assert {device.kind for device in cell.devices} == {"nmos", "pmos", "rhigh"}


# TOOLS

def test_magic_missing(monkeypatch, bias_netlist):
    monkeypatch.setattr(magic.shutil, "which", lambda name: None)
    with pytest.raises(RimtasError, match="magic is not on PATH"):
        draw_bias(netlist=bias_netlist, build=bias_netlist.parent.parent)


def test_magic_missing_from_path(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RimtasError, match="magic is not on PATH"):
        magic.magic_binary()


def test_magic_error_is_reported(tmp_path):
    with pytest.raises(RimtasError, match="Magic failed"):
        magic.run_magic("paint nosuchlayer", tmp_path, "broken")


def test_missing_magic_output(tmp_path):
    with pytest.raises(RimtasError, match="Magic wrote no"):
        mend_gds(tmp_path / "absent.gds", tmp_path / "out.gds", "tsense_bias")


# WHOLE CELL

def test_draw_bias(bias_netlist):
    build = bias_netlist.parent.parent
    path = draw_bias(netlist=bias_netlist, build=build)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("tsense_bias")
    assert top is not None
    labels = {shape.text_string for shape in top.shapes(layout.layer(rules.METALS["m2"][0], rules.TEXT)).each() if shape.is_text()}
    assert labels >= {"VDD", "VSS", "EN", "IBIAS", "IREF", "VREF", "ISTARVE"}
    resistors = layout.layer(*rules.POLYRES)
    blocked = db.Region(top.begin_shapes_rec(layout.layer(*rules.EXTBLOCK)))
    bodies = db.Region(top.begin_shapes_rec(resistors))
    assert not bodies.is_empty()
    assert (bodies - blocked).is_empty()


def test_rows_keep_the_pair_together():
    class Unit:
        def __init__(self, name):
            self.name = name
    devices = [Unit(name) for name in ("MD_0", "M2_0", "M1_0", "M2_1", "MD_1", "M3_0", "M4_0")]
    widths = {device.name: 3 for device in devices}
    found = rows.split_rows(devices, lambda row: sum(widths[device.name] for device in row), limit=9, keep={"MD_0", "M2_0", "M1_0", "M2_1", "MD_1"})
    assert [[device.name for device in row] for row in found] == [["MD_0", "M2_0", "M1_0", "M2_1", "MD_1"], ["M3_0", "M4_0"]]


def test_spines_go_to_the_nearer_strip():
    spans = {"ng": [(0, 4000), (500, 3000)], "pc": [(15000, 20000)], "pp": [(0, 20000)]}
    assert floorplan.nearer_sides(spans, low=0, high=20000) == {"ng": "left", "pc": "right", "pp": "right"}


def test_rows_fill_earlier_rows_first():
    class Unit:
        def __init__(self, name):
            self.name = name
    devices = [Unit(name) for name in ("A", "B", "C", "D")]
    widths = {"A": 6, "B": 5, "C": 3, "D": 4}
    found = rows.split_rows(devices, lambda row: sum(widths[device.name] for device in row), limit=9)
    assert [[device.name for device in row] for row in found] == [["A", "C"], ["B", "D"]]
