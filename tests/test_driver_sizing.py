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
    assert "driver_p" not in sizes
    assert ".subckt gate_driver_pb x y vb gx gy vh kx ky" in netlist
    assert "Xdn1 rf_p rf_n vbn1 gnx1 gny1 gnd x2 y2 gate_driver_nb" in netlist


def test_resizes_one_cell_only(tmp_path):
    netlist, sizes = sizing.block_netlist({"nb": (1.0, 0.5)}, {"pb": 15.0}, write(tmp_path, BLOCK + DRIVERS))
    print(sizes)
    assert sizes["driver_nb"] == (1.0, 0.5)
    assert sizes["driver_n"] == (3.0, 0.75)
    assert sizes["cap_pb"] == (15e-6, 15e-6)
    assert sizes["cap_nb"] == (9.95e-6, 9.95e-6)
    assert "XM1 vb kx gx vl sg13_lv_nmos w=1.0u l=0.5u" in netlist


def test_refuses_a_size_for_a_cell_the_block_does_not_use(tmp_path):
    path = write(tmp_path, BLOCK + DRIVERS)
    refused(lambda: sizing.block_netlist({"p": (5.0, 0.25)}, netlist=path), "gate_driver_p", "does not use",
            error=sizing.SizingError)


def test_refuses_a_block_without_a_pmos_driver(tmp_path):
    text = BLOCK.replace("Xdp2 x2 y2 vbp2 gpx2 gpy2 v2 rf_p rf_n gate_driver_pb\n", "")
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
