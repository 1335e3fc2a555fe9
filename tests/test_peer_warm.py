"""Warm runs of the peer and of the block away from the operating point"""

import numpy as np
import pytest

from conftest import ROOT
from minrect import states, warm
from minrect.post import operating
from test_stages import make_netlist
from test_warm import first_row, header, kit, kit_models, worst  # noqa: F401 (the kit's models in every run)


CYCLES = 25
VOLT_TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def peer(tmp_path_factory):
    """Path of the peer's xschem netlist, written at test time"""
    output = tmp_path_factory.mktemp("xschem_peer")
    code, _ = make_netlist(ROOT / "xschem", output, states.PEER)
    assert code == 0, f"make could not netlist xschem/{states.PEER}.sch"
    return output / f"{states.PEER}.spice"


def peer_nodes(output=0.90):
    """Even shares of output, x and y 0.19 V above their stage's low rail"""
    nodes = {f"xdut.v{stage}": output * stage / 4 for stage in (1, 2, 3)} | {"vdc": output}
    nodes["rf_p"] = nodes["rf_n"] = 0.19
    for stage in (2, 3, 4):
        low = nodes[f"xdut.v{stage - 1}"]
        nodes[f"xdut.x{stage}"] = nodes[f"xdut.y{stage}"] = low + 0.19
    return nodes


def test_file_names_keep_the_operating_state_where_it_was():
    names = [states.file_name("tt"), states.file_name("tt", states.BLOCK, 0.30),
             states.file_name("ss_cold", states.PEER, 0.575), states.file_name("ff_hot", states.PEER, 0.40)]
    print(f"file names {names}")
    assert names == ["tt.toml", "tt-driven-300.toml", "ss_cold-peer-575.toml", "ff_hot-peer-400.toml"]
    with pytest.raises(states.StateError):
        states.file_name("tt", "nokit_rectifier", 0.3)


def test_peer_state_round_trips_without_offsets(peer, tmp_path):
    path = tmp_path / states.file_name("tt", states.PEER, 0.47)
    states.write(path, "tt", peer.read_text(), "make states", "test values", peer_nodes(), {}, design=states.PEER,
                 vrf=0.47)
    text = path.read_text()
    print(text)
    state = states.read(path)
    assert (state["design"], state["vrf"], state["offsets"]) == (states.PEER, 0.47, {})
    assert "[offsets]" not in text and "at VRF 0.47 V" in text.splitlines()[0]
    assert states.check(path, peer.parent / f"{states.BLOCK}.spice") == []


def test_peer_state_of_another_netlist_fails(peer, tmp_path):
    path = tmp_path / "tt-peer-470.toml"
    states.write(path, "tt", peer.read_text().replace("w=20u", "w=21u"), "make states", "test values", peer_nodes(),
                 {}, design=states.PEER, vrf=0.47)
    found = states.check(path, peer.parent / f"{states.BLOCK}.spice")
    print(f"check: {found}")
    assert len(found) == 1 and "written from another netlist" in found[0]


def test_state_naming_an_unknown_design_is_refused(peer, tmp_path):
    path = tmp_path / "tt-peer-470.toml"
    states.write(path, "tt", peer.read_text(), "make states", "test values", peer_nodes(), {}, design=states.PEER,
                 vrf=0.47)
    path.write_text(path.read_text().replace(f'design = "{states.PEER}"', 'design = "nokit_rectifier"'))
    with pytest.raises(states.StateError) as error:
        states.read(path)
    print(f"refused: {error.value}")


def test_circuit_names_the_design_and_its_level():
    text = warm.circuit(states.PEER, 0.47)
    print(text)
    assert text.splitlines()[:2] == [f"Xdut rf_p rf_n vdc 0 {states.PEER}", ".param vrf=0.47"]
    assert "sin(0 {vrf} 915meg)" in text and "Iload vdc 0 dc 4u" in text and "Cload vdc 0 5p" in text
    with pytest.raises(warm.WarmError):
        warm.circuit("nokit_rectifier", 0.4)


def test_peer_run_has_no_first_step_and_starts_at_its_state(peer, tmp_path):
    nodes = peer_nodes()
    state = {"design": states.PEER, "nodes": nodes, "offsets": {}}
    taps, found, run = warm.run(tmp_path / "run", header(tmp_path, "tt"), peer, state, CYCLES, record=True, vrf=0.47)
    deck = (tmp_path / "run" / "step2.sp").read_text()
    print(deck.split(".control")[0][-600:])
    assert taps == {} and not (tmp_path / "run" / "step1.sp").exists()
    assert f"Xdut rf_p rf_n vdc 0 {states.PEER}" in deck and ".param vrf=0.47" in deck
    assert sorted(run) == ["irf", "time", "vdc", "vrf"]

    # Compare the first point with the state and the source with its level
    nets = dict(zip(warm.record_nets(states.PEER), first_row(tmp_path / "run" / warm.NETS_FILE,
                                                             len(states.stage_nodes(states.PEER)) + 1)[1:]))
    print(f"stage outputs and x and y against the state, worst {worst(nets, nodes) * 1e6:.4f} uV")
    assert worst(nets, nodes) <= VOLT_TOLERANCE
    peak = float(np.interp(operating.PERIOD / 4, run["time"], run["vrf"]))
    print(f"source a quarter period in: {peak:.4f} V against 0.47 V")
    assert peak == pytest.approx(0.47, rel=0.01)
