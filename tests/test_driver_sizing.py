"""Netlist handling of the driver sizing script"""

import importlib.util

import pytest

from conftest import ROOT, refused


def load_script():
    spec = importlib.util.spec_from_file_location("driver_sizing", ROOT / "scripts" / "driver_sizing.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sizing = load_script()

DRIVERS = """
.subckt gate_driver_p x y vb gx gy vh
XC1 y gx cap_cmim w=12.06e-6 l=12.06e-6 m=1
XC2 x gy cap_cmim w=12.06e-6 l=12.06e-6 m=1
XM1 vb gy gx vh sg13_lv_pmos w=5u l=0.25u ng=1 m=1
XM2 vb gx gy vh sg13_lv_pmos w=5u l=0.25u ng=1 m=1
.ends
.subckt gate_driver_n x y vb gx gy vl
XC1 y gx cap_cmim w=9.95e-6 l=9.95e-6 m=1
XC2 x gy cap_cmim w=9.95e-6 l=9.95e-6 m=1
XM1 vb gy gx vl sg13_lv_nmos w=3u l=0.75u ng=1 m=1
XM2 vb gx gy vl sg13_lv_nmos w=3u l=0.75u ng=1 m=1
.ends
.subckt gate_driver_nb x y vb gx gy vl kx ky
XC1 y gx cap_cmim w=9.95e-6 l=9.95e-6 m=1
XC2 x gy cap_cmim w=9.95e-6 l=9.95e-6 m=1
XM1 vb kx gx vl sg13_lv_nmos w=3u l=0.75u ng=1 m=1
XM2 vb ky gy vl sg13_lv_nmos w=3u l=0.75u ng=1 m=1
.ends
.subckt gate_driver_pb x y vb gx gy vh kx ky
XC1 y gx cap_cmim w=12.06e-6 l=12.06e-6 m=1
XC2 x gy cap_cmim w=12.06e-6 l=12.06e-6 m=1
XM1 vb kx gx vh sg13_lv_pmos w=5u l=0.25u ng=1 m=1
XM2 vb ky gy vh sg13_lv_pmos w=5u l=0.25u ng=1 m=1
.ends
"""

BLOCK = """.subckt driven_gate_rectifier rf_p rf_n vdc gnd
XMP1x rf_p gpx1 v1 v1 sg13_lv_pmos w=20u l=0.13u ng=10 m=1
XMP1y rf_n gpy1 v1 v1 sg13_lv_pmos w=20u l=0.13u ng=10 m=1
Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 gate_driver_p
Xdn1 rf_p rf_n vbn1 gnx1 gny1 gnd x2 y2 gate_driver_nb
Xdp2 x2 y2 vbp2 gpx2 gpy2 v2 rf_p rf_n gate_driver_pb
Xdn4 x4 y4 vbn4 gnx4 gny4 v3 gate_driver_n
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "block.spice"
    path.write_text(text)
    return path


def test_takes_every_driver_cell_the_block_uses(tmp_path):
    netlist, sizes = sizing.block_netlist(netlist=write(tmp_path, BLOCK + DRIVERS))
    print(sizes)
    assert sizes["driver_n"] == (3.0, 0.75)
    assert sizes["driver_nb"] == (3.0, 0.75)
    assert sizes["driver_pb"] == (5.0, 0.25)
    assert sizes["cap_pb"] == (12.06e-6, 12.06e-6)
    assert sizes["driver_p"] == (5.0, 0.25)
    assert ".subckt gate_driver_pb x y vb gx gy vh kx ky" in netlist
    assert "Xdn1 rf_p rf_n vbn1 gnx1 gny1 gnd x2 y2 gate_driver_nb" in netlist


CLAMP = """
.subckt negative_clamp x y kx ky gnd
XC1 x kx cap_cmim w=9.95e-6 l=9.95e-6 m=1
XC2 y ky cap_cmim w=9.95e-6 l=9.95e-6 m=1
XM1 kx kx gnd gnd sg13_lv_nmos w=10u l=0.13u ng=1 m=1
XM2 ky ky gnd gnd sg13_lv_nmos w=10u l=0.13u ng=1 m=1
.ends
"""


def test_copies_the_clamp_of_the_edge_driver(tmp_path):
    text = BLOCK.replace("Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 gate_driver_p\n",
                         "Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 x0 y0 gate_driver_pb\nXneg rf_p rf_n x0 y0 gnd negative_clamp\n")
    netlist, _ = sizing.block_netlist(netlist=write(tmp_path, text + DRIVERS + CLAMP))
    print(netlist)
    assert ".subckt negative_clamp x y kx ky gnd" in netlist
    assert "XM1 kx kx gnd gnd sg13_lv_nmos w=10u l=0.13u ng=1 m=1" in netlist
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, text + DRIVERS)), "negative_clamp",
            error=sizing.SizingError)


def test_resizes_one_cell_only(tmp_path):
    netlist, sizes = sizing.block_netlist({"nb": (1.0, 0.5)}, {"pb": 15.0}, write(tmp_path, BLOCK + DRIVERS))
    print(sizes)
    assert sizes["driver_nb"] == (1.0, 0.5)
    assert sizes["driver_n"] == (3.0, 0.75)
    assert sizes["cap_pb"] == (15e-6, 15e-6)
    assert sizes["cap_nb"] == (9.95e-6, 9.95e-6)
    assert "XM1 vb kx gx vl sg13_lv_nmos w=1.0u l=0.5u" in netlist


def test_refuses_a_size_for_a_cell_the_block_does_not_use(tmp_path):
    text = BLOCK.replace("Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 gate_driver_p\n", "") + DRIVERS
    refused(lambda: sizing.block_netlist({"p": (5.0, 0.25)}, netlist=write(tmp_path, text)), "gate_driver_p",
            "does not use", error=sizing.SizingError)


def test_refuses_a_block_without_a_pmos_driver(tmp_path):
    text = BLOCK.replace("Xdp2 x2 y2 vbp2 gpx2 gpy2 v2 rf_p rf_n gate_driver_pb\n", "")
    text = text.replace("Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 gate_driver_p\n", "")
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, text + DRIVERS)), "no NMOS or no PMOS",
            error=sizing.SizingError)


def test_refuses_a_used_cell_that_is_missing(tmp_path):
    text = BLOCK + DRIVERS.split(".subckt gate_driver_pb")[0]
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, text)), "gate_driver_pb",
            error=sizing.SizingError)


def test_refuses_unequal_pair_sizes(tmp_path):
    text = BLOCK + DRIVERS.replace("XM2 vb ky gy vl sg13_lv_nmos w=3u", "XM2 vb ky gy vl sg13_lv_nmos w=2u")
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, text)), "differ", error=sizing.SizingError)


def test_refuses_a_missing_netlist(tmp_path):
    refused(lambda: sizing.block_netlist(netlist=tmp_path / "none.spice"), "make netlists",
            error=sizing.SizingError)


@pytest.mark.parametrize("cores", ["2-4", "2,3,4", "5"])
def test_takes_a_core_list(cores):
    sizing.set_cores(cores)
    assert sizing.CORES == cores
    sizing.set_cores("2-7")


@pytest.mark.parametrize("cores", ["", "2-", "all", "2 4"])
def test_refuses_a_garbled_core_list(cores):
    with pytest.raises(SystemExit):
        sizing.set_cores(cores)


# Edge-stage variants of the scratch deck

def lines_of(netlist):
    return [" ".join(line.split()) for line in netlist.splitlines()]


@pytest.mark.parametrize("variant, expected", [
    ("stage1-conventional", ["XMP1x rf_p rf_n v1 v1 sg13_lv_pmos w=20u l=0.13u ng=10 m=1",
                             "XMP1y rf_n rf_p v1 v1 sg13_lv_pmos w=20u l=0.13u ng=10 m=1"]),
    ("stage1-bodies-gnd", ["Xdp1 rf_p rf_n vbp1 gpx1 gpy1 gnd gate_driver_p"]),
    ("stage1-rf-clamps", ["Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 rf_p rf_n gate_driver_pb"]),
    ("stage1-rf-clamps-parallel", ["Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 gate_driver_p",
                                   "XM3s1 vbp1 rf_p gpx1 v1 sg13_lv_pmos w=5.0u l=0.25u ng=1 m=1",
                                   "XM4s1 vbp1 rf_n gpy1 v1 sg13_lv_pmos w=5.0u l=0.25u ng=1 m=1"]),
    ("stage1-nmos-driver", ["Xdp1 rf_p rf_n vneg1 gpx1 gpy1 vneg1 rf_p rf_n gate_driver_nb",
                            "Vneg1 vneg1 gnd DC -0.25"]),
    ("stage1-dtmos", ["XM1 vb gy gx gy sg13_lv_pmos w=5u l=0.25u ng=1 m=1",
                      "XM2 vb gx gy gx sg13_lv_pmos w=5u l=0.25u ng=1 m=1"]),
    ("stage4-dtmos", ["XM1 vb gy gx gy sg13_lv_nmos w=3u l=0.75u ng=1 m=1",
                      "XM2 vb gx gy gx sg13_lv_nmos w=3u l=0.75u ng=1 m=1"]),
])
def test_variant_rewrites_the_edge_driver(tmp_path, variant, expected):
    netlist, sizes = sizing.block_netlist(netlist=write(tmp_path, BLOCK + DRIVERS), variants=[variant], vos_p=0.25)
    found = lines_of(netlist)
    print(variant, sizes)
    for line in expected:
        print("expect:", line)
        assert line in found
    # The boosted cells and the other edge driver keep their own bodies
    assert "XM1 vb kx gx vl sg13_lv_nmos w=3u l=0.75u ng=1 m=1" in found
    if variant != "stage4-dtmos":
        assert "XM1 vb gy gx vl sg13_lv_nmos w=3u l=0.75u ng=1 m=1" in found


def test_nmos_driver_variant_drops_the_pmos_cell(tmp_path):
    netlist, sizes = sizing.block_netlist(netlist=write(tmp_path, BLOCK + DRIVERS), variants=["stage1-nmos-driver"],
                                          vos_p=0.2)
    print(sizes)
    assert "driver_p" not in sizes
    assert ".subckt gate_driver_p " not in netlist


def test_nmos_driver_variant_needs_vos(tmp_path):
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, BLOCK + DRIVERS), variants=["stage1-nmos-driver"]),
            "Vos,p", error=sizing.SizingError)


def test_stage1_variant_refuses_another_stage1_driver(tmp_path):
    text = BLOCK.replace("Xdp1 rf_p rf_n vbp1 gpx1 gpy1 v1 gate_driver_p", "Xdp1 rf_p rf_n vbp2 gpx1 gpy1 v1 gate_driver_p")
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, text + DRIVERS), variants=["stage1-rf-clamps"]),
            "Xdp1", error=sizing.SizingError)


def test_stage1_variant_refuses_a_missing_device(tmp_path):
    text = BLOCK.replace("XMP1y rf_n gpy1 v1 v1 sg13_lv_pmos w=20u l=0.13u ng=10 m=1\n", "")
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, text + DRIVERS), variants=["stage1-conventional"]),
            "XMP1y", error=sizing.SizingError)


def test_body_variant_refuses_a_cell_used_twice(tmp_path):
    text = BLOCK.replace(".ends", "Xdn3 x3 y3 vbn3 gnx3 gny3 v2 gate_driver_n\n.ends")
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, text + DRIVERS), variants=["stage4-dtmos"]),
            "gate_driver_n", error=sizing.SizingError)


def test_refuses_an_unknown_variant(tmp_path):
    refused(lambda: sizing.block_netlist(netlist=write(tmp_path, BLOCK + DRIVERS), variants=["stage9"]),
            "stage9", error=sizing.SizingError)
