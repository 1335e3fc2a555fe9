"""Differential bridge current, PCE and power utilisation"""

# Relations of the seminar "Low Power CMOS Rectifier and Chien Search Design
# for RFID Tags", sections "An Approximated Model" (equations 3 and 4) and
# "Matching to Non-Linear Load" (equations 10 to 12). Voltages in V, currents
# in A, resistances in ohm. delta = Vout/Vin, chi = Vthp/Vout.

import math

from minrect.models import ModelError, between, non_negative, number, positive


def conduction(name, sine):
    """Check the sine of the angle where conduction starts"""
    if sine > 1:
        raise ModelError(f"{name} = {sine:g} is above 1, so there is no conduction angle")
    return sine


def bracket(delta, chi_delta):
    """Bracket of equation 3, 2 sqrt(1 - (chi delta)^2) - pi delta + 2 delta asin(chi delta)"""
    return (2 * math.sqrt(1 - chi_delta ** 2) - math.pi * delta
            + 2 * delta * math.asin(chi_delta))


def bridge_voltages(v_in, v_out, v_thp):
    """v_in, delta and chi delta of a set of voltages, checked"""
    v_in = positive("v_in", v_in, " V")
    v_out = number("v_out", v_out)
    v_thp = positive("v_thp", v_thp, " V")
    delta = between("delta = v_out/v_in", v_out / v_in, 0.0, 1.0)
    return v_in, delta, conduction("chi*delta = v_thp/v_in", v_thp / v_in)


def output_current(v_in, v_out, v_thp, r, full_wave=True):
    """Mean output current of the bridge, equation 3"""
    v_in, delta, chi_delta = bridge_voltages(v_in, v_out, v_thp)
    r = positive("r", r, " ohm")

    # Reading of equation 3: it is one conducting path, the mean of
    # (Vin sin wt - Vout)/R over the half cycle where Vin sin wt > Vthp, taken
    # over a whole cycle. The seminar's first example (22.4 uA at 579.4 ohm)
    # agrees with it as printed and its second (33.63 uA at 842.8 ohm) with
    # twice it. The differential bridge conducts in both half cycles, so the
    # full-wave current is twice equation 3. A negative result is a net
    # reverse current of the model.
    paths = 2 if full_wave else 1
    return paths * v_in / (2 * math.pi * r) * bracket(delta, chi_delta)


def pce(delta, chi, r, r_loss):
    """Power conversion efficiency of the bridge as a fraction, equation 4"""
    delta = between("delta", delta, 0.0, 1.0)
    chi = positive("chi", chi)
    r = positive("r", r, " ohm")
    r_loss = positive("r_loss", r_loss, " ohm", infinite=True)
    chi_delta = conduction("chi*delta", chi * delta)
    root = math.sqrt(1 - chi_delta ** 2)

    # Take the numerator as delta times the bracket of equation 3, which is
    # delta^2 (2/delta sqrt(...) - pi + 2 asin(...)) as printed but holds at delta = 0.
    # The ratio is the same for one path or both, with R_loss per path.
    output = delta * bracket(delta, chi_delta)
    conducted = math.pi / 2 - math.asin(chi_delta) + delta * (chi - 2) * root
    supplied = conducted + math.pi * r / r_loss
    if supplied <= 0:
        raise ModelError(f"delta = {delta:g} and chi = {chi:g} give no net input power "
                         f"({supplied:g}), so the PCE has no meaning")
    return output / supplied


def load_share(r_loss, r_r):
    """R_loss/(R_loss + R_r), which is 1 with no loss resistor"""
    r_loss = positive("r_loss", r_loss, " ohm", infinite=True)
    if r_r is None:
        if math.isinf(r_loss):
            return 1.0
        raise ModelError(f"r_r must be given with a finite r_loss = {r_loss:g} ohm")
    r_r = positive("r_r", r_r, " ohm")
    if math.isinf(r_loss):
        return 1.0
    return r_loss / (r_loss + r_r)


def matching(k, chi):
    """k and chi of equations 10 and 11, checked"""
    k = between("k", k, 0.0, 1.0)
    chi = positive("chi", chi)
    conduction("chi*k", chi * k)
    return k, chi


def power_utilisation(k, chi, r_loss=math.inf, r_r=None, sigma=0.0, full_wave=True):
    """Share of the antenna's available power that reaches Vout, equation 10"""
    k, chi = matching(k, chi)
    sigma = non_negative("sigma", sigma)
    share = load_share(r_loss, r_r)
    chi_k = chi * k

    # Reading of equation 10: as printed it is one half-wave, peaking at
    # k = 0.39423 with 0.46130 at chi = 1, and the seminar's full-wave 0.9226
    # is twice it. A negative result is a net reverse power of the model.
    paths = 2 if full_wave else 1
    return (paths * share * 8 * k / ((1 + sigma) * math.pi)
            * (math.sqrt(1 - chi_k ** 2) + k * math.asin(chi_k) - k * math.pi / 2))


def power_utilisation_slope(k, chi):
    """Equation 11, d/dk of k [sqrt(1 - (chi k)^2) + k asin(chi k) - k pi/2]"""
    k, chi = matching(k, chi)
    chi_k = chi * k

    # Equation 11 drops the constant factor of equation 10, so only its sign
    # and its zero carry over. At chi k = 1 its last term is finite only for chi = 1.
    if chi_k == 1:
        if chi != 1:
            raise ModelError(f"chi*k = 1 with chi = {chi:g}: the slope is infinite there")
        return 2 * k * math.asin(1.0) - k * math.pi
    root = math.sqrt(1 - chi_k ** 2)
    return (root + 2 * k * math.asin(chi_k) - k * math.pi
            + (1 - chi) * chi * k ** 2 / root)


# Halvings of the interval of k, which leave it far below double precision
BISECTIONS = 100


def optimum(chi):
    """k at the peak of the power utilisation and the full-wave PU there"""
    chi = positive("chi", chi)

    # Bisect the slope over 0 < k < min(1, 1/chi). It is 1 at k = 0 and
    # negative just below the upper end, with one change of sign between
    # (seen on a scan from chi = 0.05 to 50), so only midpoints are evaluated.
    low, high = 0.0, min(1.0, 1.0 / chi)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if power_utilisation_slope(middle, chi) > 0:
            low = middle
        else:
            high = middle
    k = (low + high) / 2
    return k, power_utilisation(k, chi)


def optimum_output(chi, u0, r_loss, r_r):
    """Vout at the peak of the power utilisation, equation 12"""
    u0 = positive("u0", u0, " V")
    k, _ = optimum(chi)

    # Generalise the printed 0.3942 to the optimum k at this chi
    return k * load_share(r_loss, r_r) * u0


def fit_resistance(v_in, v_out, current, v_thp, full_wave=True):
    """R at which equation 3 gives a measured mean output current"""
    v_in, delta, chi_delta = bridge_voltages(v_in, v_out, v_thp)
    current = number("current", current)
    if current <= 0:
        raise ModelError(f"current = {current:g} A is not positive: no conduction to fit")
    shape = bracket(delta, chi_delta)
    if shape <= 0:
        raise ModelError(f"the bracket of equation 3 is {shape:g} at v_in = {v_in:g} V, "
                         f"v_out = {v_out:g} V, v_thp = {v_thp:g} V: no net conduction to fit")

    # Solve equation 3 for R
    paths = 2 if full_wave else 1
    return paths * v_in / (2 * math.pi * current) * shape


# Least current of a conducting sweep. It lies three decades above the
# current of ngspice's default gmin (1e-12 S) at a Vds of 1 V, so gmin alone
# never reads as conduction.
CONDUCTION_FLOOR = 1e-9

# Least rise of the current across a sweep, so that flat leakage with noise
# is never read as a transistor turning on
LEAST_RISE = 100

# Fewest points of a sweep: some below the threshold, some above, and a peak of gm
FEWEST_POINTS = 5


def threshold(v_gate_source, current, v_drain_source, floor=CONDUCTION_FLOOR):
    """Threshold from a sweep of |Vgs| against |Id| at a small fixed |Vds|"""
    v_drain_source = positive("v_drain_source", v_drain_source, " V")
    floor = positive("floor", floor, " A")
    try:
        v_gate_source = list(v_gate_source)
        current = list(current)
    except TypeError:
        raise ModelError("v_gate_source and current must be sequences of numbers") from None
    if len(v_gate_source) != len(current):
        raise ModelError(f"v_gate_source has {len(v_gate_source)} points but current has {len(current)}")
    if len(v_gate_source) < FEWEST_POINTS:
        raise ModelError(f"the sweep has {len(v_gate_source)} points, fewer than {FEWEST_POINTS}")
    gates = [non_negative(f"v_gate_source[{i}]", value, " V (pass magnitudes)")
             for i, value in enumerate(v_gate_source)]
    drains = [non_negative(f"current[{i}]", value, " A (pass magnitudes)")
              for i, value in enumerate(current)]
    for i in range(1, len(gates)):
        if gates[i] <= gates[i - 1]:
            raise ModelError(f"v_gate_source is not strictly rising at point {i} "
                             f"({gates[i - 1]:g} V, then {gates[i]:g} V)")

    # Refuse a sweep whose current never rises clear of the floor
    largest = max(drains)
    if largest <= floor:
        raise ModelError(f"current never rises above {floor:g} A (largest {largest:g} A): no conduction")
    if largest < LEAST_RISE * min(drains):
        raise ModelError(f"current rises only from {min(drains):g} A to {largest:g} A, "
                         f"less than {LEAST_RISE} times: no conduction from below the threshold")

    # Take gm between neighbouring points, at their midpoint
    best = None
    for i in range(len(gates) - 1):
        gm = (drains[i + 1] - drains[i]) / (gates[i + 1] - gates[i])
        if best is None or gm > best[0]:
            best = (gm, (gates[i] + gates[i + 1]) / 2, (drains[i] + drains[i + 1]) / 2)
    gm, v_peak, i_peak = best
    if gm <= 0:
        raise ModelError(f"gm is never positive (largest {gm:g} S): no conduction")
    if i_peak <= floor:
        raise ModelError(f"gm peaks at {v_peak:g} V where the current {i_peak:g} A is below "
                         f"{floor:g} A: no conduction there")

    # Extrapolate the tangent at the gm peak to zero current, less Vds/2
    value = v_peak - i_peak / gm - v_drain_source / 2
    if value <= 0:
        raise ModelError(f"the extrapolated threshold {value:g} V is not positive")
    return value
