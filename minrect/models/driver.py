"""Gate driver swing and bias"""

# Relations of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags",
# Section II, equations 1 to 6. Voltages in V, capacitances in F.

import functools
import os
import re
from pathlib import Path

from minrect.capacitance import CORNERS
from minrect.models import ModelError, non_negative, number, positive


def swing_ratio(c1, c_load):
    """Share C1/(C1 + Cload) of the X-node swing that reaches a driver output"""
    c1 = positive("c1", c1, " F")
    c_load = non_negative("c_load", c_load, " F")
    return c1 / (c1 + c_load)


def nmos_levels(v_b1, v_drop, v_rf, c1, c_load):
    """Lowest and highest output of the NMOS driver, equations 1 and 2"""
    v_b1 = number("v_b1", v_b1)
    v_drop = non_negative("v_drop", v_drop, " V (pass the magnitude)")
    v_rf = non_negative("v_rf", v_rf, " V")
    ratio = swing_ratio(c1, c_load)

    # Clamp the lower peak one drop under VB1
    v_min = v_b1 - v_drop
    return v_min, v_min + v_rf * ratio


def pmos_levels(v_b2, v_drop, v_rf, c1, c_load):
    """Lowest and highest output of the PMOS driver, equations 3 and 4"""
    v_b2 = number("v_b2", v_b2)
    v_drop = non_negative("v_drop", v_drop, " V (pass the magnitude)")
    v_rf = non_negative("v_rf", v_rf, " V")
    ratio = swing_ratio(c1, c_load)

    # Reading of equation 3, V_o,max = V_B2 - V_D,M1,2: the paper calls V_D the
    # drain-source voltage, which is negative for the conducting PMOS (its drain
    # is at VB2, its source at the higher output), so with v_drop taken as the
    # magnitude the upper peak is VB2 + v_drop, the mirror image of equation 1.
    v_max = v_b2 + v_drop
    return v_max - v_rf * ratio, v_max


def bias_n(v_l, v_osn):
    """NMOS driver bias VB1 = VL + Vos,n, equation 5"""
    return number("v_l", v_l) + number("v_osn", v_osn)


def bias_p(v_h, v_osp):
    """PMOS driver bias VB2 = VH - Vos,p, equation 6"""
    return number("v_h", v_h) - number("v_osp", v_osp)


def gate_load(c_gs, c_gd, c_other, miller=True):
    """Capacitance that a driver output drives"""
    c_gs = non_negative("c_gs", c_gs, " F")
    c_gd = non_negative("c_gd", c_gd, " F")
    c_other = non_negative("c_other", c_other, " F")

    # Count Cgd twice, because the driven drain swings in antiphase with the
    # gate at the same amplitude and so the capacitance sees twice the swing
    miller_factor = 2 if miller else 1
    return c_gs + miller_factor * c_gd + c_other


# Largest unit side taken as metres, so that a size given in um fails
LARGEST_SIDE = 1e-3


def cmim(w, l, corner="bcs", models=None):
    """Capacitance in F of one cap_cmim unit of w by l metres at a kit corner"""
    w = positive("w", w, " m")
    l = positive("l", l, " m")
    for name, side in (("w", w), ("l", l)):
        if side > LARGEST_SIDE:
            raise ModelError(f"{name} = {side:g} m is larger than {LARGEST_SIDE:g} m: "
                             f"cmim takes metres, not um")
    if corner not in CORNERS:
        raise ModelError(f"corner = {corner!r} is not one of {', '.join(CORNERS)}")
    if models is None:
        models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    area_cap, perimeter_cap = kit_cmim(str(models), CORNERS[corner])

    # Evaluate the ngspice semiconductor capacitor in um, with no SHORT or
    # NARROW, at its TNOM of 27 C (TC1 = 3.6e-6/K moves it by 0.03 % over 85 K)
    w_um = w * 1e6
    l_um = l * 1e6
    return area_cap * w_um * l_um + perimeter_cap * 2 * (w_um + l_um)


MODEL_LINE = re.compile(r"^\s*\.model\s+cmim_core\s+c\s*\((.*)\)\s*$", re.I | re.M)
SCALE_LINE = re.compile(r"^\s*\.subckt\s+cap_cmim\b(.*?)^\s*\.ends\b", re.I | re.M | re.S)
PRODUCT = re.compile(r"^[-+]?[0-9.]+(e[-+]?[0-9]+)?(\*[-+]?[0-9.]+(e[-+]?[0-9]+)?)*$", re.I)


@functools.lru_cache(maxsize=None)
def kit_cmim(models, section):
    """Area capacitance in F/um2 and edge capacitance in F/um of cmim_core"""
    folder = Path(models)
    texts = {}
    for name in ("cornerCAP.lib", "capacitors_mod.lib"):
        path = folder / name
        if not path.is_file():
            raise ModelError(f"no kit model file {path}; set PDK_ROOT to the folder that holds ihp-sg13g2")
        texts[name] = path.read_text()

    # Find cap_carea in the corner's section
    found = re.search(rf"^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl\s+{section}\s*$",
                      texts["cornerCAP.lib"], re.I | re.M | re.S)
    if not found:
        raise ModelError(f"no section {section} in {folder / 'cornerCAP.lib'}")
    values = re.findall(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$", found.group(1), re.I | re.M)
    if len(values) != 1 or not PRODUCT.match(values[0]):
        raise ModelError(f"cannot read one cap_carea product in section {section} of "
                         f"{folder / 'cornerCAP.lib'}: {values}")
    area_cap = 1.0
    for factor in values[0].split("*"):
        area_cap *= float(factor)

    # Read CJ and CJSW of the model, refusing any parameter that would change its formula
    models_text = texts["capacitors_mod.lib"]
    lines = MODEL_LINE.findall(models_text)
    if len(lines) != 1:
        raise ModelError(f"expected one .model cmim_core line in {folder / 'capacitors_mod.lib'}, found {len(lines)}")
    parameters = {}
    for word in lines[0].split():
        key, equals, value = word.partition("=")
        if not equals:
            raise ModelError(f"cannot read {word!r} in the cmim_core model")
        parameters[key.upper()] = value
    unknown = set(parameters) - {"TC1", "TC2", "TNOM", "CJ", "CJSW"}
    if unknown or parameters.get("CJ", "").lower() != "cap_carea" or "CJSW" not in parameters:
        raise ModelError(f"cmim_core model is not CJ=cap_carea with CJSW and temperature terms only: {parameters}")
    try:
        perimeter_cap = float(parameters["CJSW"])
    except ValueError:
        raise ModelError(f"cmim_core CJSW = {parameters['CJSW']!r} is not a number") from None

    # Check that cap_cmim hands its sizes to the model in um
    body = SCALE_LINE.search(models_text)
    scale = re.findall(r"^\s*\.param\s+sf\s*=\s*(\S+)\s*$", body.group(1), re.I | re.M) if body else []
    try:
        in_um = len(scale) == 1 and float(scale[0]) == 1e-6
    except ValueError:
        in_um = False
    if not in_um:
        raise ModelError(f"cap_cmim does not scale its sizes by sf = 1e-6 in {folder / 'capacitors_mod.lib'}")
    if area_cap <= 0 or perimeter_cap < 0:
        raise ModelError(f"kit cmim values cap_carea = {area_cap:g}, CJSW = {perimeter_cap:g} are not physical")
    return area_cap, perimeter_cap
