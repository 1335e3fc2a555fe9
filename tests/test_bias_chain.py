"""Bias chain characterisation"""

import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from minrect.post import chain
from minrect.post.chain import ChainError


def test_committed_decks_are_the_generators():
    for name, text in (("bias_chain.sp", chain.dc_deck()), ("bias_chain_ramp.sp", chain.ramp_deck())):
        committed = (ROOT / "benches" / name).read_text()
        assert committed == text, f"benches/{name} is stale: run python3 -m minrect.post.chain --write-deck benches"


def test_schematic_netlists_with_the_ports_in_order():
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on the path, so the schematic cannot be netlisted")
    result = subprocess.run(["make", "-s", "build/xschem/bias_chain.spice"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / "build" / "xschem" / "bias_chain.spice").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    print(header)
    assert header.split()[2:] == list(chain.PORTS)
    models = {[word for word in line.split() if "=" not in word][-1] for line in text.splitlines() if line.startswith("X")}
    print("models:", sorted(models))
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}


# The chain current against a hand calculation, with resistors in place of the chain

STAND_IN = """* stand-in: 10 Mohm from vdc to gnd, 5 Mohm from vdc to v3, 1 Mohm from v1 to v2,
* and each tap 0.05 (NMOS) or 0.03 (PMOS) times vdc from its stage rail through a controlled source
.subckt bias_chain vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4
R1 vdc gnd 10meg
R2 vdc v3 5meg
R3 v2 v1 1meg
E1 vbn1 gnd vdc gnd 0.05
E2 vbn2 v1 vdc gnd 0.05
E3 vbn3 v2 vdc gnd 0.05
E4 vbn4 v3 vdc gnd 0.05
E5 v1 vbp1 vdc gnd 0.03
E6 v2 vbp2 vdc gnd 0.03
E7 v3 vbp3 vdc gnd 0.03
E8 vdc vbp4 vdc gnd 0.03
.ends bias_chain
"""


def hand_current(vdc):
    """Power of the stand-in's resistors divided by vdc"""
    power = vdc ** 2 / 10e6 + (0.25 * vdc) ** 2 / 5e6 + (0.25 * vdc) ** 2 / 1e6
    return power / vdc


def test_chain_current_against_resistors(tmp_path):
    (tmp_path / "bias_chain.spice").write_text(STAND_IN)
    (tmp_path / "corner.spi").write_text(".temp 27\n")
    (tmp_path / "bias_chain.sp").write_text(chain.dc_deck())
    result = subprocess.run(["ngspice", "-b", "bias_chain.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    table = chain.dc_table(chain.read_dc(tmp_path / chain.DC_FILE))
    for supply, (values, current) in table.items():
        print(f"vdc {supply:g} V: measured {current * 1e9:.3f} nA, hand {hand_current(supply) * 1e9:.3f} nA")
        assert current == pytest.approx(hand_current(supply), rel=1e-4)
        for name, value in values.items():
            expected = supply * (0.05 if name.startswith("vos_n") else 0.03)
            assert value == pytest.approx(expected, abs=1e-6), name


# Reading the DC file

def write_dc(path, drop=None, garble=None):
    lines = [f"points {len(chain.SUPPLIES)}"]
    for index, supply in enumerate(chain.SUPPLIES):
        for node in chain.PORTS:
            if node != "gnd":
                lines.append(f"{index} {supply:g} v {node} {supply / 2:g}")
        for port in chain.FRACTIONS:
            lines.append(f"{index} {supply:g} i {port} -1e-9")
    if drop is not None:
        lines = [line for line in lines if line != drop]
    if garble is not None:
        lines[garble] = lines[garble].replace(" v ", " v x ")
    path.write_text("\n".join(lines) + "\n")


def test_dc_file_read_whole(tmp_path):
    write_dc(tmp_path / "dc.txt")
    points = chain.read_dc(tmp_path / "dc.txt")
    print(f"{len(points)} supply points read")
    assert sorted(points) == sorted(chain.SUPPLIES)


def test_missing_dc_file_fails(tmp_path):
    with pytest.raises(ChainError, match="did not write it"):
        chain.read_dc(tmp_path / "dc.txt")


def test_dc_file_missing_a_value_fails(tmp_path):
    write_dc(tmp_path / "dc.txt", drop="1 1 v vbp3 0.5")
    with pytest.raises(ChainError, match=r"no v\(vbp3\) at vdc = 1 V"):
        chain.read_dc(tmp_path / "dc.txt")


def test_garbled_dc_file_fails(tmp_path):
    write_dc(tmp_path / "dc.txt", garble=5)
    with pytest.raises(ChainError, match="garbled"):
        chain.read_dc(tmp_path / "dc.txt")


def test_dc_file_with_a_number_that_is_not_finite_fails(tmp_path):
    write_dc(tmp_path / "dc.txt")
    text = (tmp_path / "dc.txt").read_text().replace("0 0.9 v vbn1 0.45", "0 0.9 v vbn1 nan")
    (tmp_path / "dc.txt").write_text(text)
    with pytest.raises(ChainError, match="garbled"):
        chain.read_dc(tmp_path / "dc.txt")


def test_empty_dc_file_fails(tmp_path):
    (tmp_path / "dc.txt").write_text("")
    with pytest.raises(ChainError, match="does not begin"):
        chain.read_dc(tmp_path / "dc.txt")


# Offsets and picks

def test_offsets_from_node_voltages():
    voltages = {"vdc": 1.0, "v3": 0.75, "v2": 0.5, "v1": 0.25,
                "vbn1": 0.15, "vbn2": 0.41, "vbn3": 0.67, "vbn4": 0.93,
                "vbp1": 0.1, "vbp2": 0.34, "vbp3": 0.58, "vbp4": 0.82}
    values = chain.offsets(voltages)
    print({name: round(value, 3) for name, value in values.items()})
    assert [round(value, 6) for value in values.values()] == [0.15, 0.16, 0.17, 0.18, 0.15, 0.16, 0.17, 0.18]


def test_largest_and_least_in_both_orders():
    for values in ({"tt": 20e-9, "ff_hot": 58e-9}, {"ff_hot": 58e-9, "tt": 20e-9}):
        print(values)
        assert chain.largest(values) == ("ff_hot", 58e-9)
        assert chain.least(values) == ("tt", 20e-9)


def test_pick_from_nothing_fails():
    with pytest.raises(ChainError):
        chain.largest({})
    with pytest.raises(ChainError):
        chain.least({})


# The ramp

def test_first_crossing_interpolates():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.5, 1.0, 0.8])
    crossing = chain.first_crossing(times, values, 0.9)
    print(f"crossing at {crossing:g}")
    assert crossing == pytest.approx(1.8)
    assert chain.first_crossing(times, values, 1.1) is None


def test_ramp_offsets_read_at_the_crossing():
    times = np.linspace(0, 2e-6, 201)
    supply = np.minimum(times / 1e-6, 1.0)
    taps = {tap: supply * 0.25 * index + 0.1 for index, tap in enumerate(chain.TAPS[:4])}
    taps.update({tap: supply * 0.25 * (index + 1) - 0.12 for index, tap in enumerate(chain.TAPS[4:])})
    crossing, values = chain.ramp_offsets(times, supply, taps)
    print(f"read at {crossing * 1e6:.3f} us")
    assert crossing == pytest.approx(0.9e-6)
    for name, value in values.items():
        assert value == pytest.approx(0.1 if name.startswith("vos_n") else 0.12, abs=1e-9), name


def test_ramp_that_never_reaches_the_level_fails():
    times = np.linspace(0, 1e-6, 11)
    supply = times / 1e-6 * 0.8
    with pytest.raises(ChainError, match="never reached"):
        chain.ramp_offsets(times, supply, {tap: supply for tap in chain.TAPS})


def test_lag_just_inside_and_just_past_the_limit():
    limit = chain.LAG_LIMIT
    inside = {"vos_n1": 1 - limit + 1e-6, "vos_p1": 1.3}
    past = {"vos_n1": 1 - limit - 1e-6, "vos_p1": 1.3}
    print(inside, past)
    assert chain.lagging(inside) == []
    assert chain.lagging(past) == ["vos_n1"]


def test_share_of_a_tap_with_no_dc_offset_fails():
    with pytest.raises(ChainError, match="no share"):
        chain.shares({"vos_n1": 0.1}, {"vos_n1": 0.0})


def test_garbled_ramp_file_fails(tmp_path):
    path = tmp_path / chain.RAMP_FILE
    path.write_text("time v(vdc)\n0 0\n1e-9 x\n")
    with pytest.raises(ChainError, match="garbled"):
        chain.read_ramp(path)
    path.write_text("time v(vdc)\n0 0\n1e-9 0.1\n")
    with pytest.raises(ChainError, match="columns"):
        chain.read_ramp(path)


def test_unknown_corner_fails():
    with pytest.raises(ChainError, match="not one of"):
        chain.corner_file("sf", "/models")


def test_committed_schematic_is_its_generators(tmp_path):
    import subprocess
    import sys
    from conftest import ROOT
    parameters = (ROOT / "xschem" / "bias_chain.json").read_text()
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bias_chain_schematic.py"), parameters,
                             str(tmp_path / "bias_chain")], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    # The symbol that the block is drawn against is committed on its own, so only the schematic is compared
    written = (tmp_path / "bias_chain.sch").read_text()
    committed = (ROOT / "xschem" / "bias_chain.sch").read_text()
    assert written == committed, "xschem/bias_chain.sch is not what scripts/bias_chain_schematic.py writes"


# Reservoirs and gate capacitors of the generator

def generated(over):
    import sys
    sys.path.insert(0, str(ROOT / "scripts"))
    from bias_chain_netlist import build
    text, _ = build(over)
    return [line.split() for line in text.splitlines() if line.startswith("C")]


def test_reservoirs_sit_on_the_own_and_far_rails():
    over = {"Cn_own": ["1p", "2p", "3p", "4p"], "Cn_far": ["5p", "6p", "7p", "8p"],
            "Cp_own": ["9p", "10p", "11p", "12p"], "Cp_far": ["13p", "14p", "15p", "16p"]}
    caps = {(words[1], words[2]): words[3] for words in generated(over) if words[0][:3] in ("CRN", "CFN", "CRP", "CFP")}
    print(caps)
    # Own rail VL or VH of the tap's stage, far rail vdc (NMOS) or gnd (PMOS)
    for index, (low, high) in enumerate((("gnd", "v1"), ("v1", "v2"), ("v2", "v3"), ("v3", "vdc"))):
        assert caps[(f"vbn{index + 1}", low)] == over["Cn_own"][index]
        assert caps[(f"vbn{index + 1}", "vdc")] == over["Cn_far"][index]
        assert caps[(f"vbp{index + 1}", high)] == over["Cp_own"][index]
        assert caps[(f"vbp{index + 1}", "gnd")] == over["Cp_far"][index]
    assert len(caps) == 16


def test_no_reservoir_by_default():
    names = [words[0] for words in generated({})]
    print(names)
    assert not [name for name in names if name[:3] in ("CRN", "CFN", "CRP", "CFP")]


@pytest.mark.parametrize("boot, rails", [
    ("vdc", {"CG0": ("vdc", "g0"), "CH0": ("h0", "gnd"), "CGN2": ("vdc", "gn2"), "CGP3": ("gp3", "gnd")}),
    ("rail", {"CG0": ("g0", "gnd"), "CH0": ("h0", "vdc"), "CGN2": ("gn2", "v1"), "CGP3": ("gp3", "v3")}),
])
def test_gate_capacitors_follow_the_boot_choice(boot, rails):
    caps = {words[0]: (words[1], words[2]) for words in generated({"boot": boot})}
    print(boot, caps)
    for name, nets in rails.items():
        assert caps[name] == nets
