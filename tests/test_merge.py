"""Finger merging of extracted netlists"""

import subprocess

import pytest

from conftest import parse_spice, write_spiceinit
from minrect.merge import MergeError, merge, value


FINGERS = """* extracted
.subckt cell x y vl
X0 x y vl vl sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u pre_layout=0
X1 vl y x vl sg13_lv_nmos ad=0.5p pd=3.4u as=0.7p ps=4.4u w=1u l=0.13u pre_layout=0
X2 x y vl vl sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u pre_layout=0
X3 vl vl vl vl sg13_lv_nmos ad=0.2p pd=1.4u as=9p ps=90u w=1u l=0.13u pre_layout=0
X4 y x vl vl sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u pre_layout=0
X5 x y vl vl sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.5u pre_layout=0
C0 x y 5.1f
.ends
"""


def devices(text):
    return {device["terminals"][0] + "," + device["terminals"][1] + "," + device["params"]["l"]: device
            for device in parse_spice(text)["cell"]["devices"]}


def test_fingers_of_one_transistor_merge():
    merged = merge(FINGERS)
    print(merged)
    found = parse_spice(merged)["cell"]["devices"]
    assert len(found) == 3
    first = next(d for d in found if d["terminals"] == ["x", "y", "vl", "vl"] and d["params"]["l"] == "0.13u")
    params = {key: value(text, key) for key, text in first["params"].items() if key not in ("l", "pre_layout")}
    print(params)

    # Hand sums: X1 is drawn the other way round, so its as and ad swap
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(3e-6)
    assert params["ad"] == pytest.approx(0.2e-12 + 0.7e-12 + 0.2e-12)
    assert params["as"] == pytest.approx(0.3e-12 + 0.5e-12 + 0.3e-12)
    assert params["pd"] == pytest.approx(1.4e-6 + 4.4e-6 + 1.4e-6)
    assert params["ps"] == pytest.approx(2.4e-6 + 3.4e-6 + 2.4e-6)


def test_other_length_and_gate_stay_apart():
    found = parse_spice(merge(FINGERS))["cell"]["devices"]
    keys = sorted((tuple(d["terminals"]), d["params"]["l"], d["params"]["ng"]) for d in found)
    print(keys)
    assert keys == [(("x", "y", "vl", "vl"), "0.13u", "3"), (("x", "y", "vl", "vl"), "0.5u", "1"),
                    (("y", "x", "vl", "vl"), "0.13u", "1")]


def test_shorted_dummy_dropped_and_capacitance_kept():
    merged = merge(FINGERS)
    assert "vl vl vl vl" not in merged
    assert "C0 x y 5.1f" in merged


@pytest.mark.parametrize("line, words", [
    ("X0 x y vl vl sg13_lv_nmos w=1u pre_layout=0", "no l"),
    ("X0 x y vl vl sg13_lv_nmos w=1u l=0.13q", "not a SPICE number"),
    ("X0 x y vl vl sg13_lv_nmos w=1u l=0.13u garbled", "key=value"),
])
def test_garbled_line_fails(line, words):
    with pytest.raises(MergeError, match=words):
        merge(".subckt cell x y vl\n" + line + "\n.ends\n")


def test_values():
    assert value("0.15978m", "t") == pytest.approx(1.5978e-4)
    assert value("2meg", "t") == pytest.approx(2e6)
    assert value("1e-6", "t") == pytest.approx(1e-6)


# The merged netlist against the unmerged one in a second simulation

STAGE = """.subckt stage x y vl vh
{devices}
C0 x y 5f
.ends
"""

DECK = """* merged against unmerged
.lib {models}/cornerMOSlv.lib mos_tt
.include stage.spice
X1 x y 0 vh stage
V1 x y dc 0 sin(0 0.7 915meg)
Rref y 0 1g
Rload vh 0 6k
Cload vh 0 8p
.control
tran 27p 150n 100n
meas tran vout avg v(vh) from=100n to=150n
.endc
.end
"""


def simulate(folder, devices):
    import os
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    folder.mkdir()
    write_spiceinit(folder)
    (folder / "stage.spice").write_text(STAGE.format(devices=devices))
    (folder / "run.sp").write_text(DECK.format(models=models))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-1500:] + result.stderr[-1500:]
    line = next(line for line in result.stdout.splitlines() if line.strip().startswith("vout"))
    return float(line.split("=")[1].split()[0])


def test_merged_stage_simulates_like_its_fingers(tmp_path):
    fingers = []
    for index in range(4):
        drain, source = ("x", "vh") if index % 2 else ("vh", "x")
        fingers.append(f"XP{index} {drain} y {source} vh sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u")
        fingers.append(f"XQ{index} y x vh vh sg13_lv_pmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u")
        fingers.append(f"XN{index} x y 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.19p as=0.19p pd=1.38u ps=1.38u")
        fingers.append(f"XM{index} y x 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.19p as=0.19p pd=1.38u ps=1.38u")
    body = "\n".join(fingers).replace(" 0 0 ", " vl vl ")
    merged_body = merge(STAGE.format(devices=body))
    merged_devices = "\n".join(line for line in merged_body.splitlines() if line.startswith("X"))
    print(merged_devices)
    assert merged_devices.count("ng=4") == 4
    unmerged = simulate(tmp_path / "fingers", body)
    merged = simulate(tmp_path / "merged", merged_devices)
    print(f"output over 50 ns: fingers {unmerged:.5f} V, merged {merged:.5f} V")
    assert merged == pytest.approx(unmerged, rel=2e-3)
