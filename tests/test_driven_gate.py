"""Driven-gate block, gate drivers and their symbols"""

import re

import pytest

from conftest import ROOT, microns, parse_spice
from minrect.models.driver import cmim
from test_stages import make_netlist


DRIVER_PORTS = {
    "gate_driver_n": ["x", "y", "vb", "gx", "gy", "vl"],
    "gate_driver_p": ["x", "y", "vb", "gx", "gy", "vh"],
    "gate_driver_nb": ["x", "y", "vb", "gx", "gy", "vl", "kx", "ky"],
    "gate_driver_pb": ["x", "y", "vb", "gx", "gy", "vh", "kx", "ky"],
}
CLAMP_PORTS = {"negative_clamp": ["x", "y", "kx", "ky", "gnd"], "positive_clamp": ["x", "y", "kx", "ky", "vh"]}
SYMBOL_PINS = {
    **DRIVER_PORTS,
    **CLAMP_PORTS,
    "bias_chain": ["vdc", "v3", "v2", "v1", "gnd", "vbn1", "vbn2", "vbn3", "vbn4", "vbp1", "vbp2", "vbp3", "vbp4"],
    "driven_gate_rectifier": ["rf_p", "rf_n", "vdc", "gnd"],
}

# Nominal coupling capacitors at cap_typ, and how far the drawn value may lie from them
NOMINAL = {"gate_driver_n": 150e-15, "gate_driver_p": 220e-15, "gate_driver_nb": 150e-15, "gate_driver_pb": 220e-15,
           "negative_clamp": 150e-15, "positive_clamp": 150e-15, "cr": 1e-12}
TOLERANCE = 0.01

RAILS = ["gnd", "v1", "v2", "v3", "vdc"]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """xschem netlists of the block and of both drivers, written at test time"""
    output = tmp_path_factory.mktemp("xschem")
    found = {}
    for name in (*DRIVER_PORTS, *CLAMP_PORTS, "driven_gate_rectifier"):
        code, _ = make_netlist(ROOT / "xschem", output, name)
        assert code == 0, f"make could not netlist xschem/{name}.sch"
        text = (output / f"{name}.spice").read_text()
        print(text)
        found[name] = parse_spice(text)
    return found


def capacitance(device, corner="typ"):
    width = float(device["params"]["w"])
    length = float(device["params"]["l"])
    return cmim(width, length, corner)


def symbol_pins(name):
    """Pin names of a symbol in the order of their sim_pinnumber"""
    text = (ROOT / "xschem" / f"{name}.sym").read_text()
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+) dir=\w+ sim_pinnumber=(\d+)\}", text, re.M)
    boxes = re.findall(r"^B 5 ", text, re.M)
    assert len(pins) == len(boxes), f"{name}.sym has a pin without a sim_pinnumber"
    return [pin for pin, _ in sorted(pins, key=lambda pin: int(pin[1]))]


@pytest.mark.parametrize("name", list(SYMBOL_PINS))
def test_symbol_pin_order(name):
    pins = symbol_pins(name)
    print(name, pins)
    assert pins == SYMBOL_PINS[name]


@pytest.mark.parametrize("name, model", [("gate_driver_n", "sg13_lv_nmos"), ("gate_driver_p", "sg13_lv_pmos"),
                                         ("gate_driver_nb", "sg13_lv_nmos"), ("gate_driver_pb", "sg13_lv_pmos")])
def test_driver_follows_interface(netlists, name, model):
    circuit = netlists[name][name]
    assert circuit["ports"] == DRIVER_PORTS[name]
    rail = DRIVER_PORTS[name][5]
    caps = [device for device in circuit["devices"] if device["model"] == "cap_cmim"]
    pairs = [device for device in circuit["devices"] if device["model"] == model]
    assert len(caps) == 2 and len(pairs) == 2 and len(circuit["devices"]) == 4

    # C1 from y to gx and C2 from x to gy, top plate first, both at the nominal value
    assert sorted(tuple(device["terminals"]) for device in caps) == [("x", "gy"), ("y", "gx")]
    for device in caps:
        value = capacitance(device)
        print(f"{name} {device['terminals']}: {value * 1e15:.2f} fF at cap_typ")
        assert value == pytest.approx(NOMINAL[name], rel=TOLERANCE)

    # M1 from vb to gx with its gate on gy (kx when boosted), M2 the mirror image, bodies on the rail
    gate_x, gate_y = ("kx", "ky") if name.endswith("b") else ("gy", "gx")
    assert sorted(tuple(device["terminals"]) for device in pairs) == sorted([("vb", gate_x, "gx", rail),
                                                                              ("vb", gate_y, "gy", rail)])
    sizes = {(device["params"]["w"], device["params"]["l"], device["params"]["ng"]) for device in pairs}
    print(name, "pair W, L, fingers:", sizes)
    assert len(sizes) == 1


@pytest.mark.parametrize("name, model", [("negative_clamp", "sg13_lv_nmos"), ("positive_clamp", "sg13_lv_pmos")])
def test_clamp_follows_interface(netlists, name, model):
    circuit = netlists[name][name]
    assert circuit["ports"] == CLAMP_PORTS[name]
    rail = CLAMP_PORTS[name][4]
    caps = [device for device in circuit["devices"] if device["model"] == "cap_cmim"]
    diodes = [device for device in circuit["devices"] if device["model"] == model]
    assert len(caps) == 2 and len(diodes) == 2 and len(circuit["devices"]) == 4

    # C1 from x to kx and C2 from y to ky, each node held at the rail by a diode
    # with its gate on its drain
    assert sorted(tuple(device["terminals"]) for device in caps) == [("x", "kx"), ("y", "ky")]
    for device in caps:
        print(f"{name} {device['terminals']}: {capacitance(device) * 1e15:.2f} fF at cap_typ")
        assert capacitance(device) == pytest.approx(NOMINAL[name], rel=TOLERANCE)
    assert sorted(tuple(device["terminals"]) for device in diodes) == [("kx", "kx", rail, rail),
                                                                       ("ky", "ky", rail, rail)]
    sizes = {(device["params"]["w"], device["params"]["l"], device["params"]["ng"]) for device in diodes}
    print(f"{name} diode W, L, fingers:", sizes)
    assert len(sizes) == 1


def stage_nets(stage):
    x, y = ("rf_p", "rf_n") if stage == 1 else (f"x{stage}", f"y{stage}")
    return x, y, RAILS[stage - 1], RAILS[stage]


def test_block_ports_and_device_count(netlists):
    circuits = netlists["driven_gate_rectifier"]
    block = circuits["driven_gate_rectifier"]
    print("subcircuits:", list(circuits))
    assert block["ports"] == ["rf_p", "rf_n", "vdc", "gnd"]
    models = [device["model"] for device in block["devices"]]
    assert models.count("sg13_lv_nmos") == 8
    assert models.count("sg13_lv_pmos") == 8
    assert models.count("cap_cmim") == 6
    assert models.count("gate_driver_nb") == 4
    assert models.count("gate_driver_n") == 0
    assert models.count("gate_driver_pb") == 4
    assert models.count("gate_driver_p") == 0
    assert models.count("negative_clamp") == 1
    assert models.count("positive_clamp") == 1
    assert models.count("bias_chain") == 1
    assert len(models) == 33


@pytest.mark.parametrize("stage", [1, 2, 3, 4])
def test_block_stage(netlists, stage):
    block = netlists["driven_gate_rectifier"]["driven_gate_rectifier"]
    x, y, low, high = stage_nets(stage)
    found = {(device["model"], tuple(device["terminals"])): device for device in block["devices"]}
    expected = {
        ("sg13_lv_nmos", (x, f"gnx{stage}", low, low)): (10.0, 0.13, 10),
        ("sg13_lv_nmos", (y, f"gny{stage}", low, low)): (10.0, 0.13, 10),
        ("sg13_lv_pmos", (x, f"gpx{stage}", high, high)): (20.0, 0.13, 10),
        ("sg13_lv_pmos", (y, f"gpy{stage}", high, high)): (20.0, 0.13, 10),
    }
    for key, (width, length, fingers) in expected.items():
        assert key in found, f"stage {stage}: no {key}"
        params = found[key]["params"]
        assert (microns(params["w"]), microns(params["l"]), int(params["ng"])) == (width, length, fingers)

    # Each driver sits on the stage's own x and y, its tap and its rail. The NMOS driver
    # takes its clamp gates from x and y of the stage above, the PMOS driver from the
    # stage below, which for the edge stages are x5 and y5 above vdc and x0 and y0 below gnd.
    above = stage_nets(stage + 1)[:2] if stage < 4 else ("x5", "y5")
    below = stage_nets(stage - 1)[:2] if stage > 1 else ("x0", "y0")
    n_driver = ("gate_driver_nb", (x, y, f"vbn{stage}", f"gnx{stage}", f"gny{stage}", low) + above)
    p_driver = ("gate_driver_pb", (x, y, f"vbp{stage}", f"gpx{stage}", f"gpy{stage}", high) + below)
    print(f"stage {stage}:", n_driver, p_driver)
    assert n_driver in found
    assert p_driver in found

    # Cr from rf_p to x and from rf_n to y on stages 2 to 4 only
    couplers = [device for device in block["devices"] if device["model"] == "cap_cmim"
                and device["terminals"][1] in (x, y)]
    if stage == 1:
        assert couplers == []
    else:
        assert sorted(tuple(device["terminals"]) for device in couplers) == [("rf_n", y), ("rf_p", x)]
        for device in couplers:
            print(f"Cr {device['terminals']}: {capacitance(device) * 1e15:.1f} fF at cap_typ")
            assert capacitance(device) == pytest.approx(NOMINAL["cr"], rel=TOLERANCE)


def test_block_bias_chain(netlists):
    block = netlists["driven_gate_rectifier"]["driven_gate_rectifier"]
    chains = [device for device in block["devices"] if device["model"] == "bias_chain"]
    assert len(chains) == 1
    assert chains[0]["terminals"] == SYMBOL_PINS["bias_chain"]


def test_block_makes_the_outer_nodes_from_rf_p_and_rf_n(netlists):
    block = netlists["driven_gate_rectifier"]["driven_gate_rectifier"]
    clamps = [(device["model"], device["terminals"]) for device in block["devices"] if device["model"] in CLAMP_PORTS]
    print(clamps)
    assert sorted(clamps) == [("negative_clamp", ["rf_p", "rf_n", "x0", "y0", "gnd"]),
                              ("positive_clamp", ["rf_p", "rf_n", "x5", "y5", "vdc"])]


def test_block_carries_its_cells(netlists):
    # The block's netlist holds each cell that it uses as netlisted on its own
    circuits = netlists["driven_gate_rectifier"]
    for name in ("gate_driver_nb", "gate_driver_pb", *CLAMP_PORTS):
        print(name, circuits[name])
        assert circuits[name] == netlists[name][name]
    assert "gate_driver_n" not in circuits and "gate_driver_p" not in circuits
