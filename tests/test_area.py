# ==============================================================================
# test_area.py : device area estimate of the schematics
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("area", ROOT / "doc" / "area.py")
area = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area)

CELLS = {"sg13g2_inv_1": 5.4432}


def test_known_devices():
    text = """.subckt block a b vdd vss
XM1  a b vss vss  sg13_lv_nmos  w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xc   a vss  cap_cmim  w=10u l=10u
Xr   a b vss  rppd  w=0.5u l=20u
Xi   b a vdd vss  sg13g2_inv_1
Xw   a vss  cparasitic  c=5f
.ends"""
    assert area.device_area(text, CELLS) == pytest.approx(2.68 + 100 + 10 + 5.4432)


def test_factor_of_two_in_width_shows():
    one = "XM1 a b c c sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p"
    two = "XM1 a b c c sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p"
    assert area.device_area(two, CELLS) == pytest.approx(2 * area.device_area(one, CELLS))


def test_liberty_areas(tmp_path):
    path = tmp_path / "cells.lib"
    path.write_text('cell (sg13g2_inv_1) {\n area : 5.4432;\n}\ncell ("sg13g2_buf_1") {\n'
                    ' area : 7.2576;\n}\n')
    assert area.cell_areas(path) == {"sg13g2_inv_1": 5.4432, "sg13g2_buf_1": 7.2576}


@pytest.mark.parametrize("text", ["XM1 a b c c sg13_lv_nmos w=1u l=1u",
                                  "XM1 a b c c sg13_lv_nmos w=1x l=1u as=1p ad=1p",
                                  "XM1 a b c c sg13_lv_nmos w=1u\n+ l=1u as=1p ad=1p"])
def test_garbled_devices_raise(text):
    with pytest.raises(area.AreaError):
        area.device_area(text, CELLS)


def test_liberty_without_areas_raises(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (x) {\n}\n")
    with pytest.raises(area.AreaError):
        area.cell_areas(path)


def test_own_subcircuit_counts_each_instance():
    text = """.subckt half a vss
XM1  a a vss vss  sg13_lv_nmos  w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends half
.subckt block a b vss
Xone  a vss  half
Xtwo  b vss  half
XM2  a b vss vss  sg13_lv_nmos  w=2u l=1u ng=1 as=0.5p ad=0.5p ps=2.68u pd=2.68u
.ends block"""
    assert area.device_area(text, CELLS) == pytest.approx(2 * 2.68 + 3.0)


@pytest.mark.parametrize("text", [".subckt a x\nXself x a\n.ends a",
                                  ".subckt a x\nXM1 x x x x sg13_lv_nmos w=1u l=1u as=1p ad=1p"])
def test_broken_subcircuits_raise(text):
    with pytest.raises(area.AreaError):
        area.device_area(text, CELLS)
