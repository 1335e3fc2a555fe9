"""Bridge stage"""

import shutil
import subprocess

import pytest

from conftest import ROOT, merged_region, microns, parse_spice, refused
from minrect.cells import CATALOGUE, build
from minrect.stages import bridge_stage


PORTS = ["x", "y", "vl", "vh"]

# First-cut sizes of the catalogue cell
FIRST_CUT = {"name": "bridge_stage", "wn": 1.0, "wp": 2.0, "l": 0.13, "fingers": 10}

# Figure 1(a): M1 and M2 NMOS to vl, M3 and M4 PMOS to vh, drains on x and y, gates crossed
FIGURE = [
    ("sg13_lv_nmos", ("x", "y", "vl", "vl"), 10.0, 0.13, 10),
    ("sg13_lv_nmos", ("y", "x", "vl", "vl"), 10.0, 0.13, 10),
    ("sg13_lv_pmos", ("x", "y", "vh", "vh"), 20.0, 0.13, 10),
    ("sg13_lv_pmos", ("y", "x", "vh", "vh"), 20.0, 0.13, 10),
]


def make_netlist(schematics, output, name):
    """Run make's xschem rule on one schematic and return its exit code and output"""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the PATH: the bridge stage's schematic cannot be netlisted, "
                    "so its comparison with the generator cannot run")
    command = ["make", "--no-print-directory", f"SCHEMATIC_DIR={schematics}", f"XSCHEM_DIR={output}",
               str(output / f"{name}.spice")]
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The xschem netlist of xschem/bridge_stage.sch, written at test time"""
    output = tmp_path_factory.mktemp("xschem")
    code, _ = make_netlist(ROOT / "xschem", output, "bridge_stage")
    assert code == 0, "make could not netlist xschem/bridge_stage.sch"
    text = (output / "bridge_stage.spice").read_text()
    print(text)
    return parse_spice(text)


def devices(circuit):
    """Model, nets, W and L in um and fingers of each device, in a fixed order"""
    found = []
    for device in circuit["devices"]:
        params = device["params"]
        found.append((device["model"], tuple(device["terminals"]), round(microns(params["w"]), 6),
                      round(microns(params["l"]), 6), int(params["ng"])))
    return sorted(found)


def test_schematic_ports(schematic):
    print("schematic subcircuits:", list(schematic))
    assert list(schematic) == ["bridge_stage"]
    assert schematic["bridge_stage"]["ports"] == PORTS


def test_schematic_devices_match_generator(schematic):
    drawn = parse_spice(build("bridge_stage").to_spice())["bridge_stage"]
    drawn_devices, schematic_devices = devices(drawn), devices(schematic["bridge_stage"])
    print("generator:", drawn_devices)
    print("schematic:", schematic_devices)
    assert len(schematic_devices) == 4
    assert schematic_devices == drawn_devices

    # Allow m only as the kit symbol's m=1
    for device in schematic["bridge_stage"]["devices"]:
        assert device["params"].get("m", "1") == "1", f"schematic device with m: {device}"


def test_generator_follows_figure():
    cell = build("bridge_stage")
    circuit = parse_spice(cell.to_spice())
    print(cell.to_spice())
    assert list(circuit) == ["bridge_stage"]
    assert [port.name for port in cell.ports] == PORTS
    assert circuit["bridge_stage"]["ports"] == PORTS
    assert devices(circuit["bridge_stage"]) == sorted(FIGURE)
    assert [device.name for device in cell.devices] == ["M1", "M2", "M3", "M4"]


def test_ports_on_metal():
    layers = {port.name: port.rect.layer for port in build("bridge_stage").ports}
    print("port layers:", layers)
    assert layers == {"x": "m3", "y": "m3", "vl": "m2", "vh": "m2"}


def test_build_products_have_their_own_names():
    # Check that no two catalogue cells write a layout of the same name
    writer = {}
    for name in CATALOGUE:
        cell = build(name)
        for written in [cell.name] + [child.name for child in cell.children()]:
            assert written not in writer, f"{name} and {writer[written]} both write {written}.mag"
            writer[written] = name
    children = [child.name for child in build("bridge_stage").children()]
    print(f"{len(writer)} layouts written; bridge_stage children: {children or 'none, both pairs are painted in'}")
    assert not set(children) & set(CATALOGUE)




def ring_hole(ring):
    import klayout.db as db
    assert ring.count() == 1, f"{ring.count()} tap polygons, not one ring"
    polygon = next(ring.each())
    assert polygon.holes() == 1, f"the tap ring has {polygon.holes()} holes"
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


@pytest.mark.parametrize("sizes", [
    FIRST_CUT,
    {"name": "stage_small", "wn": 0.5, "wp": 1.0, "l": 0.13, "fingers": 2},
    {"name": "stage_medium", "wn": 1.0, "wp": 1.5, "l": 0.35, "fingers": 4},
], ids=["first_cut", "small", "medium"])
def test_rings_enclose_pairs(sizes):
    cell = bridge_stage(**sizes)
    nmos_rows, pmos_rows = merged_region(cell, {"ndiff", "nfet"}), merged_region(cell, {"pdiff", "pfet"})
    ptap, ntap, nwell = merged_region(cell, {"ptap"}), merged_region(cell, {"ntap"}), merged_region(cell, {"nwell"})
    print(f"{cell.name}: NMOS rows {nmos_rows.bbox()}, p-tap ring {ptap.bbox()}, "
          f"PMOS rows {pmos_rows.bbox()}, n-tap ring {ntap.bbox()}, NWell {nwell.bbox()}")

    # Check each pair's rows in the hole of its own ring, and not in the other's
    assert (nmos_rows - ring_hole(ptap)).is_empty(), "an NMOS row lies outside the p-tap ring"
    assert (pmos_rows - ring_hole(ntap)).is_empty(), "a PMOS row lies outside the n-tap ring"
    assert (nmos_rows & ring_hole(ntap)).is_empty() and (pmos_rows & ring_hole(ptap)).is_empty()

    # Check the NWell over the whole n-tap ring and clear of the p-tap ring and NMOS rows
    import klayout.db as db
    assert (db.Region(ntap.bbox()) - nwell).is_empty(), "the NWell does not cover the n-tap ring"
    assert (nwell & (ptap + nmos_rows)).is_empty(), "the NWell reaches the p-tap ring or an NMOS row"


def test_sizes_reach_the_netlist():
    circuit = parse_spice(bridge_stage("stage_small", wn=0.5, wp=1.0, l=0.35, fingers=2).to_spice())
    found = devices(circuit["stage_small"])
    print(found)
    assert [(model, w, l, ng) for model, _, w, l, ng in found] == [
        ("sg13_lv_nmos", 1.0, 0.35, 2), ("sg13_lv_nmos", 1.0, 0.35, 2),
        ("sg13_lv_pmos", 2.0, 0.35, 2), ("sg13_lv_pmos", 2.0, 0.35, 2)]


@pytest.mark.parametrize("sizes, words", [
    ({"fingers": 3}, ["fingers per device", "even"]),
    ({"l": 0.12}, ["L", "Gat.a"]),
    ({"wn": float("nan")}, ["W per finger", "nan"]),
    ({"name": "bridge stage"}, ["cell name", "refused"]),
    ({"kit": "nokit"}, ["'nokit'"]),
], ids=lambda value: str(value))
def test_refused(sizes, words):
    refused(lambda: bridge_stage(**(FIRST_CUT | sizes)), *words)


def test_missing_symbol_fails_the_build(tmp_path):
    # Swap one kit symbol for one that does not exist; xschem itself still exits 0
    source = (ROOT / "xschem" / "bridge_stage.sch").read_text()
    assert "sg13g2_pr/sg13_lv_pmos.sym" in source
    schematics = tmp_path / "sch"
    schematics.mkdir()
    (schematics / "broken_stage.sch").write_text(source.replace("sg13_lv_pmos.sym", "sg13_lv_nosuch.sym"))
    code, output = make_netlist(schematics, tmp_path / "out", "broken_stage")
    assert code != 0
    assert "xschem found no symbol" in output
    assert not (tmp_path / "out" / "broken_stage.spice").exists()


def test_garbled_schematic_fails_the_build(tmp_path):
    schematics = tmp_path / "sch"
    schematics.mkdir()
    (schematics / "garbled.sch").write_text("this is not an xschem schematic\n")
    code, output = make_netlist(schematics, tmp_path / "out", "garbled")
    assert code != 0
    assert "xschem wrote no .subckt garbled" in output


def test_free_spans_keep_metal2_space():
    from minrect.cell import Cell
    from minrect.stages import free_spans
    space = 210
    cell = Cell("spans")
    cell.paint("m2", 1000, -500, 1200, 500)

    # Check the stretches on either side of a riser across the band
    spans = free_spans(cell, "m2", 0, 3000, -100, 100, 145)
    print("riser across the band:", spans)
    assert spans == [(145, 1000 - space - 145), (1200 + space + 145, 3000 - 145)]

    # Check a riser ending exactly Mn.b above the band, then one grid step closer
    for gap, blocked in ((space, False), (space - 5, True)):
        probe = Cell("spans")
        probe.paint("m2", 1000, 100 + gap, 1200, 900)
        spans = free_spans(probe, "m2", 0, 3000, -100, 100, 145)
        print(f"riser {gap} nm above the band: {spans}")
        assert (spans != [(145, 2855)]) == blocked


@pytest.mark.parametrize("tap_top, row_top", [(2620, 1000), (1000, 2620)], ids=["tap_sets", "row_sets"])
def test_pmos_rise_takes_the_larger_space(tap_top, row_top):
    from minrect.cell import Cell
    from minrect.rules import rule
    from minrect.stages import pmos_rise
    nmos, pmos = Cell("n"), Cell("p")
    nmos.paint("ptap", 0, tap_top - 300, 1000, tap_top)
    nmos.paint("ndiff", 0, 0, 1000, row_top)
    pmos.paint("nwell", 0, -2530, 1000, 0)
    rise = pmos_rise(nmos, pmos)
    well_bottom = rise - 2530
    print(f"tap top {tap_top}, row top {row_top}: NWell bottom at {well_bottom} nm")
    assert well_bottom == max(tap_top + rule("NBL.f"), row_top + rule("NBL.e"))


def test_no_room_is_refused():
    from minrect.cell import Cell
    from minrect.stages import link_straps, tie_source
    cell = Cell("crowded")
    strap = cell.paint("m1", 0, 0, 3000, 290)
    refused(lambda: link_straps(cell, strap, strap.moved(0, 5000), [], 145, 250), "crowded", "Mn.b")

    # Put Metal2 just inside Mn.b of the rail over the ring's bottom side
    ring = cell.paint("m1", 0, -800, 3000, -540)
    cell.paint("m2", 0, -670 + 145 + 205, 3000, -100)
    refused(lambda: tie_source(cell, strap, ring, 145), "crowded", "rail", "Mn.b")
