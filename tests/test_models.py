"""Hand model tests"""

import math
import os
import shutil
from pathlib import Path

import pytest

from conftest import refused as refused_with
from minrect.models import ModelError
from minrect.models.bridge import (fit_resistance, optimum, optimum_output, output_current, pce,
                                   power_utilisation, power_utilisation_slope, threshold)
from minrect.models.driver import (bias_n, bias_p, cmim, gate_load, nmos_levels, pmos_levels,
                                   swing_ratio)


FEMTO = 1e-15
MICRO = 1e-6
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# Seminar's worked examples, "An Approximated Model"
FIRST = dict(delta=0.77, v_out=0.33, v_thp=0.2785, r=579.4, current=22.4e-6)
SECOND = dict(delta=0.77, v_out=0.33, v_thp=0.3117, v_thn=0.2237, r=842.8, r_loss=135.7e3,
              current=33.63e-6, pce=0.7333)


def refused(call, *words):
    """Run a call that must fail with a ModelError that names each word"""
    return refused_with(call, *words, error=ModelError)


def close(value, expected, tolerance=1e-9):
    """Agreement to a relative tolerance"""
    return abs(value - expected) <= tolerance * abs(expected)


# Power utilisation optimum

def test_optimum_at_chi_one():
    k, pu = optimum(1.0)
    print(f"optimum at chi = 1: k = {k:.6f}, full-wave PU = {pu:.6f} (seminar: 0.3942, 0.9226)")
    assert round(k, 4) == 0.3942
    assert round(pu, 4) == 0.9226

    # Check the half-wave value and the peak against its neighbours
    half = power_utilisation(k, 1.0, full_wave=False)
    print(f"half-wave PU at the optimum = {half:.6f}")
    assert close(half, pu / 2)
    for step in (1e-3, -1e-3):
        assert power_utilisation(k + step, 1.0) < pu


def test_optimum_peaks_at_other_chi():
    for chi in (0.3, 0.8, 1.5, 4.0):
        k, pu = optimum(chi)
        print(f"chi = {chi}: k = {k:.6f}, PU = {pu:.6f}")
        assert 0 < k < min(1.0, 1.0 / chi)
        assert abs(power_utilisation_slope(k, chi)) < 1e-9
        for step in (1e-3, -1e-3):
            assert power_utilisation(k + step, chi) < pu


def test_optimum_output():
    # Equation 12 at chi = 1 with U0 = 1 V, R_loss = 99 kohm and R_r = 1 kohm
    k, _ = optimum(1.0)
    value = optimum_output(1.0, 1.0, 99e3, 1e3)
    print(f"optimum Vout = {value:.6f} V, hand 0.39423 x 0.99 = {0.39423 * 0.99:.6f} V")
    assert abs(value - 0.39423 * 0.99) < 1e-5
    assert close(optimum_output(1.0, 2.0, math.inf, None), 2 * k)


def test_slope_is_the_derivative():
    def bracket_product(k, chi):
        return k * (math.sqrt(1 - (chi * k) ** 2) + k * math.asin(chi * k) - k * math.pi / 2)

    step = 1e-6
    for chi in (1.0, 0.8):
        for k in (0.1, 0.3942, 0.7, 0.95):
            numeric = (bracket_product(k + step, chi) - bracket_product(k - step, chi)) / (2 * step)
            slope = power_utilisation_slope(k, chi)
            print(f"chi = {chi}, k = {k}: eq. 11 = {slope:.9f}, numerical = {numeric:.9f}")
            assert abs(slope - numeric) < 1e-7


# Seminar's worked examples, printed beside the model

def test_worked_examples():
    v_in = SECOND["v_out"] / SECOND["delta"]
    chi = SECOND["v_thp"] / SECOND["v_out"]
    value = pce(SECOND["delta"], chi, SECOND["r"], SECOND["r_loss"])
    print(f"second example PCE: model {100 * value:.3f} %, seminar {100 * SECOND['pce']:.2f} %")
    assert math.isfinite(value) and 0 < value < 1

    current = output_current(v_in, SECOND["v_out"], SECOND["v_thp"], SECOND["r"])
    print(f"second example full-wave current: model {current / MICRO:.3f} uA, "
          f"seminar {SECOND['current'] / MICRO:.2f} uA")
    assert math.isfinite(current) and current > 0

    v_in = FIRST["v_out"] / FIRST["delta"]
    current = output_current(v_in, FIRST["v_out"], FIRST["v_thp"], FIRST["r"], full_wave=False)
    print(f"first example one-path current: model {current / MICRO:.3f} uA, "
          f"seminar {FIRST['current'] / MICRO:.1f} uA")
    assert math.isfinite(current) and current > 0


def test_output_current_hand():
    # At Vthp = 0 and Vout = 0 one path carries the mean of Vin sin over a half cycle
    v_in, r = 0.5, 1000.0
    hand = v_in / (math.pi * r)
    value = output_current(v_in, 0.0, 1e-12, r, full_wave=False)
    print(f"one-path current at delta = 0: {value:.6e} A, hand Vin/(pi R) = {hand:.6e} A")
    assert abs(value - hand) < 1e-12
    assert close(output_current(v_in, 0.0, 1e-12, r), 2 * value)


def test_pce_is_the_power_ratio():
    # Integrate one path's output and input power over its conduction by the midpoint rule
    v_in, v_out, v_thp, r, r_loss = 0.5, 0.35, 0.3, 800.0, 100e3
    start = math.asin(v_thp / v_in)
    steps = 20000
    width = (math.pi - 2 * start) / steps
    output = supplied = 0.0
    for n in range(steps):
        source = v_in * math.sin(start + (n + 0.5) * width)
        flow = (source - v_out) / r
        output += v_out * flow * width / (2 * math.pi)
        supplied += source * flow * width / (2 * math.pi)
    supplied += v_in ** 2 / (2 * r_loss)
    value = pce(v_out / v_in, v_thp / v_out, r, r_loss)
    print(f"PCE: eq. 4 = {value:.6f}, integrated = {output / supplied:.6f}")
    assert abs(value - output / supplied) < 1e-6


# Bridge fit

@pytest.mark.parametrize("full_wave", [True, False])
def test_fit_returns_the_resistance(full_wave):
    v_in, v_thp, r = 0.6, 0.30, 842.8
    for v_out in (0.40, 0.45):
        current = output_current(v_in, v_out, v_thp, r, full_wave=full_wave)
        fitted = fit_resistance(v_in, v_out, current, v_thp, full_wave=full_wave)
        print(f"full_wave = {full_wave}, Vout = {v_out} V: current {current / MICRO:.4f} uA, "
              f"fitted R = {fitted:.6f} ohm")
        assert close(fitted, r)


def test_fit_refuses_no_conduction():
    refused(lambda: fit_resistance(0.6, 0.4, 0.0, 0.3), "current")
    refused(lambda: fit_resistance(0.6, 0.4, -1e-6, 0.3), "current")
    refused(lambda: fit_resistance(0.6, 0.4, math.nan, 0.3), "current")

    # Bracket of equation 3 below zero, at delta = 0.99 and chi delta = 0.1
    refused(lambda: fit_resistance(1.0, 0.99, 1e-6, 0.1), "bracket", "v_in", "v_out", "v_thp")


# Threshold extraction

def square_law(v_th, v_ds=0.05, gain=2e-3, slope=0.04, step=0.01, top=1.2):
    """Sweep of a square-law device in the linear region, exponential below"""
    knee = v_th + v_ds / 2 + slope
    i_knee = gain * v_ds * slope
    gates, currents = [], []
    for n in range(round(top / step) + 1):
        v_gs = n * step
        if v_gs >= knee:
            current = gain * (v_gs - v_th - v_ds / 2) * v_ds
        else:
            current = i_knee * math.exp((v_gs - knee) / slope)
        gates.append(v_gs)
        currents.append(current)
    return gates, currents


@pytest.mark.parametrize("v_th, step", [(0.42, 0.01), (0.55, 0.025), (0.30, 0.005)])
def test_threshold_of_square_law(v_th, step):
    gates, currents = square_law(v_th, step=step)
    value = threshold(gates, currents, 0.05)
    print(f"threshold of a {v_th} V square-law sweep in {step} V steps: {value:.6f} V")
    assert abs(value - v_th) < 1e-3


def test_threshold_takes_the_steeper_section():
    # Two straight sections of unequal slope, in both orders
    gates = [0.05 * n for n in range(21)]
    for first, second in ((1e-4, 3e-4), (3e-4, 1e-4)):
        currents = []
        for v_gs in gates:
            if v_gs <= 0.4:
                currents.append(1e-12)
            elif v_gs <= 0.7:
                currents.append(1e-12 + first * (v_gs - 0.4))
            else:
                currents.append(1e-12 + first * 0.3 + second * (v_gs - 0.7))
        steep = 0.4 if first > second else 0.7 - first * 0.3 / second
        value = threshold(gates, currents, 0.02)
        print(f"slopes {first:g} then {second:g} S: threshold {value:.6f} V, hand {steep - 0.01:.6f} V")
        assert abs(value - (steep - 0.01)) < 1e-6


def test_threshold_refuses():
    gates, currents = square_law(0.42)
    refused(lambda: threshold(gates, [1e-12] * len(gates), 0.05), "no conduction")
    refused(lambda: threshold(gates, [2e-9 + 1e-11 * (n % 3) for n in range(len(gates))], 0.05),
            "no conduction")
    refused(lambda: threshold(gates, list(reversed(currents)), 0.05), "gm")
    refused(lambda: threshold(list(reversed(gates)), currents, 0.05), "v_gate_source")
    refused(lambda: threshold(gates[:4], currents[:4], 0.05), "points")
    refused(lambda: threshold(gates, currents[:-1], 0.05), "v_gate_source", "current")
    refused(lambda: threshold(gates, currents[:40] + [math.nan] + currents[41:], 0.05), "current[40]")
    refused(lambda: threshold(gates[:40] + [math.nan] + gates[41:], currents, 0.05), "v_gate_source[40]")
    refused(lambda: threshold(gates, [-value for value in currents], 0.05), "current[0]", "magnitudes")
    refused(lambda: threshold(gates, currents, 0.0), "v_drain_source")
    refused(lambda: threshold(gates, currents, math.nan), "v_drain_source")

    # Accept the shortest sweep
    short = [0.0, 0.3, 0.6, 0.9, 1.2]
    value = threshold(short, [0.0, 0.0, 1e-4 * 0.15, 1e-4 * 0.45, 1e-4 * 0.75], 0.1)
    print(f"five-point sweep: {value:.6f} V")
    assert abs(value - 0.40) < 1e-9


# Driver swing

def test_nmos_levels_hand():
    # Hand: 0.15 - 0.01 = 0.14 V, and 0.14 + 0.40 x 135/162 = 0.473333 V
    low, high = nmos_levels(0.15, 0.01, 0.40, 135 * FEMTO, 27 * FEMTO)
    print(f"NMOS driver: {low:.6f} V to {high:.6f} V, hand 0.140000 to 0.473333 V")
    assert abs(low - 0.14) < 1e-12
    assert abs(high - 0.473333) < 1e-6


def test_pmos_levels_hand():
    # Hand: 1.05 + 0.01 = 1.06 V, and 1.06 - 0.40 x 198/242 = 0.732727 V
    low, high = pmos_levels(1.05, 0.01, 0.40, 198 * FEMTO, 44 * FEMTO)
    print(f"PMOS driver: {low:.6f} V to {high:.6f} V, hand 0.732727 to 1.060000 V")
    assert abs(high - 1.06) < 1e-12
    assert abs(low - 0.732727) < 1e-6


def test_bias_hand():
    print(f"VB1 = {bias_n(0.9, 0.15):.3f} V, VB2 = {bias_p(1.8, 0.15):.3f} V")
    assert close(bias_n(0.9, 0.15), 1.05)
    assert close(bias_p(1.8, 0.15), 1.65)


def test_miller_load_lowers_the_swing():
    c1 = 198 * FEMTO
    doubled = gate_load(20 * FEMTO, 6 * FEMTO, 8 * FEMTO)
    single = gate_load(20 * FEMTO, 6 * FEMTO, 8 * FEMTO, miller=False)
    print(f"gate load {doubled / FEMTO:.1f} fF with Miller, {single / FEMTO:.1f} fF without")
    assert close(doubled, 40 * FEMTO) and close(single, 34 * FEMTO)

    # Hand: 198/238 = 0.831933 and 198/232 = 0.853448, so 0.40 V loses 8.606 mV
    ratios = swing_ratio(c1, doubled), swing_ratio(c1, single)
    print(f"swing ratio {ratios[0]:.6f} with Miller, {ratios[1]:.6f} without")
    assert abs(ratios[0] - 0.831933) < 1e-6 and abs(ratios[1] - 0.853448) < 1e-6
    n_high = nmos_levels(0.15, 0.01, 0.40, c1, doubled)[1], nmos_levels(0.15, 0.01, 0.40, c1, single)[1]
    p_swing = [high - low for low, high in (pmos_levels(1.65, 0.01, 0.40, c1, load) for load in (doubled, single))]
    print(f"NMOS Vo,max falls by {1e3 * (n_high[1] - n_high[0]):.3f} mV, "
          f"PMOS swing by {1e3 * (p_swing[1] - p_swing[0]):.3f} mV, hand 8.606 mV")
    assert abs(n_high[1] - n_high[0] - 8.606e-3) < 1e-6
    assert abs(p_swing[1] - p_swing[0] - 8.606e-3) < 1e-6


def side_for(nominal):
    """Side in m of a square cap_cmim unit of a typ capacitance, from the kit's figures"""
    area, edge = 1.5e-15, 40e-18
    side_um = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * nominal)) / (2 * area)
    return side_um * MICRO


def test_review_r10_ratios():
    # At cap_bcs the area part of a nominal C1 falls by 0.9
    cases = [(150, 34, 0.80), (150, 44, 0.75), (220, 44, 0.82)]
    for nominal, load, expected in cases:
        plain = swing_ratio(0.9 * nominal * FEMTO, load * FEMTO)
        side = side_for(nominal * FEMTO)
        typ = cmim(side, side, "typ")
        bcs = cmim(side, side)
        kit = swing_ratio(bcs, load * FEMTO)
        print(f"C1 {nominal} fF nominal ({typ / FEMTO:.2f} fF at typ, {bcs / FEMTO:.2f} fF at bcs) "
              f"against {load} fF: {plain:.4f} with 0.9 C1, {kit:.4f} with the kit unit "
              f"(review: about {expected})")
        assert close(typ, nominal * FEMTO, 1e-6)
        assert round(plain, 2) == expected and round(kit, 2) == expected


# Kit MIM capacitance

def test_cmim_hand():
    # Hand: 1.5e-15 x 166.41 + 40e-18 x 51.6 = 251.679 fF at typ
    side = 12.9 * MICRO
    hand = {"typ": 1.5e-15 * 166.41 + 40e-18 * 51.6,
            "bcs": 0.9 * 1.5e-15 * 166.41 + 40e-18 * 51.6,
            "wcs": 1.1 * 1.5e-15 * 166.41 + 40e-18 * 51.6}
    for corner, expected in hand.items():
        value = cmim(side, side, corner)
        print(f"cmim 12.9 um square at {corner}: {value / FEMTO:.4f} fF, hand {expected / FEMTO:.4f} fF")
        assert close(value, expected, 1e-12)
    assert close(cmim(side, side), hand["bcs"], 1e-12)

    # Unequal sides in both orders
    assert close(cmim(5 * MICRO, 8 * MICRO, "typ"), 1.5e-15 * 40 + 40e-18 * 26, 1e-12)
    assert close(cmim(8 * MICRO, 5 * MICRO, "typ"), 1.5e-15 * 40 + 40e-18 * 26, 1e-12)


def kit_copy(tmp_path, edit=None, drop=None):
    """Copy of the kit's two capacitor files, one of them edited or left out"""
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        if name != drop:
            shutil.copy(KIT_MODELS / name, folder / name)
    if edit:
        name, old, new = edit
        path = folder / name
        text = path.read_text()
        assert old in text, f"{old!r} is not in the kit's {name}"
        path.write_text(text.replace(old, new))
    print(f"kit copy in {folder}, edit {edit}, left out {drop}")
    return folder


def test_cmim_reads_a_copy(tmp_path):
    folder = kit_copy(tmp_path)
    assert close(cmim(12.9 * MICRO, 12.9 * MICRO, "typ", models=folder), 251.679 * FEMTO, 1e-9)


@pytest.mark.parametrize("edit, drop, words", [
    (None, "cornerCAP.lib", ["cornerCAP.lib"]),
    (None, "capacitors_mod.lib", ["capacitors_mod.lib"]),
    (("cornerCAP.lib", ".param cap_carea = 0.9*1.5E-15", ".param cap_carea = 0.9*{x}"), None, ["cap_carea"]),
    (("cornerCAP.lib", ".ENDL cap_bcs", ".ENDL cap_bcs_gone"), None, ["cap_bcs"]),
    (("capacitors_mod.lib", "CJSW=40E-18", "CJSW=40E-18 NARROW=0.1"), None, ["cmim_core"]),
    (("capacitors_mod.lib", "CJSW=40E-18", "CJSW=forty"), None, ["CJSW"]),
    (("capacitors_mod.lib", ".param sf=1E-6\n.param ic=1E10\nR1", ".param sf=1\n.param ic=1E10\nR1"), None, ["sf"]),
])
def test_cmim_refuses_a_garbled_kit(tmp_path, edit, drop, words):
    folder = kit_copy(tmp_path, edit, drop)
    refused(lambda: cmim(12.9 * MICRO, 12.9 * MICRO, "bcs", models=folder), *words)


def test_cmim_refuses():
    refused(lambda: cmim(12.9 * MICRO, 12.9 * MICRO, "tt"), "corner")
    refused(lambda: cmim(0.0, 12.9 * MICRO), "w")
    refused(lambda: cmim(12.9 * MICRO, -1.0), "l")
    refused(lambda: cmim(12.9, 12.9), "w", "metres")
    assert cmim(1e-3, 1e-3) > 0


# Refusal of inputs out of range, and acceptance just inside

V_IN = 0.43

REFUSALS = {
    "chi delta above 1": (lambda: output_current(V_IN, 0.33, V_IN * 1.001, 800.0), ["chi*delta"]),
    "delta above 1": (lambda: output_current(V_IN, V_IN * 1.001, 0.3, 800.0), ["v_out", "v_in"]),
    "delta below 0": (lambda: output_current(V_IN, -0.01, 0.3, 800.0), ["v_out", "v_in"]),
    "negative r": (lambda: output_current(V_IN, 0.33, 0.3, -800.0), ["r"]),
    "zero v_in": (lambda: output_current(0.0, 0.33, 0.3, 800.0), ["v_in"]),
    "zero v_thp": (lambda: output_current(V_IN, 0.33, 0.0, 800.0), ["v_thp"]),
    "pce chi delta above 1": (lambda: pce(0.8, 1.26, 800.0, 1e5), ["chi*delta"]),
    "pce delta above 1": (lambda: pce(1.001, 0.5, 800.0, 1e5), ["delta"]),
    "pce delta below 0": (lambda: pce(-0.001, 0.5, 800.0, 1e5), ["delta"]),
    "pce chi zero": (lambda: pce(0.77, 0.0, 800.0, 1e5), ["chi"]),
    "pce r zero": (lambda: pce(0.77, 0.9, 0.0, 1e5), ["r"]),
    "pce r_loss negative": (lambda: pce(0.77, 0.9, 800.0, -1e5), ["r_loss"]),
    "pce no input power": (lambda: pce(1.0, 0.2, 800.0, math.inf), ["delta", "chi"]),
    "k above 1": (lambda: power_utilisation(1.001, 0.5), ["k"]),
    "k below 0": (lambda: power_utilisation(-0.001, 0.5), ["k"]),
    "chi k above 1": (lambda: power_utilisation(0.6, 2.0), ["chi*k"]),
    "pu chi negative": (lambda: power_utilisation(0.4, -1.0), ["chi"]),
    "pu sigma negative": (lambda: power_utilisation(0.4, 1.0, sigma=-0.1), ["sigma"]),
    "pu r_loss zero": (lambda: power_utilisation(0.4, 1.0, r_loss=0.0, r_r=50.0), ["r_loss"]),
    "pu r_r missing": (lambda: power_utilisation(0.4, 1.0, r_loss=1e5), ["r_r"]),
    "pu r_r zero": (lambda: power_utilisation(0.4, 1.0, r_loss=1e5, r_r=0.0), ["r_r"]),
    "slope k above 1": (lambda: power_utilisation_slope(1.001, 1.0), ["k"]),
    "slope chi k at 1, chi not 1": (lambda: power_utilisation_slope(0.5, 2.0), ["chi*k"]),
    "optimum chi zero": (lambda: optimum(0.0), ["chi"]),
    "optimum_output u0 zero": (lambda: optimum_output(1.0, 0.0, 1e5, 50.0), ["u0"]),
    "fit r chi delta above 1": (lambda: fit_resistance(V_IN, 0.33, 1e-6, V_IN * 1.001), ["chi*delta"]),
    "swing c1 zero": (lambda: swing_ratio(0.0, 27 * FEMTO), ["c1"]),
    "swing c_load negative": (lambda: swing_ratio(135 * FEMTO, -1 * FEMTO), ["c_load"]),
    "nmos drop negative": (lambda: nmos_levels(0.15, -0.01, 0.4, 135 * FEMTO, 27 * FEMTO), ["v_drop"]),
    "nmos v_rf negative": (lambda: nmos_levels(0.15, 0.01, -0.4, 135 * FEMTO, 27 * FEMTO), ["v_rf"]),
    "pmos drop negative": (lambda: pmos_levels(1.05, -0.01, 0.4, 198 * FEMTO, 44 * FEMTO), ["v_drop"]),
    "pmos c1 negative": (lambda: pmos_levels(1.05, 0.01, 0.4, -198 * FEMTO, 44 * FEMTO), ["c1"]),
    "gate c_gd negative": (lambda: gate_load(20 * FEMTO, -6 * FEMTO, 8 * FEMTO), ["c_gd"]),
    "bias v_l nan": (lambda: bias_n(math.nan, 0.15), ["v_l"]),
    "bias v_osp string": (lambda: bias_p(1.8, "0.15"), ["v_osp"]),
    "v_in none": (lambda: output_current(None, 0.33, 0.3, 800.0), ["v_in"]),
    "r bool": (lambda: output_current(V_IN, 0.33, 0.3, True), ["r"]),
    "k inf": (lambda: power_utilisation(math.inf, 1.0), ["k"]),
}


@pytest.mark.parametrize("case", REFUSALS)
def test_refuses_out_of_range(case):
    call, words = REFUSALS[case]
    print(f"case: {case}")
    refused(call, *words)


def test_accepts_the_limits():
    # chi delta = 1 exactly gives no net current and no output power
    at_limit = output_current(0.3, 0.3, 0.3, 800.0)
    print(f"current at chi delta = 1: {at_limit:g} A")
    assert abs(at_limit) < 1e-15
    print(f"PCE at chi delta = 1 with R_loss: {pce(0.5, 2.0, 800.0, 1e5):g}")
    assert abs(pce(0.5, 2.0, 800.0, 1e5)) < 1e-15

    # delta = 0 and delta = 1
    assert pce(0.0, 1.0, 800.0, 1e5) == 0.0
    assert output_current(V_IN, 0.0, 0.3, 800.0) > 0
    assert math.isfinite(pce(1.0, 1.0, 800.0, 1e5))

    # k = 0 and k = 1 at chi = 1, and chi k = 1 at chi = 2
    assert power_utilisation(0.0, 1.0) == 0.0
    assert abs(power_utilisation(1.0, 1.0)) < 1e-15
    assert abs(power_utilisation(0.5, 2.0)) < 1e-15
    assert power_utilisation_slope(0.0, 0.7) == 1.0
    assert abs(power_utilisation_slope(1.0, 1.0)) < 1e-15
    print("limits accepted: k = 0 and 1, chi k = 1, delta = 0 and 1")

    # Zero load, zero drop and zero RF on the drivers
    assert swing_ratio(135 * FEMTO, 0.0) == 1.0
    assert nmos_levels(0.15, 0.0, 0.0, 135 * FEMTO, 0.0) == (0.15, 0.15)
    assert pmos_levels(1.05, 0.0, 0.0, 198 * FEMTO, 0.0) == (1.05, 1.05)
    assert gate_load(0.0, 0.0, 0.0) == 0.0

    # Infinite R_loss stands for no loss, with or without R_r
    assert power_utilisation(0.4, 1.0, math.inf, 50.0) == power_utilisation(0.4, 1.0)
    assert math.isfinite(pce(0.77, 0.9, 800.0, math.inf))
