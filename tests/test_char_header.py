"""zutile.char.ngspice.header: a netlist of thick-oxide MOS, R and C loads only cornerMOShv;
anything else loads every section, as before."""

import pytest

from zutile.char import corners, ngspice

CORNER = corners.Corner("slow_3p00V_125C", "ss", 3.0, 125.0)
HEAD = ".subckt zt_x A Y VDD VSS\n"
MOS = ("X0 Y A VSS VSS sg13_hv_nmos ad=0.34p w=1u l=0.45u\n"
       "X1 Y A VDD VDD sg13_hv_pmos w=1.4u l=0.4u\n")


@pytest.mark.parametrize("body, hv", [
    (MOS + "Cw0 A VDD 7.068e-17\nR0 A Y 10\n", True),
    ("* a comment naming sg13_lv_nmos\n" + MOS, True),
    (MOS + "X2 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", False),
    (MOS + "D0 VSS A dantenna l=1u w=1u\n", False),
    (MOS + "+ w=2u\n", False),                       # a continuation: read conservatively
    (MOS + ".include other.spice\n", False),
    (MOS + "X3 A Y zt_inv_1\n", False),               # a cell the file does not define
    (MOS + "X3 A Y zt_y\n.subckt zt_y A Y\n" + MOS + ".ends zt_y\n", True),
    (MOS + "M0 Y A VSS VSS nmos\n", False),
])
def test_hv_only(tmp_path, body, hv):
    net = tmp_path / "n.spice"
    net.write_text("* zt_x\n" + HEAD + body + ".ends zt_x\n")
    assert ngspice.hv_only(net) is hv
    text = ngspice.header(CORNER, "t", net)
    assert "cornerMOShv.lib mos_ss" in text
    assert ("cornerMOSlv.lib" in text) is (not hv) and ("cornerDIO.lib dio_ss" in text) is (not hv)


def test_header_without_netlist_loads_every_section():
    text = ngspice.header(CORNER, "t")
    assert text.startswith("* t\n") and ".temp 125\n.param vdd=3\n" in text
    for name in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerDIO.lib dio_ss"):
        assert name in text


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice.header(CORNER, "t", tmp_path / "none.spice")
