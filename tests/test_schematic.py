"""zutile.schematic.read: ports, devices and sizes; a bad line stops with file:line."""

import re

import pytest

from conftest import ROOT, write_spice
from zutile import schematic
from zutile.schematic import SchematicError

NMOS = "XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u"


def refused(path, where: str, *words: str) -> None:
    with pytest.raises(SchematicError, match=re.escape(where)) as exc:
        schematic.read(path)
    for word in words:
        assert word in str(exc.value)


def test_committed_inverter():
    sch = schematic.read(ROOT / "cells" / "zt_inv_1.spice")
    assert sch.name == "zt_inv_1"
    assert sch.ports == ("A", "Y", "VDD", "VSS")
    assert len(sch.devices) == 2
    mn, mp = sch.device("XMN"), sch.device("XMP")
    assert (mn.model, mn.d, mn.g, mn.s, mn.b) == ("sg13_hv_nmos", "Y", "A", "VSS", "VSS")
    assert (mn.w_um, mn.l_um, mn.ng, mn.is_pmos) == (1.0, 0.45, 1, False)
    assert (mp.model, mp.w_um, mp.l_um, mp.is_pmos) == ("sg13_hv_pmos", 1.4, 0.40, True)


def test_continuation_lines(tmp_path):
    path = write_spice(tmp_path, "XMN Y A VSS VSS sg13_hv_nmos", "+ w=1.0u",
                       "* a comment between", "+ l=0.45u ng=2")
    dev = schematic.read(path).devices[0]
    assert (dev.w_um, dev.l_um, dev.ng, dev.line) == (1.0, 0.45, 2, 3)


def test_continuation_error_names_first_line(tmp_path):
    path = write_spice(tmp_path, "XMN Y A VSS VSS sg13_hv_nmos", "+ l=0.45u")
    refused(path, f"{path}:3", "w=")


@pytest.mark.parametrize("text, um", [("1.0u", 1.0), ("1.0U", 1.0), ("1000n", 1.0),
                                      ("1e3n", 1.0), ("0.001m", 1.0), ("1.005u", 1.005)])
def test_units(tmp_path, text, um):
    path = write_spice(tmp_path, f"XMN Y A VSS VSS sg13_hv_nmos w={text} l=0.45u")
    assert schematic.read(path).devices[0].w_um == um


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "nfet_nokit"])
def test_unknown_device(tmp_path, model):
    path = write_spice(tmp_path, f"XMN Y A VSS VSS {model} w=1.0u l=0.45u")
    refused(path, f"{path}:3", model)


@pytest.mark.parametrize("line, key", [("XMN Y A VSS VSS sg13_hv_nmos l=0.45u", "w="),
                                       ("XMN Y A VSS VSS sg13_hv_nmos w=1.0u", "l=")])
def test_missing_size(tmp_path, line, key):
    path = write_spice(tmp_path, "XMP Y A VDD VDD sg13_hv_pmos w=1.4u l=0.40u", line)
    refused(path, f"{path}:4", key)


@pytest.mark.parametrize("size", ["w=1.0025u", "l=0.4475u", "w=1002.5n", "w=0u"])
def test_size_off_grid(tmp_path, size):
    key = size.split("=")[0]
    other = "l=0.45u" if key == "w" else "w=1.0u"
    path = write_spice(tmp_path, f"XMN Y A VSS VSS sg13_hv_nmos {size} {other}")
    refused(path, f"{path}:3", size)


@pytest.mark.parametrize("size", ["w=1.0um", "w=abc", "w=-1u", "w="])
def test_size_garbled(tmp_path, size):
    path = write_spice(tmp_path, f"XMN Y A VSS VSS sg13_hv_nmos {size} l=0.45u")
    refused(path, f"{path}:3", "w=")


@pytest.mark.parametrize("extra, word", [("m=2", "m=2"), ("ng=0", "ng=0"), ("ng=1.5", "ng=1.5")])
def test_multiplier_and_fingers(tmp_path, extra, word):
    path = write_spice(tmp_path, f"{NMOS} {extra}")
    refused(path, f"{path}:3", word)


@pytest.mark.parametrize("line", ["R1 Y A 1k", "XMN Y A VSS sg13_hv_nmos w=1.0u l=0.45u"])
def test_not_a_four_terminal_mosfet(tmp_path, line):
    refused(write_spice(tmp_path, line), "zt_x.spice:3")


def test_subckt_without_ends(tmp_path):
    path = tmp_path / "zt_x.spice"
    path.write_text(f"* zt_x\n.subckt zt_x A Y VDD VSS\n{NMOS}\n")
    refused(path, str(path), "zt_x", ".ends")


def test_two_subckts_need_a_name(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(f"* two\n.subckt zt_a A Y VDD VSS\n{NMOS}\n.ends\n"
                    ".subckt zt_b VDD VSS\n.ends\n")
    refused(path, str(path), "2 subcircuits")
    assert schematic.read(path, "zt_b").ports == ("VDD", "VSS")
    with pytest.raises(SchematicError, match="no .subckt zt_nokit"):
        schematic.read(path, "zt_nokit")


def test_element_outside_subckt(tmp_path):
    path = tmp_path / "zt_x.spice"
    path.write_text(f"* zt_x\n{NMOS}\n.subckt zt_x A Y VDD VSS\n.ends\n")
    refused(path, f"{path}:2", "outside")


def test_missing_file(tmp_path):
    refused(tmp_path / "zt_nokit.spice", str(tmp_path / "zt_nokit.spice"), "not found")


def test_continuation_with_nothing_before(tmp_path):
    path = tmp_path / "zt_x.spice"
    path.write_text("+ w=1.0u\n.subckt zt_x A\n.ends\n")
    with pytest.raises(SchematicError, match=f"{path}:1"):
        schematic.read(path)
