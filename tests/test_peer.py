"""Peer rectifier against the driven-gate block"""

import re
import subprocess
import sys

import pytest

from conftest import ROOT
from test_driven_gate import symbol_pins
from test_stages import make_netlist


BLOCK = "driven_gate_rectifier"
PEER = "four_transistor_rectifier"
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR = "cap_cmim"


def read_netlist(path):
    """Text of a netlist file, failing the test when it is missing"""
    if not path.is_file():
        pytest.fail(f"no netlist at {path}")
    print(f"read {path}")
    return path.read_text()


def subcircuit(text, name):
    """Ports of one subcircuit and its instances as {name: (model, nets, params)}"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("X"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            instances[words[0]] = (nets[-1], tuple(nets[:-1]), params)
        elif inside:
            raise ValueError(f"unparsed line in {name}: {line}")
    if ports is None:
        raise ValueError(f"no .subckt {name}")
    return ports, instances


def partner(name):
    """The device on the other node of the same stage: XMN2x for XMN2y"""
    return name[:-1] + {"x": "y", "y": "x"}[name[-1]]


def mismatches(block_text, peer_text):
    """Every way in which the peer differs from the block's rectifier, or an empty list"""
    found = []
    block_ports, block = subcircuit(block_text, BLOCK)
    peer_ports, peer = subcircuit(peer_text, PEER)

    # Compare the ports and list any subcircuit beside the peer
    if peer_ports != block_ports:
        found.append(f"ports {peer_ports}, the block has {block_ports}")
    others = [name for name in re.findall(r"^\.subckt\s+(\S+)", peer_text, re.M) if name != PEER]
    if others:
        found.append(f"holds the subcircuits {others}")

    # Match each block transistor with its gate moved to the stage's other node
    expected = {}
    for name, (model, nets, params) in block.items():
        if model in TRANSISTORS:
            drain, _, source, body = nets
            gate = block[partner(name)][1][0]
            expected[name] = (model, (drain, gate, source, body), params)
        elif model == CAPACITOR:
            expected[name] = (model, nets, params)

    for name in sorted(set(expected) | set(peer)):
        if name not in peer:
            found.append(f"{name} is missing")
        elif name not in expected:
            found.append(f"{name} ({peer[name][0]}) is not one of the block's transistors or Cr")
        elif peer[name] != expected[name]:
            found.append(f"{name} is {peer[name]}, expected {expected[name]}")
    return found


@pytest.fixture(scope="module")
def texts(tmp_path_factory):
    """xschem netlists of the block and the peer, written at test time"""
    output = tmp_path_factory.mktemp("xschem")
    found = {}
    for name in (BLOCK, PEER):
        code, _ = make_netlist(ROOT / "xschem", output, name)
        assert code == 0, f"make could not netlist xschem/{name}.sch"
        found[name] = read_netlist(output / f"{name}.spice")
    print(found[PEER])
    return found


def test_peer_matches_block(texts):
    found = mismatches(texts[BLOCK], texts[PEER])
    print("mismatches:", found or "none")
    assert found == []


def test_peer_counts(texts):
    ports, peer = subcircuit(texts[PEER], PEER)
    models = sorted(model for model, _, _ in peer.values())
    print("ports:", ports, "models:", {model: models.count(model) for model in set(models)})
    assert ports == ["rf_p", "rf_n", "vdc", "gnd"]
    assert models.count("sg13_lv_nmos") == 8
    assert models.count("sg13_lv_pmos") == 8
    assert models.count(CAPACITOR) == 6
    assert len(models) == 22


def test_gates_cross_connected(texts):
    _, peer = subcircuit(texts[PEER], PEER)
    for name, (model, nets, _) in peer.items():
        if model in TRANSISTORS:
            other = peer[partner(name)][1][0]
            print(f"{name}: drain {nets[0]}, gate {nets[1]}")
            assert nets[1] == other and nets[1] != nets[0]


def test_committed_schematic_is_its_generators(tmp_path):
    written = tmp_path / f"{PEER}.sch"
    command = [sys.executable, str(ROOT / "scripts" / "peer_schematic.py"), "--out", str(written)]
    print("running:", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    committed = ROOT / "xschem" / f"{PEER}.sch"
    assert written.read_text() == committed.read_text(), f"{committed} is not what scripts/peer_schematic.py writes"


def test_symbol_pin_order():
    pins = symbol_pins(PEER)
    print(PEER, pins)
    assert pins == symbol_pins(BLOCK)


def rewire_gate(text):
    """XMN2x with its gate on its own drain"""
    return re.sub(r"^(XMN2x (\S+)) \S+", r"\1 \2", text, count=1, flags=re.M)


def widen(text):
    """XMP3y 1 um wider"""
    return re.sub(r"^(XMP3y .*) w=20u", r"\1 w=21u", text, count=1, flags=re.M)


def add_bias_chain(text):
    """The block's bias chain inside the peer"""
    return text.replace(".ends", "Xbias vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 bias_chain\n.ends", 1)


def swap_ports(text):
    return text.replace(f".subckt {PEER} rf_p rf_n vdc gnd", f".subckt {PEER} rf_n rf_p vdc gnd", 1)


@pytest.mark.parametrize("change, word", [(rewire_gate, "XMN2x"), (widen, "XMP3y"), (add_bias_chain, "Xbias"),
                                          (swap_ports, "ports")])
def test_changed_peer_refused(texts, tmp_path, change, word):
    changed = change(texts[PEER])
    assert changed != texts[PEER], f"{change.__name__} changed nothing"

    # Compare through a written copy, as for the real netlist
    path = tmp_path / f"{PEER}.spice"
    path.write_text(changed)
    found = mismatches(texts[BLOCK], read_netlist(path))
    print(f"{change.__name__}:", found)
    assert any(word in line for line in found), f"{word} not named in {found}"


def test_missing_netlist_fails(texts, tmp_path):
    with pytest.raises(pytest.fail.Exception) as caught:
        mismatches(texts[BLOCK], read_netlist(tmp_path / f"{PEER}.spice"))
    print("failed:", caught.value)
