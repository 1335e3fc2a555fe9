"""State files of the warm benches"""

import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from minrect import states
from test_stages import make_netlist


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """Path of the block's xschem netlist, written at test time"""
    output = tmp_path_factory.mktemp("xschem")
    code, _ = make_netlist(ROOT / "xschem", output, states.BLOCK)
    assert code == 0, f"make could not netlist xschem/{states.BLOCK}.sch"
    return output / f"{states.BLOCK}.spice"


def values():
    """Nodes and offsets of a state, each number its own"""
    nodes = {name: round(0.05 + 0.1 * index, 4) for index, name in enumerate(states.NODES)}
    offsets = {name: 0.18 if ".gn" in name else -0.168 for name in states.DRIVER_TAPS}
    return nodes, offsets


def write_state(path, netlist_text, switch=False):
    nodes, offsets = values()
    recorded = None
    if switch:
        recorded = {"time": 1.234e-6, "nets": {net: 0.5 for net in states.SWITCH_NETS}}
    states.write(path, "tt", netlist_text, "make states", "test values", nodes, offsets, recorded,
                 notes=["written by a test"])
    return path


def problems(state, netlist):
    """What check() finds, with a refusal as one problem"""
    try:
        found = states.check(state, netlist)
    except states.StateError as error:
        found = [str(error)]
    print("check:", found)
    return found


def cli(*words):
    command = [sys.executable, "-m", "minrect.states", *map(str, words)]
    print("running:", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout


# Whole state files against the netlist just built

@pytest.mark.parametrize("switch", [False, True], ids=["without_switch", "with_switch"])
def test_state_written_from_the_netlist_just_built_passes(block, tmp_path, switch):
    path = write_state(tmp_path / "tt.toml", block.read_text(), switch)
    assert problems(path, block) == []
    code, output = cli("--netlist", block, path)
    assert code == 0
    assert f"states: {path}: PASS" in output
    assert "1 of 1 state files fit" in output


def broken_first(text, pattern, replacement):
    """Text with the first match of pattern replaced, refusing a pattern that is not there"""
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"{pattern!r} is not in the state file"
    return changed


# Each edit of a good file, and the words its refusal must name
BROKEN = {
    "missing_node": (r'^"xdut\.y3" = .*\n', "", ["xdut.y3"]),
    "garbled_number": (r'^"vdc" = .*$', '"vdc" = "abc"', ["vdc", "'abc'"]),
    "nan": (r'^"vdc" = .*$', '"vdc" = nan', ["vdc", "nan"]),
    "garbled_toml": (r"^\[offsets\]$", "[offsets", ["garbled"]),
    "renamed_node": (r'^"xdut\.x2"', '"xdut.q2"', ["xdut.x2", "xdut.q2"]),
    "garbled_hash": (r'^netlist_sha256 = "(\w+)"', 'netlist_sha256 = "\\1z"', ["netlist_sha256"]),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_state_fails_naming_it(block, tmp_path, case):
    pattern, replacement, words = BROKEN[case]
    path = write_state(tmp_path / "tt.toml", block.read_text())
    path.write_text(broken_first(path.read_text(), pattern, replacement))
    print(f"{case}: {pattern!r} -> {replacement!r}")

    found = " ".join(problems(path, block))
    for word in words:
        assert word in found, f"{word!r} not named in: {found}"

    code, output = cli("--netlist", block, path)
    assert code == 1
    failures = [line for line in output.splitlines() if line.startswith(f"states: {path}: FAIL: ")]
    assert failures, "the command printed no FAIL line for the file"
    for word in words:
        assert any(word in line for line in failures), f"{word!r} not named in: {failures}"


def test_state_of_another_netlist_fails(block, tmp_path):
    text = block.read_text()
    other = text.replace("w=20u l=0.13u", "w=21u l=0.13u", 1)
    assert other != text
    path = write_state(tmp_path / "tt.toml", other)
    found = problems(path, block)
    assert len(found) == 1 and "written from another netlist" in found[0]
    assert states.netlist_hash(other)[:12] in found[0]
    code, output = cli("--netlist", block, path)
    assert code == 1
    assert "written from another netlist" in output


def test_netlist_that_lacks_a_node_of_the_state_fails(block, tmp_path):
    path = write_state(tmp_path / "tt.toml", block.read_text())
    renamed = tmp_path / "renamed.spice"
    renamed.write_text(re.sub(r"(?<=\s)x2(?=\s)", "q2", block.read_text()))
    found = problems(path, renamed)
    assert any("another netlist" in problem for problem in found)
    assert any(problem.endswith("lacks: xdut.x2") for problem in found)


def test_every_file_is_reported(block, tmp_path):
    good = write_state(tmp_path / "tt.toml", block.read_text())
    bad = tmp_path / "ss_cold.toml"
    bad.write_text(good.read_text().replace("[nodes]", "[nodes"))
    code, output = cli("--netlist", block, bad, good)
    assert code == 1
    assert f"states: {bad}: FAIL" in output
    assert f"states: {good}: PASS" in output
    assert "1 of 2 state files fit" in output


def test_missing_netlist_fails(block, tmp_path):
    path = write_state(tmp_path / "tt.toml", block.read_text())
    missing = tmp_path / "none.spice"
    found = problems(path, missing)
    assert found == [f"no netlist {missing}: build it first"]
    code, output = cli("--netlist", missing, path)
    assert code == 1
    assert f"no netlist {missing}" in output


def test_missing_state_file_fails(block, tmp_path):
    missing = tmp_path / "ff_hot.toml"
    assert problems(missing, block) == [f"no state file {missing}"]
    code, _ = cli("--netlist", block, missing)
    assert code == 1


# Node names of a hierarchical netlist

SYNTHETIC = """* synthetic block: inner nets, a cell on them and a cell nested in it
.subckt driven_gate_rectifier rf_p rf_n vdc gnd
R1 rf_p mid 1k
Xa mid vdc gnd
+ inner_cell w=1
M1 mid gate gnd gnd nm w=1u l=1u
Rg gate 0 1meg
C1 mid gnd 1p ; the port gnd is node 0 of the bench
.ends driven_gate_rectifier
.subckt inner_cell a b g w=2
R1 a core 1k
Xdeep core b g leaf
.ends inner_cell
.subckt leaf p q r
R1 p deepnet 1k
R2 deepnet q 1k
R3 q r 1meg
.ends leaf
.model nm nmos level=1
"""
INNER = {"xdut.mid", "xdut.gate", "xdut.xa.core", "xdut.xa.xdeep.deepnet"}
PORT_PATHS = ["xdut.rf_p", "xdut.vdc", "xdut.xa.a", "xdut.xa.b", "xdut.xa.xdeep.p", "xdut.xa.xdeep.q"]


def test_nets_of_a_hierarchical_netlist():
    found = states.nets(SYNTHETIC)
    print("nets:", sorted(found))
    assert found == {"rf_p", "rf_n", "vdc"} | INNER
    for port in PORT_PATHS:
        assert port not in found


def test_ngspice_names_the_nets_as_nets_does(tmp_path):
    # Set every name that nets() gives and every port path; ngspice must ignore exactly the port paths
    names = sorted(states.nets(SYNTHETIC))
    ics = states.ic_lines({name: 0.1 for name in names + PORT_PATHS})
    deck = "\n".join(["* bench of the synthetic block", SYNTHETIC, "Xdut rf_p rf_n vdc 0 driven_gate_rectifier",
                      "Vrf rf_p rf_n dc 0.2", "Rref rf_n 0 1g", "Cload vdc 0 1p", ics,
                      ".control", "tran 1p 2p", ".endc", ".end"])
    log = run_ngspice(tmp_path, deck)
    ignored = states.ignored_ics(log)
    print(f"set {names + PORT_PATHS}, ngspice ignored {ignored}")
    assert sorted(ignored) == sorted(PORT_PATHS)


def test_wrong_port_list_is_refused():
    swapped = SYNTHETIC.replace("driven_gate_rectifier rf_p rf_n vdc gnd", "driven_gate_rectifier rf_p rf_n gnd vdc")
    with pytest.raises(states.StateError, match="has the ports rf_p rf_n gnd vdc, not rf_p rf_n vdc gnd") as caught:
        states.nets(swapped)
    print("refused:", caught.value)
    with pytest.raises(states.StateError, match="holds no .subckt driven_gate_rectifier") as caught:
        states.nets(SYNTHETIC.replace("driven_gate_rectifier", "other_block"))
    print("refused:", caught.value)


def test_nets_of_the_block_hold_every_state_node(block):
    found = states.nets(block.read_text())
    wanted = states.NODES + states.TAPS + list(states.DRIVER_TAPS) + states.SWITCH_NETS
    print(f"{len(found)} nets; looking for {len(set(wanted))}")
    assert not [name for name in wanted if name not in found]
    assert not {"xdut.rf_p", "xdut.rf_n", "xdut.vdc", "xdut.gnd"} & found


# Netlist hash

def test_hash_ignores_comments_and_whitespace():
    base = states.netlist_hash(SYNTHETIC)
    spaced = SYNTHETIC.replace("R1 rf_p mid 1k", "R1   rf_p\tmid  1k   ").replace(".ends leaf", "\n\n.ends leaf\n")
    commented = "** sch_path: /somewhere/else/driven_gate_rectifier.sch\n" + SYNTHETIC.replace(
        ".subckt inner_cell", "* another comment\n.subckt inner_cell")
    for text in (spaced, commented):
        print(states.netlist_hash(text)[:12], "against", base[:12])
        assert states.netlist_hash(text) == base


@pytest.mark.parametrize("old, new", [("R1 p deepnet 1k", "R1 p deepnet 1.001k"),
                                      ("R3 q r 1meg", "R3 q 0 1meg"),
                                      ("Rg gate 0 1meg\n", ""),
                                      ("Rg gate 0 1meg\n", "Rg gate 0 1meg\nRh gate 0 1meg\n")])
def test_hash_changes_with_any_device_line(old, new):
    changed = SYNTHETIC.replace(old, new)
    assert changed != SYNTHETIC
    print(f"{old.strip()!r} -> {new.strip()!r}: {states.netlist_hash(changed)[:12]} against "
          f"{states.netlist_hash(SYNTHETIC)[:12]}")
    assert states.netlist_hash(changed) != states.netlist_hash(SYNTHETIC)


# Warnings of ngspice on .ic lines

def run_ngspice(folder, deck):
    """Run a deck and return its stdout and stderr, as the benches read them"""
    (folder / "run.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout + result.stderr


TINY = """* ic on a missing node and on a port of a subcircuit
.subckt cell a q
R1 a mid 1k
R2 mid q 1k
C1 mid 0 1p
.ends cell
V1 in 0 dc 1
X1 in out cell
Rl out 0 1k
{ics}
.control
tran 1n 10n
.endc
.end"""


def test_ignored_ics_finds_every_node_of_a_real_log(tmp_path):
    log = run_ngspice(tmp_path, TINY.format(ics=".ic v(nothere)=0.5 v(x1.mid)=0.3 v(x1.q)=0.2\n.ic v(out)=0.1"))
    print(log)
    assert states.ignored_ics(log) == ["nothere", "x1.q"]


def test_ignored_ics_finds_none_in_a_clean_log(tmp_path):
    log = run_ngspice(tmp_path, TINY.format(ics=".ic v(x1.mid)=0.3 v(out)=0.1"))
    print(log)
    assert "Initial Transient Solution" in log
    assert states.ignored_ics(log) == []


def test_ic_lines_hold_every_value():
    values = {f"n{index}": index / 3 for index in range(9)}
    text = states.ic_lines(values)
    print(text)
    assert len(text.splitlines()) == math.ceil(9 / 4)
    found = dict(re.findall(r"v\((\w+)\)=(\S+)", text))
    assert {name: float(value) for name, value in found.items()} == pytest.approx(values, rel=1e-8, abs=1e-12)


def test_a_level_is_kept_only_when_its_file_fits_the_netlist(block, tmp_path):
    from minrect import record
    text = block.read_text()
    fitting = write_state(tmp_path / "fits.toml", text)
    assert record.fits(fitting, block)

    # A file without the outer nodes, as written before the block had them
    stale = tmp_path / "stale.toml"
    stale.write_text(re.sub(r'(?m)^"xdut\.[xy][05]" = .*\n', "", fitting.read_text()))
    other = write_state(tmp_path / "other.toml", text + "\nR1 a b 1k\n")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("corner = [\n")
    for path in (stale, other, garbled, tmp_path / "missing.toml"):
        print(path.name, problems(path, block))
        assert not record.fits(path, block)
