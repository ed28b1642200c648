from pathlib import Path

import klayout.db as db
import pytest

from rimtas import RimtasError
from rimtas.layout import check, draw_layout, instance, netlist, rules
from rimtas.layout.canvas import Box, Canvas
from rimtas.layout.channel import Channel, Pin
from rimtas.layout.floorplan import Floorplan, Rows
from rimtas.layout.netlist import Cell, Device
from rimtas.layout.probe import PITCH, Variant, measure, probe, probe_tcl
from rimtas.layout.rows import Tier, choose_variant, split_rows

CASES = Path(__file__).parent / "cases"


def mos(name, kind, d="n1", g="n2", s=None):
    rail = "VDD" if kind == "pmos" else "VSS"
    return Device(name, kind, {"d": d, "g": g, "s": s or rail, "b": rail}, 1000, 130)


def two_rows(cell):
    nmos = [device for device in cell.devices if device.kind == "nmos"]
    pmos = [device for device in cell.devices if device.kind == "pmos"]
    return Floorplan(cell, [Rows(nmos), Rows(pmos)])


# RULES

def test_via_and_wire_sizes_follow_the_rules():
    assert rules.VIA_HALF * 2 == rules.V1_A + 2 * rules.VN_C
    assert rules.END == rules.V1_A // 2 + rules.VN_C1
    assert rules.TRACK >= rules.MN_A + rules.MN_B
    assert rules.COLUMN >= rules.MN_A + rules.MN_B
    assert (rules.MIN_TRUNK + 2 * rules.END) * rules.WIRE >= rules.MN_D
    assert rules.NWELL_MARGIN >= rules.NW_E and rules.NTAP_GAP >= rules.PSD_D
    assert rules.DEVICE_GAP >= max(rules.ACT_B, rules.GAT_B, rules.M1_B)
    assert rules.GATE_PATCH * rules.PATCH >= rules.M1_D and rules.GATE_PATCH >= 2 * rules.END


# CHANNELS

def channel_with_gap(gap):
    channel = Channel("test")
    channel.pins = [Pin("a", 0, 0, "low"), Pin("a", 1000, 0, "low"),
                    Pin("b", 1000 + gap, 0, "low"), Pin("b", 2000 + gap, 0, "low")]
    return channel.assign({})


def test_trunks_at_the_least_space_share_a_track():
    assert channel_with_gap(2 * rules.END + rules.MN_B).tracks == 1


def test_trunks_a_grid_step_closer_take_two_tracks():
    assert channel_with_gap(2 * rules.END + rules.MN_B - rules.GRID).tracks == 2


def quiet_beside_noisy(gap):
    """A noisy trunk on track 0 and a quiet one that starts gap after its end."""
    channel = Channel("test")
    channel.pins = [Pin("n", 0, 0, "low"), Pin("n", 5000, 0, "low"),
                    Pin("q", 5000 + gap, 0, "low"), Pin("q", 9000 + gap, 0, "low")]
    return channel.assign({}, quiet={"q"}, noisy={"n"})


def test_quiet_trunk_beside_a_noisy_one_keeps_its_distance():
    channel = quiet_beside_noisy(rules.QUIET_OVERLAP - rules.GRID)
    assert abs(channel.trunks["q"].track - channel.trunks["n"].track) >= rules.QUIET_TRACKS


def test_quiet_trunk_just_clear_of_a_noisy_one_shares_its_track():
    channel = quiet_beside_noisy(rules.QUIET_OVERLAP)
    assert channel.trunks["q"].track == channel.trunks["n"].track == 0


def test_quiet_trunks_take_the_side_of_their_pins():
    channel = Channel("test")
    channel.pins = [Pin("q", 0, 0, "high"), Pin("q", 4000, 0, "high"), Pin("n", 0, 0, "low"), Pin("n", 4000, 0, "low"),
                    Pin("VSS", 0, 0, "low"), Pin("VSS", 4000, 0, "high")]
    channel.assign({}, quiet={"q"}, noisy={"n"})
    # noisy nearest the row below, the ground between as a screen, quiet nearest the row above
    assert [channel.trunks[net].track for net in ("n", "VSS", "q")] == [0, 1, 2]


def test_short_trunk_is_lengthened():
    channel = Channel("test")
    channel.pins = [Pin("a", 0, 0, "low"), Pin("a", 10, 0, "high")]
    channel.assign({})
    assert channel.trunks["a"].x1 - channel.trunks["a"].x0 == rules.MIN_TRUNK


# ROWS

def test_row_at_the_limit_fits():
    devices = [mos(name, "nmos") for name in ("A", "B")]
    assert len(split_rows(devices, lambda row: 5 * len(row), limit=10)) == 1


def test_row_past_the_limit_splits():
    devices = [mos(name, "nmos") for name in ("A", "B")]
    assert len(split_rows(devices, lambda row: 5 * len(row) + 1, limit=10)) == 2


def test_rows_of_mixed_kinds():
    with pytest.raises(RimtasError, match="one kind"):
        Rows([mos("A", "nmos"), mos("B", "pmos")])


def test_empty_rows():
    with pytest.raises(RimtasError, match="at least one transistor"):
        Rows([])


# FLOORPLAN

class FakeBand:
    def __init__(self, tier):
        self.tier = tier

    def variants(self):
        return set()

    def least_width(self, shapes):
        return self.tier.width

    def tiers(self, shapes, limit):
        return [self.tier]

    def check(self, floorplan):
        pass

    def draw(self, canvas, floorplan):
        pass

    def owned(self):
        return set()


def fake_tier(name, well=False, up=(), down=()):
    tier = Tier(name, up=list(up), down=list(down), body=Box(0, 0, 2000, 1000))
    if well:
        tier.well = tier.implant = tier.body
    return tier


def test_pmos_rows_must_be_on_top():
    cell = Cell("fake", ["VDD", "VSS"], [])
    bands = [FakeBand(fake_tier("pmos0", well=True)), FakeBand(fake_tier("nmos0"))]
    with pytest.raises(RimtasError, match="PMOS rows must be the top bands"):
        Floorplan(cell, bands).plan_rows({}, 2000)


def tall_pmos(height):
    cell = Cell("fake", ["VDD", "VSS"], [])
    tier = fake_tier("pmos0", well=True)
    tier.body = tier.well = tier.implant = Box(0, 0, 2000, height)
    return Floorplan(cell, [FakeBand(fake_tier("nmos0")), FakeBand(tier)])


def test_pmos_row_at_the_tie_reach_is_planned():
    floorplan = tall_pmos(rules.TIE_REACH - rules.NTAP_GAP)
    floorplan.plan({})
    assert floorplan.tie_reach() == rules.TIE_REACH


def test_pmos_row_past_the_tie_reach_is_refused():
    with pytest.raises(RimtasError, match="below the n-tap"):
        tall_pmos(rules.TIE_REACH - rules.NTAP_GAP + rules.GRID).plan({})


def test_tie_reach_takes_the_lowest_of_two_pmos_rows_in_either_order():
    cell = Cell("fake", ["VDD", "VSS"], [])
    for heights in ((1000, 3000), (3000, 1000)):
        tiers = [fake_tier(f"pmos{index}", well=True) for index in range(2)]
        for tier, height in zip(tiers, heights):
            tier.body = tier.well = tier.implant = Box(0, 0, 2000, height)
        floorplan = Floorplan(cell, [FakeBand(fake_tier("nmos0")), *map(FakeBand, tiers)])
        floorplan.plan_rows({}, 2000)
        assert floorplan.tie_reach() == floorplan.ntap.y0 - tiers[0].implant.y0


def test_bottom_row_with_pins_downwards():
    cell = Cell("fake", ["VDD", "VSS"], [])
    bands = [FakeBand(fake_tier("low", down=[("n1", 100, 0)])), FakeBand(fake_tier("high"))]
    with pytest.raises(RimtasError, match="bottom row has pins towards a side with no channel"):
        Floorplan(cell, bands).plan_rows({}, 2000)


def test_port_that_reaches_no_device():
    cell = Cell("fake", ["VDD", "VSS", "OUT"], [])
    bands = [FakeBand(fake_tier("low", up=[("n1", 100, 900), ("n1", 1500, 900)])),
             FakeBand(fake_tier("high", down=[("VDD", 700, 100)]))]
    floorplan = Floorplan(cell, bands)
    floorplan.plan_rows({}, 2000)
    with pytest.raises(RimtasError, match="port OUT reaches no device"):
        floorplan.port_point("OUT")


def spined_floorplan(pinned=(), quiet=(), noisy=()):
    cell = Cell("fake", ["VDD", "VSS"], [])
    bands = [FakeBand(fake_tier("low", up=[("a", 100, 900), ("z", 500, 900)])),
             FakeBand(fake_tier("mid", down=[("a", 150, 100), ("z", 550, 100)], up=[("a", 200, 900), ("z", 600, 900)])),
             FakeBand(fake_tier("high", down=[("a", 250, 100), ("z", 650, 100)]))]
    floorplan = Floorplan(cell, bands, pinned=pinned, quiet=quiet, noisy=noisy)
    floorplan.plan_rows({}, 2000)
    return floorplan


def test_spines_in_name_order():
    spines = spined_floorplan().spines
    assert spines["a"] - spines["z"] == rules.SPINE_PITCH


def test_pinned_net_takes_the_spine_nearest_the_rows():
    spines = spined_floorplan(pinned={"z"}).spines
    assert spines["z"] - spines["a"] == rules.SPINE_PITCH


def test_quiet_net_takes_the_spine_nearest_the_rows():
    spines = spined_floorplan(quiet={"z"}).spines
    assert spines["z"] - spines["a"] == rules.SPINE_PITCH


def test_noisy_net_takes_the_spine_farthest_from_the_rows():
    spines = spined_floorplan(noisy={"a"}).spines
    assert spines["z"] - spines["a"] == rules.SPINE_PITCH


def test_floorplan_without_bands():
    with pytest.raises(RimtasError, match="no bands"):
        Floorplan(Cell("fake", ["VDD", "VSS"], []), [])


def test_floorplan_without_supply_port():
    with pytest.raises(RimtasError, match="lacks the ports VDD"):
        Floorplan(Cell("fake", ["VSS"], [mos("A", "nmos")]), [Rows([mos("A", "nmos")])])


def test_pmos_bulk_off_the_supply():
    device = Device("MP_0", "pmos", {"d": "a", "g": "b", "s": "VDD", "b": "a"}, 1000, 130)
    with pytest.raises(RimtasError, match="every PMOS shares the n-well on VDD"):
        Floorplan(Cell("fake", ["VDD", "VSS"], [device]), [Rows([device])])


# NETLIST

def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_cap_cmim_reads(tmp_path):
    path = write(tmp_path, ".subckt hold TOP VSS\nXC_0 TOP VSS cap_cmim w=10u l=12u\n.ends\n")
    device = netlist.read_cell(path, "hold").devices[0]
    assert (device.kind, device.nets, device.w, device.l) == ("cmim", {"top": "TOP", "bottom": "VSS"}, 10000, 12000)


def test_cap_cmim_with_three_nets(tmp_path):
    path = write(tmp_path, ".subckt hold TOP VSS\nXC_0 TOP VSS VSS cap_cmim w=10u l=12u\n.ends\n")
    with pytest.raises(RimtasError, match="needs two nets"):
        netlist.read_cell(path, "hold")


def test_cap_cmim_without_length(tmp_path):
    path = write(tmp_path, ".subckt hold TOP VSS\nXC_0 TOP VSS cap_cmim w=10u\n.ends\n")
    with pytest.raises(RimtasError, match="has no l="):
        netlist.read_cell(path, "hold")


def test_cap_cmim_garbled_width(tmp_path):
    path = write(tmp_path, ".subckt hold TOP VSS\nXC_0 TOP VSS cap_cmim w=ten l=12u\n.ends\n")
    with pytest.raises(RimtasError, match="cannot read the size 'ten'"):
        netlist.read_cell(path, "hold")


def test_drawn_cell_nets_follow_its_ports():
    cell = netlist.read_cell(CASES / "buffer_loaded.spice", "buffer_loaded", drawn=("two_inverters",))
    placed = next(device for device in cell.devices if device.kind == "cell")
    assert placed.cell == "two_inverters"
    assert placed.nets == {"VDD": "VDD", "VSS": "VSS", "A": "A", "Y": "Y"}


def test_drawn_cell_with_a_net_too_few(tmp_path):
    text = (CASES / "buffer_loaded.spice").read_text().replace("Xbuf VDD VSS A Y two_inverters", "Xbuf VDD VSS A two_inverters")
    with pytest.raises(RimtasError, match="gives 3 nets to two_inverters, which has 4 ports"):
        netlist.read_cell(write(tmp_path, text), "buffer_loaded", drawn=("two_inverters",))


def test_drawn_cell_not_in_the_file():
    with pytest.raises(RimtasError, match="no .subckt other_cell"):
        netlist.read_cell(CASES / "buffer_loaded.spice", "buffer_loaded", drawn=("other_cell",))


# PROBE

def test_cap_cmim_variant():
    variant = Variant("cmim", 10000, 12000)
    assert variant.generator == "cap_cmim"
    assert variant.parameters(ports=True) == {"w": 10.0, "l": 12.0, "nx": 1, "ny": 1, "guard": 0, "doports": 1}
    assert variant.span == PITCH + 12000


def test_probe_leaves_room_for_a_capacitor():
    variants = [Variant("cmim", 30000, 30000), Variant("nmos", 1000, 130, "top")]
    canvas, origins = probe_tcl(variants)
    assert origins == [0, PITCH + 30000]
    assert "magic::gencell sg13g2::cap_cmim probe0 w 30.0 l 30.0 nx 1 ny 1 guard 0 doports 1" in canvas.tcl()


def test_unknown_device_kind():
    with pytest.raises(RimtasError, match="no kit generator for a device of kind 'rppd'"):
        Variant("rppd", 1000, 1000).generator


def test_capacitor_probe_without_its_top_label():
    layout = db.Layout()
    top = layout.create_cell("probe")
    metal5, text5 = layout.layer(*rules.METALS["m5"]), layout.layer(rules.METALS["m5"][0], rules.TEXT)
    top.shapes(metal5).insert(db.DBox(0, 0, 6, 6))
    top.shapes(text5).insert(db.DText("C2", 3, 3))
    with pytest.raises(RimtasError, match="drew no metal under C1"):
        measure(layout, top, Variant("cmim", 5000, 5000), 0)


def test_capacitor_pins_lie_on_metal5_and_topmetal1():
    layout = db.Layout()
    top = layout.create_cell("probe")
    for metal, label, box in (("m5", "C2", db.DBox(0, 0, 6, 6)), ("m6", "C1", db.DBox(1, 1, 5, 5))):
        top.shapes(layout.layer(*rules.METALS[metal])).insert(box)
        top.shapes(layout.layer(rules.METALS[metal][0], rules.TEXT)).insert(db.DText(label, 3, 3))
    shape = measure(layout, top, Variant("cmim", 5000, 5000), 0)
    assert shape.layers == {"C1": "m6", "C2": "m5"}
    assert shape.pins["C1"] == Box(1000, 1000, 5000, 5000)


# INSTANCES

def test_instance_tcl():
    canvas = Canvas("parent")
    canvas.read_gds("/build/gds/two_inverters.gds")
    canvas.instance("two_inverters", "buf", 1000, 2003)
    lines = canvas.tcl().splitlines()
    assert lines.index("gds readonly true") < lines.index("gds read /build/gds/two_inverters.gds") < lines.index("load parent", 2)
    assert "getcell two_inverters child 0 0 parent 1.000um 2.005um" in lines
    assert lines[lines.index("getcell two_inverters child 0 0 parent 1.000um 2.005um") + 1] == "identify buf"


def pin_cell(path, gap):
    """A cell with pin P on Metal2 and another Metal2 shape gap nm below it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("walled")
    metal2, text2 = layout.layer(*rules.METALS["m2"]), layout.layer(rules.METALS["m2"][0], rules.TEXT)
    top.shapes(metal2).insert(db.Box(0, 2000, 200, 2500))
    top.shapes(text2).insert(db.Text("P", 100, 2250))
    top.shapes(metal2).insert(db.Box(100 + 100 + gap, 0, 1000, 400))
    top.shapes(layout.layer(*rules.METAL1)).insert(db.Box(-500, -500, 1500, 3000))
    layout.write(str(path))
    return instance.read_drawn(path, "walled")


def test_lead_at_the_least_space_is_clear(tmp_path):
    drawn = pin_cell(tmp_path / "walled.gds", rules.MN_B)
    tier = instance.Instance(drawn, "inst", side="bottom").tier()
    assert [net for net, *_ in tier.down] == ["P"]


def test_lead_a_grid_step_closer_is_walled_in(tmp_path):
    drawn = pin_cell(tmp_path / "walled.gds", rules.MN_B - rules.GRID)
    with pytest.raises(RimtasError, match="pin P of walled is walled in on Metal2 towards the bottom edge"):
        instance.Instance(drawn, "inst", side="bottom").tier()


def test_walled_lead_turns_to_the_other_edge(tmp_path):
    drawn = pin_cell(tmp_path / "walled.gds", rules.MN_B - rules.GRID)
    tier = instance.Instance(drawn, "inst").tier()
    assert [net for net, *_ in tier.up] == ["P"] and not tier.down


def test_instance_of_a_missing_gds(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        instance.read_drawn(tmp_path / "absent.gds", "two_inverters")


def test_instance_of_a_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(RimtasError, match="cannot read"):
        instance.read_drawn(path, "two_inverters")


def test_instance_with_an_unknown_pin(tmp_path):
    drawn = pin_cell(tmp_path / "walled.gds", rules.MN_B)
    with pytest.raises(RimtasError, match="walled has no pins Q"):
        instance.Instance(drawn, "inst", nets={"Q": "n1"})


# TOOLS

def test_compare_without_netgen(monkeypatch, tmp_path):
    monkeypatch.setattr(check.shutil, "which", lambda name: None)
    with pytest.raises(RimtasError, match="netgen is not on PATH"):
        check.compare(tmp_path / "a.spice", CASES / "two_inverters.spice", "two_inverters", tmp_path)


def test_check_of_a_missing_gds(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        check.magic_check(tmp_path / "absent.gds", "two_inverters", tmp_path)


# DRAWN CASES

def test_flat_rows_take_the_lower_drawing(tmp_path):
    device = Device("M1_0", "nmos", {"d": "n1", "g": "n2", "s": "VSS", "b": "VSS"}, 1000, 2000)
    shapes = probe({Variant("nmos", 1000, 2000, "top", turned) for turned in (False, True)}, tmp_path)
    narrow, low = choose_variant(device, shapes, "top"), choose_variant(device, shapes, "top", flat=True)
    assert narrow.turned and not low.turned
    assert shapes[low].body.height < shapes[narrow].body.height


def test_mos_rows_only_cell_is_clean(tmp_path):
    cell = netlist.read_cell(CASES / "two_inverters.spice", "two_inverters")
    gds = draw_layout(two_rows(cell), tmp_path)
    errors, extracted = check.magic_check(gds, "two_inverters", tmp_path)
    assert errors == 0
    assert check.compare(extracted, CASES / "two_inverters.spice", "two_inverters", tmp_path)


def test_placed_cell_is_clean(tmp_path):
    inner = netlist.read_cell(CASES / "two_inverters.spice", "two_inverters")
    drawn = instance.read_drawn(draw_layout(two_rows(inner), tmp_path), "two_inverters")
    cell = netlist.read_cell(CASES / "buffer_loaded.spice", "buffer_loaded", drawn=("two_inverters",))
    placed = next(device for device in cell.devices if device.kind == "cell")
    bands = [Rows([device for device in cell.devices if device.kind == "nmos"]),
             instance.Instance(drawn, placed.name, nets=placed.nets),
             Rows([device for device in cell.devices if device.kind == "pmos"])]
    gds = draw_layout(Floorplan(cell, bands), tmp_path)
    errors, extracted = check.magic_check(gds, "buffer_loaded", tmp_path)
    assert errors == 0
    assert check.compare(extracted, CASES / "buffer_loaded.spice", "buffer_loaded", tmp_path)
