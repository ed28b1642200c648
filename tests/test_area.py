from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from rimtas import RimtasError
from rimtas.area import (CELLS, ModelCell, ModelInstance, area_of, check_devices, extracted_devices, measured_box,
                         model_shapes)
from rimtas.layout.canvas import Box
from rimtas.benches import area as bench
from rimtas.layout.probe import Variant
from rimtas.spec import design_point

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "area_design.toml"


@pytest.fixture(scope="module")
def design():
    return design_point(DESIGN)


def write_gds(path, boxes):
    """A GDS with one cell per entry of boxes, each holding one Metal1 box given in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(8, 0)
    for name, (x0, y0, x1, y1) in boxes.items():
        layout.create_cell(name).shapes(layer).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


# DEVICE SHAPES

def test_long_nmos_unit_from_the_rules():
    shape = model_shapes([Variant("nmos", 1000, 2000, "top")])[Variant("nmos", 1000, 2000, "top")]
    # Activ: the gate, then 190 to each contact centre, half a contact and 70 of enclosure
    assert shape.activ.width == 2000 + 2 * (190 + 80 + 70)
    assert shape.activ.height == 1000
    # poly: 180 of end cap below, 220 to the gate contact centre, half a contact and 70 above
    assert shape.body.height == 180 + 1000 + 220 + 80 + 70
    assert shape.pins["G"].width == 2000 - 2 * 70 + 2 * 50


def test_narrow_short_pmos_keeps_its_dogbones():
    variant = Variant("pmos", 150, 130, "bottom")
    shape = model_shapes([variant])[variant]
    # Activ under the contacts stays 300 high, and the contacts step out by 30 from the gate
    assert shape.activ.height == 300
    assert shape.activ.width == 130 + 2 * (220 + 80 + 70)
    # n-well 310 round the Activ
    assert (shape.nwell.width, shape.nwell.height) == (shape.activ.width + 620, 300 + 620)


def test_turned_device_swaps_width_and_height():
    plain, turned = Variant("nmos", 500, 4000, "top"), Variant("nmos", 500, 4000, "top", turned=True)
    shapes = model_shapes([plain, turned])
    assert (shapes[turned].body.width, shapes[turned].body.height) == (shapes[plain].body.height, shapes[plain].body.width)


def test_rhigh_segment_heads():
    variant = Variant("rhigh", 500, 40000)
    shape = model_shapes([variant])[variant]
    # each head: 70 of poly, a 160 contact and 200 of SalBlock space; 180 of implant beyond the poly
    assert shape.body.height == 40000 + 2 * (70 + 160 + 200) + 2 * 180
    assert shape.body.width == 500 + 2 * 200


def test_pmos_sits_on_its_lower_left_corner():
    variant = Variant("pmos", 300, 1000, "bottom")
    shape = model_shapes([variant])[variant]
    # the n-well sets the left edge and the gate poly the bottom one
    assert (shape.nwell.x0, shape.body.y0) == (0, 0)
    assert shape.activ.x0 == 310


def test_cmim_square_with_its_plate():
    variant = Variant("cmim", 22300, 22300)
    assert model_shapes([variant])[variant].body.width == 22300 + 2 * 600


def test_unknown_device_kind_fails():
    with pytest.raises(RimtasError, match="no area model"):
        model_shapes([Variant("npn", 1000, 1000)])


# CELLS

def test_comparator_against_a_hand_count(design):
    found = area_of("tsense_comparator", design)
    # The limiter ML (0.15 by 20 um PMOS) is the widest row: Activ, then pSD 180 each side.
    row = 20000 + 2 * (220 + 80 + 70) + 2 * 180
    # Both Metal4 spines (VDD, then lim) stand on the right, 600 out from the rows at a pitch of
    # 420, and on the left the n-tap's 300 of n-well sets the edge. Each side then has 500 to the
    # ring, the 360 ring and 30 of pSD.
    width = row + (300 + 500 + 360 + 30) + (600 + 420 + 100 + 500 + 360 + 30)
    # Rows from the bottom: the NMOS row (a 1 by 2 um unit, 180 + 1000 + 220 + 80 + 70, lifted 35 by the
    # Metal1 patch of the 0.15 um inverter devices), MOP with MIP, then ML. Each channel is 300 clear
    # of the row below, 420 per extra track, and the Metal2 and Metal3 pads (100 + 300 + 600) reach
    # down to the gate vias 125 above the PMOS row.
    nmos_row = 180 + 1000 + 220 + 80 + 70 + 35
    channel_five_tracks = 300 + 4 * 420 + 100 + 300 + 600 - 125
    channel_two_tracks = 300 + 1 * 420 + 100 + 300 + 600 - 125
    first_pmos_row = (150 + 220 + 80 + 70) + (150 + 300)
    limiter_row = (75 + 230 + 80 + 70) + (75 + 300)
    n_tap = 400 + 360 + 300
    ring = 500 + 360 + 30
    height = (ring + nmos_row + channel_five_tracks + first_pmos_row + channel_two_tracks + limiter_row
              + n_tap + ring)
    assert (width, height) == (24300, 10675)
    assert found.width_um == pytest.approx(width / 1000, abs=1e-9)
    assert found.height_um == pytest.approx(height / 1000, abs=1e-9)
    assert found.area_um2 == pytest.approx(259.4025, rel=1e-6)


@pytest.mark.parametrize("cell", CELLS)
def test_parts_add_up_to_the_box(design, cell):
    found = area_of(cell, design)
    assert sum(found.parts.values()) == pytest.approx(found.area_um2, rel=1e-9)
    assert all(value >= 0 for value in found.parts.values())


def test_bias_holds_its_resistor_array(design):
    parts = area_of("tsense_bias", design).parts
    # 32 segments of 0.5 by 40 um with their heads, at a pitch of 680 nm
    assert parts["resistors"] > 32 * 0.68 * 40


def test_core_holds_its_children_and_capacitor(design):
    core = area_of("tsense_core", design)
    children = sum(area_of(cell, design).area_um2 for cell in ("tsense_bias", "tsense_comparator", "tsense_pulse"))
    assert core.parts["cells"] == pytest.approx(children, rel=1e-9)
    # the 22.3 um MIM in its 0.6 um plate, and the plate taps 0.6 + 0.31 + 0.82 um below it
    capacitor = 23.5 * (23.5 + 1.73)
    assert core.parts["capacitor"] == pytest.approx(capacitor, rel=1e-9)
    assert core.area_um2 > children + capacitor


def test_longer_resistors_grow_the_bias(design):
    longer = {**design, "tsense_bias": {**design["tsense_bias"],
                                        "resistor": {**design["tsense_bias"]["resistor"], "segment_l": 60.0}}}
    # 32 strips at the 680 nm pitch, each 20 um longer
    assert area_of("tsense_bias", longer).area_um2 > area_of("tsense_bias", design).area_um2 + 32 * 0.68 * 20


def test_design_with_a_missing_device_fails(design):
    table = {**design["tsense_comparator"], "device": dict(design["tsense_comparator"]["device"])}
    del table["device"]["limit"]
    with pytest.raises(RimtasError, match="device 'limit' is missing"):
        area_of("tsense_comparator", {**design, "tsense_comparator": table})


def test_design_without_a_cell_table_fails(design):
    partial = {name: table for name, table in design.items() if name != "tsense_pulse"}
    with pytest.raises(RimtasError, match="tsense_pulse"):
        area_of("tsense_pulse", partial)


def test_unknown_cell_fails(design):
    with pytest.raises(RimtasError, match="no area model"):
        area_of("tsense_counter", design)


# CHILD CELLS IN THE CORE

def walled_cell(walls, pads=()):
    """A 10 um cell with pin P at its centre, Metal2 walls and Metal3 pads, all in nm."""
    def region(boxes):
        found = db.Region()
        for x0, y0, x1, y1 in boxes:
            found.insert(db.Box(x0, y0, x1, y1))
        return found

    pin = Box(4900, 4500, 5100, 5500)
    metal = {"m2": region([(4900, 4500, 5100, 5500), *walls]), "m3": region(pads), "m4": region([])}
    return ModelCell("child", Box(0, 0, 10000, 10000), {"P": ("m2", pin)}, metal, {"P": (5000, 5000)}, Counter())


def test_open_pin_leads_down_on_metal2():
    tier = ModelInstance(walled_cell([]), "child", {"P": "net"}).tiers(None, 0)[0]
    assert [net for net, _, _ in tier.down] == ["net"] and not tier.up


def test_pin_walled_below_leads_up_on_metal2():
    tier = ModelInstance(walled_cell([(0, 2000, 10000, 2200)]), "child", {"P": "net"}).tiers(None, 0)[0]
    assert [net for net, _, _ in tier.up] == ["net"] and not tier.down


def test_pin_walled_on_both_sides_climbs_and_leads_down():
    walls = [(0, 2000, 10000, 2200), (0, 8000, 10000, 8200)]
    tier = ModelInstance(walled_cell(walls), "child", {"P": "net"}).tiers(None, 0)[0]
    assert [net for net, _, _ in tier.down] == ["net"]


def test_pin_with_no_room_to_climb_fails():
    walls = [(0, 2000, 10000, 2200), (0, 8000, 10000, 8200)]
    with pytest.raises(RimtasError, match="walled in"):
        pads = [(4500, 3000, 4750, 7000), (5250, 3000, 5500, 7000)]
        ModelInstance(walled_cell(walls, pads), "child", {"P": "net"}).tiers(None, 0)


# MEASURED BOX

def test_measured_box_reads_the_cell_box(tmp_path):
    gds = write_gds(tmp_path / "cells.gds", {"one": (0, 0, 10, 5), "two": (-1, -2, 3, 4)})
    assert measured_box(gds, "one") == pytest.approx((10, 5))
    assert measured_box(gds, "two") == pytest.approx((4, 6))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        measured_box(tmp_path / "absent.gds", "tsense_core")


def test_missing_cell_in_a_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "cells.gds", {"tsense_bias": (0, 0, 1, 1)})
    with pytest.raises(RimtasError, match="has no cell tsense_core"):
        measured_box(gds, "tsense_core")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(RimtasError, match="cannot read"):
        measured_box(gds, "tsense_core")


# EXTRACTED DEVICES

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rhigh": "rhigh", "cmim": "cap_cmim"}


def extracted(path, devices, extra=""):
    lines = [".subckt tsense_comparator VDD VSS VC IBIAS IREF VREF OUT"]
    index = 0
    for (kind, w, l), count in sorted(devices.items()):
        for _ in range(count):
            lines.append(f"X{index} a b c VSS {MODELS[kind]} ad=0.1p w={w / 1000:g}u l={l / 1000:g}u pre_layout=0")
            index += 1
    path.write_text("* tsense_comparator, extracted by Magic\n" + "\n".join(lines + [extra, ".ends"]) + "\n")
    return path


def test_extracted_devices_match_the_model(tmp_path, design):
    devices = area_of("tsense_comparator", design).devices
    assert sum(devices.values()) == 9
    check_devices(devices, extracted(tmp_path / "cell.spice", devices), "tsense_comparator")


def test_one_device_short_in_the_layout_fails(tmp_path, design):
    devices = area_of("tsense_comparator", design).devices
    fewer = devices.copy()
    fewer["pmos", 150, 20000] -= 1
    with pytest.raises(RimtasError, match=r"pmos w=0.15 l=20: model 1, extracted 0"):
        check_devices(devices, extracted(tmp_path / "cell.spice", fewer), "tsense_comparator")


def test_unreadable_extracted_device_fails(tmp_path, design):
    devices = area_of("tsense_comparator", design).devices
    path = extracted(tmp_path / "cell.spice", devices, extra="X99 a b c VSS sg13_hv_nmos w=1u l=1u")
    with pytest.raises(RimtasError, match="cannot read the device"):
        extracted_devices(path, "tsense_comparator")


def test_extracted_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(RimtasError, match="tsense_core"):
        extracted_devices(path, "tsense_core")


# BENCH

def test_error_just_past_and_just_inside_the_limit():
    assert bench.error_pct(115.01, 100) > 15
    assert bench.error_pct(114.99, 100) < 15
    assert bench.error_pct(84.99, 100) > 15
    assert bench.error_pct(85.01, 100) < 15


def test_error_is_taken_against_the_box_in_both_orders():
    assert bench.error_pct(120, 100) == pytest.approx(20)
    assert bench.error_pct(100, 120) == pytest.approx(100 * 20 / 120)


def test_empty_box_fails():
    with pytest.raises(RimtasError, match="no area"):
        bench.error_pct(100, 0)


def drawn_folder(folder, cells):
    for cell, (width, height) in cells.items():
        write_gds(folder / f"{cell}.gds", {cell: (0, 0, width, height)})
    return folder


def test_bench_reports_the_core_error(tmp_path, design, monkeypatch, capsys):
    monkeypatch.setattr(bench, "design_point", lambda: design)
    core = area_of("tsense_core", design)
    boxes = {cell: (10, 10) for cell in CELLS}
    boxes["tsense_core"] = (core.width_um * 1.1, core.height_um)
    bench.main(["--gds", str(drawn_folder(tmp_path, boxes))])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["error_pct"]) == pytest.approx(100 * 0.1 / 1.1, rel=1e-4)
    assert float(lines["error_pct"]) == float(lines["error_pct_tsense_core"])
    for cell in CELLS:
        assert {f"model_um2_{cell}", f"box_um2_{cell}", f"error_pct_{cell}"} <= set(lines)


def test_bench_without_the_core_layout_fails(tmp_path, design, monkeypatch, capsys):
    monkeypatch.setattr(bench, "design_point", lambda: design)
    folder = drawn_folder(tmp_path, {cell: (10, 10) for cell in CELLS if cell != "tsense_core"})
    with pytest.raises(RimtasError, match="tsense_core.gds not found"):
        bench.main(["--gds", str(folder)])
    out = capsys.readouterr().out
    assert "error_pct_tsense_bias" in out and "error_pct =" not in out


def test_bench_with_other_devices_in_the_layout_fails(tmp_path, design, monkeypatch):
    monkeypatch.setattr(bench, "design_point", lambda: design)
    folder = drawn_folder(tmp_path, {cell: (10, 10) for cell in CELLS})
    netlist = tmp_path / "tsense_core.spice"
    netlist.write_text(".subckt tsense_core VDD VSS EN TRIM0 TRIM1 TRIM2 OSC\nXC vc VSS cap_cmim w=22.3u l=22.3u\n.ends\n")
    with pytest.raises(RimtasError, match="other devices than the model"):
        bench.main(["--gds", str(folder), "--netlist", str(netlist)])
