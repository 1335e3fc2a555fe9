"""Warm operating bench on the block with the kit models"""

import re

import pytest

from conftest import ROOT
from minrect import spice, states, warm
from minrect.post import operating
from minrect.post.waveform import read_wrdata
from test_states import block  # noqa: F401 (the block netlist fixture)


# Short transients: the first point is what these tests read
CYCLES = 25
VOLT_TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """Folder of a .spiceinit that loads the kit's compiled models"""
    folder = tmp_path_factory.mktemp("kit")
    spice.write_spiceinit(folder)
    return folder


@pytest.fixture(autouse=True)
def kit_models(kit, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(kit))
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)


def header(folder, corner, seed=None):
    path = folder / f"header_{corner}_{seed}.spice"
    path.write_text(spice.corner_header(corner, seed=seed))
    return path


def state_of(corner):
    return states.read(ROOT / states.FOLDER / f"{corner}.toml")


def first_row(path, columns):
    return read_wrdata(path, columns)[0]


def worst(found, wanted):
    """Largest difference of found from wanted over wanted's names"""
    return max(abs(found[name] - wanted[name]) for name in wanted)


# Step 1 in a mismatch sample

def test_step_1_draws_the_sample_of_its_seed(block, tmp_path):
    state = state_of("tt")
    taps = {}
    for run, seed in enumerate([11, 11, 12]):
        folder = tmp_path / f"run{run}"
        folder.mkdir()
        taps[run] = warm.solve_taps(folder, header(tmp_path, "tt", seed), block, state)
        print(f"seed {seed}: " + " ".join(f"{tap.split('.')[-1]} {value:.7f}" for tap, value in taps[run].items()))

    same = worst(taps[1], taps[0])
    other = worst(taps[2], taps[0])
    print(f"seed 11 twice: {same * 1e6:.3f} uV apart; seeds 11 and 12: {other * 1e3:.3f} mV apart")
    assert same <= VOLT_TOLERANCE
    assert other > 1e-3


# First point of the transient

def check_first_point(folder, state):
    """The transient's first point against step 1's taps and the state"""
    taps = dict(zip(states.TAPS, first_row(folder / warm.DC_FILE, len(states.TAPS) + 1)[1:]))
    row = first_row(folder / operating.DATA_FILE, len(operating.COLUMNS))
    assert row[0] == 0
    transient = dict(zip(states.TAPS, row[4:]))
    print(f"taps: step 2 against step 1, worst {worst(transient, taps) * 1e6:.4f} uV")
    assert worst(transient, taps) <= VOLT_TOLERANCE

    nets = dict(zip(warm.record_nets(), first_row(folder / warm.NETS_FILE, len(warm.record_nets()) + 1)[1:]))
    outputs = {output: taps[tap] + state["offsets"][output] for output, tap in states.DRIVER_TAPS.items()}
    print(f"driver outputs against tap plus offset, worst {worst(nets, outputs) * 1e6:.4f} uV")
    print(f"stage outputs and x and y against the state, worst {worst(nets, state['nodes']) * 1e6:.4f} uV")
    for output, tap in list(states.DRIVER_TAPS.items())[::4]:
        print(f"  {output} {nets[output]:.6f} = {tap} {taps[tap]:.6f} + {state['offsets'][output]:+.4f}")
    assert worst(nets, outputs) <= VOLT_TOLERANCE
    assert worst(nets, state["nodes"]) <= VOLT_TOLERANCE
    assert worst(nets, taps) <= VOLT_TOLERANCE


def test_mismatch_sample_at_ss_cold_starts_from_step_1(block, tmp_path):
    state = state_of("ss_cold")
    taps, found, _ = warm.run(tmp_path / "run", header(tmp_path, "ss_cold", seed=7), block, state, CYCLES, record=True)
    print("figures:", found)
    check_first_point(tmp_path / "run", state)
    stored = dict(zip(states.TAPS, first_row(tmp_path / "run" / warm.DC_FILE, len(states.TAPS) + 1)[1:]))
    assert worst(taps, stored) == 0


def test_nominal_tt_through_main_starts_from_step_1(block, tmp_path, capsys):
    # The fewest cycles that main takes, one past the measured window
    cycles = operating.MEASURED_CYCLES + 1
    code = warm.main(["--corner", "tt", "--folder", str(tmp_path / "run"), "--header", str(header(tmp_path, "tt")),
                      "--netlist", str(block), "--cycles", str(cycles), "--record"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "operating: the output and the taps did not settle" in output
    check_first_point(tmp_path / "run", state_of("tt"))


# Runs that must give no figure

def renamed(block, folder, net):
    """A copy of the block's netlist with one net renamed"""
    text = block.read_text()
    changed, count = re.subn(rf"(?<=\s){net}(?=\s)", f"q{net}", text)
    assert count > 0, f"{net} is not in the netlist"
    path = folder / f"renamed_{net}.spice"
    path.write_text(changed)
    return path


@pytest.mark.parametrize("net, step", [("x2", "step1"), ("gnx1", "step2")])
def test_netlist_lacking_a_node_of_the_run_voids_it(block, tmp_path, capsys, net, step):
    netlist = renamed(block, tmp_path, net)
    code = warm.main(["--corner", "tt", "--folder", str(tmp_path / "run"), "--header", str(header(tmp_path, "tt")),
                      "--netlist", str(netlist), "--cycles", str(CYCLES)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    failures = [line for line in output.splitlines() if line.startswith("operating: FAIL: ")]
    assert len(failures) == 1
    assert f"{step}: ngspice ignored .ic on the non-existent nodes xdut.{net}," in failures[0]
    assert not re.search(r"(?m)^(vdc|pce) = ", output)


def test_state_naming_a_node_the_netlist_lacks_gives_no_figure(block, tmp_path, capsys):
    state = state_of("tt")
    path = tmp_path / "tt.toml"
    states.write(path, "tt", block.read_text(), "make states", "test copy", state["nodes"], state["offsets"])
    path.write_text(path.read_text().replace('"xdut.x2"', '"xdut.q2"'))
    code = warm.main(["--corner", "tt", "--state", str(path), "--folder", str(tmp_path / "run"),
                      "--header", str(header(tmp_path, "tt")), "--netlist", str(block), "--cycles", str(CYCLES)])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    assert re.search(r"(?m)^operating: FAIL: .*xdut\.q2", output)
    assert not (tmp_path / "run").exists()


# Refused inputs

def test_main_refuses_missing_inputs(block, tmp_path, capsys):
    good = {"--corner": "tt", "--folder": str(tmp_path / "run"), "--header": str(header(tmp_path, "tt")),
            "--netlist": str(block), "--cycles": str(CYCLES)}
    cases = [("--header", None, "no header given"),
             ("--header", str(tmp_path / "none.spice"), f"no file {tmp_path / 'none.spice'}"),
             ("--netlist", str(tmp_path / "none_block.spice"), f"no file {tmp_path / 'none_block.spice'}"),
             ("--corner", None, "no corner given"),
             ("--folder", None, "no folder given"),
             ("--cycles", str(operating.MEASURED_CYCLES), f"{operating.MEASURED_CYCLES} cycles hold no measurement"),
             ("--cycles", "0", "0 cycles hold no measurement")]
    found = []
    for option, value, message in cases:
        words = dict(good)
        if value is None:
            del words[option]
        else:
            words[option] = value
        code = warm.main([word for pair in words.items() for word in pair])
        found.append((option, value, message, code, capsys.readouterr().out.strip()))

    # Print every case before judging any
    for option, value, _, code, output in found:
        print(f"{option} {value}: exit {code}, {output}")
    for _, _, message, code, output in found:
        assert code == 1
        assert output == f"operating: FAIL: {message}"
    assert not (tmp_path / "run").exists()



def test_corner_header_keeps_every_seed_its_own():
    # Seeds 0 and 1 must draw different samples, and no seed means no mismatch
    texts = {seed: spice.corner_header("ss_cold", seed=seed) for seed in (None, 0, 1)}
    for seed, text in texts.items():
        print(seed, [line for line in text.splitlines() if "seed" in line or "MOSlv" in line])
    assert ".option seed=0 " in texts[0] and ".option seed=1 " in texts[1]
    assert "mos_ss_mismatch" in texts[0] and "mos_ss_mismatch" in texts[1]
    assert "mos_ss_mismatch" not in texts[None] and "mos_ss\n" in texts[None]
