"""Signed-off primitive cells"""

from minrect.primitives import mos, pair, via, ring, nmos_iso, mim, chain
from minrect.stages import bridge_stage


# Name, generator and its sizes in um; the large pairs are the first-cut rectifier pairs,
# nmos_iso_large is the first-cut NMOS of stages 2 to 4, and bridge_stage holds both first-cut pairs
CATALOGUE = {
    "mos_n_small": lambda: mos("mos_n_small", "n", w=0.5, l=0.13, fingers=1),
    "mos_n_medium": lambda: mos("mos_n_medium", "n", w=1.0, l=0.5, fingers=4, dummies=True),
    "mos_n_large": lambda: mos("mos_n_large", "n", w=1.0, l=0.13, fingers=10, dummies=True),
    "mos_p_small": lambda: mos("mos_p_small", "p", w=1.0, l=0.13, fingers=1),
    "mos_p_medium": lambda: mos("mos_p_medium", "p", w=2.0, l=0.5, fingers=4, dummies=True),
    "mos_p_large": lambda: mos("mos_p_large", "p", w=2.0, l=0.13, fingers=10, dummies=True),
    "pair_n_small": lambda: pair("pair_n_small", "n", w=0.5, l=0.13, fingers=2),
    "pair_n_medium": lambda: pair("pair_n_medium", "n", w=1.0, l=0.13, fingers=4, driven=True),
    "pair_n_large": lambda: pair("pair_n_large", "n", w=1.0, l=0.13, fingers=10),
    "pair_p_small": lambda: pair("pair_p_small", "p", w=1.0, l=0.13, fingers=2),
    "pair_p_medium": lambda: pair("pair_p_medium", "p", w=2.0, l=0.13, fingers=4, driven=True),
    "pair_p_large": lambda: pair("pair_p_large", "p", w=2.0, l=0.13, fingers=10),
    "via_small": lambda: via("via_small", "m1", "m2", width=0.3, length=1.0),
    "via_medium": lambda: via("via_medium", "m1", "m4", width=0.6, length=2.0),
    "via_large": lambda: via("via_large", "m1", "m6", width=1.64, length=4.0),
    "ring_ptap_small": lambda: ring("ring_ptap_small", "ptap", w=1.0, h=1.0, pitch=0.34),
    "ring_ptap_medium": lambda: ring("ring_ptap_medium", "ptap", w=6.0, h=4.0, pitch=0.5),
    "ring_ptap_large": lambda: ring("ring_ptap_large", "ptap", w=20.0, h=12.0, pitch=1.0),
    "ring_nwell_small": lambda: ring("ring_nwell_small", "nwell", w=1.5, h=1.5, pitch=0.34),
    "ring_nwell_medium": lambda: ring("ring_nwell_medium", "nwell", w=6.0, h=4.0, pitch=0.5),
    "ring_nwell_large": lambda: ring("ring_nwell_large", "nwell", w=20.0, h=12.0, pitch=1.0),
    "nmos_iso_small": lambda: nmos_iso("nmos_iso_small", w=0.5, l=0.13, fingers=1),
    "nmos_iso_medium": lambda: nmos_iso("nmos_iso_medium", w=1.0, l=0.5, fingers=4, dummies=True),
    "nmos_iso_large": lambda: nmos_iso("nmos_iso_large", w=1.0, l=0.13, fingers=10, dummies=True),
    "mim_small": lambda: mim("mim_small", w=7.0, l=7.0, rows=1, columns=2),
    "mim_medium": lambda: mim("mim_medium", w=12.9, l=12.9, rows=2, columns=2),
    "mim_large": lambda: mim("mim_large", w=12.9, l=12.9, rows=2, columns=4),
    "chain_n_small": lambda: chain("chain_n_small", "n", w=0.5, l=0.13, count=2, taps=[1]),
    "chain_n_medium": lambda: chain("chain_n_medium", "n", w=1.0, l=1.0, count=4, taps=[1, 2, 3]),
    "chain_n_large": lambda: chain("chain_n_large", "n", w=0.5, l=5.0, count=8, taps=[2, 4, 6]),
    "chain_p_small": lambda: chain("chain_p_small", "p", w=0.5, l=0.13, count=2, taps=[1]),
    "chain_p_medium": lambda: chain("chain_p_medium", "p", w=1.0, l=1.0, count=4, taps=[2], body="source"),
    "chain_p_large": lambda: chain("chain_p_large", "p", w=0.5, l=5.0, count=6, taps=[2, 4], body="source"),
    "bridge_stage": lambda: bridge_stage("bridge_stage", wn=1.0, wp=2.0, l=0.13, fingers=10),
}


def build(name):
    """Generate one catalogued cell"""
    try:
        return CATALOGUE[name]()
    except KeyError:
        raise KeyError(f"no cell named {name!r} in the catalogue") from None

