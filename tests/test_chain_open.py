"""The open chain still shows in the warm bench's DC step"""

import shutil
import subprocess

import pytest

from conftest import ROOT
from minrect import spice, states, warm
from test_stages import make_netlist


CORNERS = ["tt", "ss_cold", "ff_hot"]
LEAST_SHIFT = 10e-3


@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    """Block netlists of the sound schematics and of a copy with the bias_chain_open patch"""
    found = {}
    for name, patched in (("sound", False), ("open", True)):
        copy = tmp_path_factory.mktemp(name)
        shutil.copytree(ROOT / "xschem", copy / "xschem")
        if patched:
            patch = ROOT / "tests" / "faults" / "bias_chain_open.patch"
            result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                                    capture_output=True, text=True, stdin=subprocess.DEVNULL)
            print(result.stdout + result.stderr)
            assert result.returncode == 0, "the bias_chain_open patch does not apply"
        output = copy / "netlists"
        code, _ = make_netlist(copy / "xschem", output, "driven_gate_rectifier")
        assert code == 0, f"make could not netlist the {name} block"
        found[name] = output / "driven_gate_rectifier.spice"
    assert found["sound"].read_text() != found["open"].read_text(), "the patch left the netlist as it was"
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_open_chain_moves_the_taps_of_the_first_step(designs, corner, tmp_path):
    spice.write_spiceinit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header(corner))
    state = states.read(ROOT / states.FOLDER / f"{corner}.toml")

    # Solve the taps of both designs from the same state
    taps = {}
    for name, netlist in designs.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text((tmp_path / ".spiceinit").read_text())
        taps[name] = warm.solve_taps(folder, header.resolve(), netlist.resolve(), state)
    for tap in states.TAPS:
        print(f"{corner} {tap.split('.')[-1]}: sound {taps['sound'][tap]:.4f} V, "
              f"open {taps['open'][tap]:.4f} V")

    # Fail when every tap of the open chain lies within 10 mV of the sound one
    shift = max(abs(taps["open"][tap] - taps["sound"][tap]) for tap in states.TAPS)
    print(f"{corner}: largest shift {shift * 1e3:.1f} mV")
    assert shift > LEAST_SHIFT, f"at {corner} the open chain's taps lie within 10 mV of the sound chain's"
