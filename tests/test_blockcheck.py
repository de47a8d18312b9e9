"""zutile.blockcheck: the final ODB's instances and connectivity against the block's netlist
(design review T2), and flow/block/insts.tcl run for real in OpenROAD on a tiny ODB."""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from zutile import blockcheck

from conftest import TINY_V

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "block"
NETLIST = FIXTURES / "zt_block.v"
DUMP = FIXTURES / "insts.txt"
INSTS_TCL = ROOT / "flow" / "block" / "insts.tcl"


def run(capsys, dump: Path = DUMP, netlist: Path = NETLIST) -> tuple[int, list[str], str]:
    code = blockcheck.main(["--dump", str(dump), "--netlist", str(netlist)])
    out = capsys.readouterr()
    return code, out.out.splitlines(), out.err


def edited(tmp_path: Path, source: Path, old: str, new: str) -> Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def diffs(out: list[str]) -> list[str]:
    return [line for line in out if line.startswith("blockcheck: ") and "set aside" not in line]


def test_equal_netlist_passes_with_taps_and_fills_aside(capsys):
    """By hand from the fixture netlist: 4 instances; pins zt_clkbuf_4 A X, two zt_tgff_1
    CLK D Q, zt_inv_1 A Y: 2 + 3 + 3 + 2 = 10; ports CK, SIN[1:0] (two bits), SOUT: 4."""
    code, out, _ = run(capsys)
    assert code == 0
    assert out[-5:] == ["instances_compared 4", "connections_compared 10", "ports_compared 4",
                        "differences 0", "blockcheck PASS"]
    assert "zt_fill_1 1, zt_fill_2 1, zt_tap_1 4" in out[0]


def test_swapped_master_fails_naming_both(tmp_path, capsys):
    # the resize of the third review, case 2, planted in a copy
    dump = edited(tmp_path, DUMP, "INST c0_inv0 zt_inv_1", "INST c0_inv0 zt_clkbuf_4")
    code, out, _ = run(capsys, dump)
    assert code == 1
    (diff,) = [line for line in out if "master changed" in line]
    assert "c0_inv0 is zt_inv_1 in the netlist" in diff and "zt_clkbuf_4 in the ODB" in diff
    assert out[-2:] == ["differences 1", "blockcheck FAIL"]


def test_missing_instance_fails(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "INST c0_ff1 zt_tgff_1\nPIN CLK c0_ck\nPIN D SIN[1]\n"
                  "PIN Q c0_q1\n", "")
    dump.write_text(dump.read_text().replace("END 10", "END 9"))
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert any("missing from the ODB: c0_ff1 (zt_tgff_1" in line for line in out)
    assert out[-2:] == ["differences 1", "blockcheck FAIL"]


def test_added_instance_fails(tmp_path, capsys):
    """A buffer whose input joins c0_q1, the netlist's instances untouched: one extra
    instance pin on a net, named as the instance the flow added."""
    dump = edited(tmp_path, DUMP, "PIN Y SOUT\n",
                  "PIN Y SOUT\nINST rebuffer1 zt_clkbuf_4\nPIN A c0_q1\nPIN X -\n")
    dump.write_text(dump.read_text().replace("END 10", "END 11"))
    code, out, _ = run(capsys, dump)
    assert code == 1
    (diff,) = diffs(out)
    assert "added by the flow: rebuffer1 (zt_clkbuf_4" in diff
    assert out[-2:] == ["differences 1", "blockcheck FAIL"]


def test_netlist_instance_turned_fill_is_a_master_change(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "INST c0_inv0 zt_inv_1", "INST c0_inv0 zt_fill_2")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert any("c0_inv0 is zt_inv_1 in the netlist" in line and "zt_fill_2 in the ODB" in line
               for line in out)


def test_other_block_name_fails(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "BLOCK zt_block", "BLOCK zt_other")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert any("block name changed: zt_block in the netlist, zt_other in the ODB" in line
               for line in out)


# -- connectivity --
def test_swapped_pins_fail_naming_both(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "PIN CLK c0_ck\nPIN D SIN[0]",
                  "PIN CLK SIN[0]\nPIN D c0_ck")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert diffs(out) == [
        f"blockcheck: connection changed: c0_ff0.CLK is on c0_ck in the netlist ({NETLIST}:10), "
        f"on SIN[0] in the ODB ({dump}:13)",
        f"blockcheck: connection changed: c0_ff0.D is on SIN[0] in the netlist ({NETLIST}:10), "
        f"on c0_ck in the ODB ({dump}:14)"]
    assert out[-3:] == ["ports_compared 4", "differences 2", "blockcheck FAIL"]


def test_swapped_pins_on_renamed_nets_name_the_netlist_net(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "PIN CLK c0_ck\nPIN D SIN[0]",
                  "PIN CLK SIN[0]\nPIN D c0_ck")
    dump.write_text(dump.read_text().replace(" c0_ck\n", " clknet_0\n"))
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert [d.split(" in the ODB ")[1] for d in diffs(out)] == [
        f"({dump}:13)", f"({dump}:14; that net is the netlist's c0_ck)"]


def test_pin_moved_to_another_net_fails(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "PIN A c0_q1", "PIN A c0_q0")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert diffs(out) == [f"blockcheck: connection changed: c0_inv0.A is on c0_q1 in the "
                          f"netlist ({NETLIST}:15), on c0_q0 in the ODB ({dump}:21)"]


def test_nets_renamed_consistently_pass(tmp_path, capsys):
    text = DUMP.read_text()
    for old, new in [(" c0_ck\n", " clknet_0\n"), (" SIN[0]\n", " net1\n"),
                     (" c0_q1\n", " n_17\n"), ("PORT SOUT SOUT", "PORT SOUT net9"),
                     ("PIN Y SOUT", "PIN Y net9")]:
        assert old in text
        text = text.replace(old, new)
    dump = tmp_path / "insts.txt"
    dump.write_text(text)
    code, out, _ = run(capsys, dump)
    assert code == 0 and out[-5:] == ["instances_compared 4", "connections_compared 10",
                                      "ports_compared 4", "differences 0", "blockcheck PASS"]


def test_buffer_spliced_then_set_aside_fails(tmp_path, capsys):
    """c0_q1 split by a buffer whose instance is gone from the dump (or set aside): the
    inverter's input no longer shares a net with c0_ff1.Q."""
    dump = edited(tmp_path, DUMP, "PIN A c0_q1", "PIN A net_buf")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert diffs(out) == [f"blockcheck: connection changed: c0_inv0.A is on c0_q1 in the "
                          f"netlist ({NETLIST}:15), on net_buf in the ODB ({dump}:21; that net "
                          f"has no counterpart in the netlist)"]


def test_buffer_spliced_fails_twice(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "PIN A c0_q1\nPIN Y SOUT\n",
                  "PIN A net_buf\nPIN Y SOUT\nINST rebuffer1 zt_clkbuf_4\nPIN A c0_q1\n"
                  "PIN X net_buf\n")
    dump.write_text(dump.read_text().replace("END 10", "END 11"))
    code, out, _ = run(capsys, dump)
    assert code == 1
    found = diffs(out)
    assert len(found) == 2
    assert "added by the flow: rebuffer1 (zt_clkbuf_4" in found[0]
    assert "connection changed: c0_inv0.A is on c0_q1 in the netlist" in found[1]


def test_port_moved_to_another_net_fails(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "PORT SOUT SOUT", "PORT SOUT c0_q1")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert diffs(out) == [f"blockcheck: connection changed: port SOUT is on SOUT in the netlist "
                          f"({NETLIST}:6), on c0_q1 in the ODB ({dump}:8)"]


def test_port_missing_or_added_fails(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "PORT SIN[1] SIN[1]\n", "PORT SCAN -\n")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert diffs(out) == [
        f"blockcheck: port missing from the ODB: SIN[1] ({NETLIST}:4)",
        f"blockcheck: port added by the flow: SCAN on no net (unconnected) ({dump}:7)"]
    assert out[-3:] == ["ports_compared 3", "differences 2", "blockcheck FAIL"]


def test_pin_unconnected_in_the_odb_fails(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "PIN A c0_q1", "PIN A -")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert diffs(out) == [f"blockcheck: connection changed: c0_inv0.A is on c0_q1 in the "
                          f"netlist ({NETLIST}:15), on no net (unconnected) in the ODB "
                          f"({dump}:21)"]


def test_pin_unconnected_on_both_sides_passes(tmp_path, capsys):
    # .PIN() and a pin left out are both unconnected in the netlist
    dump = edited(tmp_path, DUMP, "PIN Q c0_q0", "PIN Q -")
    for old, new in [(".Q(c0_q0)", ".Q()"), (", .Q(c0_q0)", "")]:
        netlist = edited(tmp_path, NETLIST, old, new)
        code, out, _ = run(capsys, dump, netlist)
        assert code == 0 and out[-4:-2] == ["connections_compared 10", "ports_compared 4"]


def test_unconnected_pin_is_not_a_net_of_its_own(tmp_path, capsys):
    """c0_ff0.Q is alone on c0_q0 in the dump; the netlist leaving it unconnected differs."""
    netlist = edited(tmp_path, NETLIST, ".Q(c0_q0)", ".Q()")
    code, out, _ = run(capsys, DUMP, netlist)
    assert code == 1
    assert diffs(out) == [f"blockcheck: connection changed: c0_ff0.Q is on no net "
                          f"(unconnected) in the netlist ({netlist}:10), on c0_q0 in the ODB "
                          f"({DUMP}:15; that net has no counterpart in the netlist)"]


def test_pin_the_odb_master_lacks_fails(tmp_path, capsys):
    netlist = edited(tmp_path, NETLIST, ".Y(SOUT)", ".Y(SOUT), .Z(c0_q0)")
    code, out, _ = run(capsys, DUMP, netlist)
    assert code == 1
    assert diffs(out) == [f"blockcheck: pin not in the ODB: c0_inv0.Z on c0_q0 in the netlist "
                          f"({netlist}:15); zt_inv_1 in the ODB ({DUMP}:20) has no signal "
                          f"pin Z"]


def test_master_swapped_with_its_nets_names_the_pins(tmp_path, capsys):
    """The master_swapped fault: zt_clkbuf_4 in place of zt_inv_1, A and Y's net on X."""
    dump = edited(tmp_path, DUMP, "INST c0_inv0 zt_inv_1\nPIN A c0_q1\nPIN Y SOUT",
                  "INST c0_inv0 zt_clkbuf_4\nPIN A c0_q1\nPIN X SOUT")
    code, out, _ = run(capsys, dump)
    assert code == 1
    found = diffs(out)
    assert len(found) == 3
    assert "master changed: c0_inv0 is zt_inv_1 in the netlist" in found[0]
    assert "pin not in the ODB: c0_inv0.Y on SOUT in the netlist" in found[1]
    assert "connection changed: c0_inv0.X is on no net (unconnected) in the netlist" in found[2]
    assert "on SOUT in the ODB" in found[2]


# The pairing picks, for each netlist net, the ODB net holding most of its members: the
# members on the smaller part are named, whether the other part's name sorts before or after.
@pytest.mark.parametrize("other", ["a_new", "z_new"])
def test_net_split_names_the_smaller_part(tmp_path, capsys, other):
    dump = edited(tmp_path, DUMP, "INST c0_ff0 zt_tgff_1\nPIN CLK c0_ck",
                  f"INST c0_ff0 zt_tgff_1\nPIN CLK {other}")
    code, out, _ = run(capsys, dump)
    assert code == 1
    (diff,) = diffs(out)
    assert f"c0_ff0.CLK is on c0_ck in the netlist ({NETLIST}:10), on {other} in the ODB" in diff
    # two of the three moved: the one left behind is named
    dump = edited(tmp_path, DUMP, "PIN X c0_ck", f"PIN X {other}")
    code, out, _ = run(capsys, dump)
    (diff,) = diffs(out)
    assert f"c0_ckbuf.X is on c0_ck in the netlist ({NETLIST}:9), on {other} in the ODB" in diff


# An even split: the part that kept the netlist's name is the pair, whichever member left.
@pytest.mark.parametrize("old, new, named", [
    ("PIN Q c0_q1", "PIN Q a_new", "c0_ff1.Q"),
    ("PIN A c0_q1", "PIN A a_new", "c0_inv0.A"),
    ("PIN Q c0_q1", "PIN Q z_new", "c0_ff1.Q"),
    ("PIN A c0_q1", "PIN A z_new", "c0_inv0.A"),
])
def test_even_split_keeps_the_same_name(tmp_path, capsys, old, new, named):
    dump = edited(tmp_path, DUMP, old, new)
    code, out, _ = run(capsys, dump)
    assert code == 1
    (diff,) = diffs(out)
    assert f"{named} is on c0_q1 in the netlist" in diff
    assert f"on {new.split()[2]} in the ODB" in diff


def test_nets_merged_fail(tmp_path, capsys):
    """c0_q0 (c0_ff0.Q alone) joined to c0_q1: the smaller netlist net's member is named."""
    dump = edited(tmp_path, DUMP, "PIN Q c0_q0", "PIN Q c0_q1")
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert diffs(out) == [f"blockcheck: connection changed: c0_ff0.Q is on c0_q0 in the netlist "
                          f"({NETLIST}:10), on c0_q1 in the ODB ({dump}:15)"]


@pytest.mark.parametrize("old, new, why", [
    ("END 10\n", "", "no END line"),
    ("END 10", "END 9", "END counts 9"),
    ("INST TAP_1_0 zt_tap_1", "INST TAP_1_0", "not understood"),
    ("INST TAP_1_0 zt_tap_1", "INST TAP_1_0 zt_tap_1 extra", "not understood"),
    ("INST TAP_1_0 zt_tap_1", "INST c0_ff0 zt_tgff_1", "instance c0_ff0 again"),
    ("END 10", "END 10\nINST late zt_inv_1", "line after END"),
    ("BLOCK zt_block\n", "", "not understood"),
    ("PIN A c0_q1", "PIN A", "not understood"),
    ("PIN A c0_q1", "PIN A c0_q1 extra", "not understood"),
    ("PIN A c0_q1", "PIN A c0_q1\nPIN A c0_q0", "pin of c0_inv0: A again"),
    ("PORT CK CK", "PORT CK", "not understood"),
    ("PORT SOUT SOUT", "PORT CK CK", "port CK again"),
    ("PORT CK CK\n", "PIN A CK\nPORT CK CK\n", "not understood: PIN A CK"),
    ("PIN Y SOUT\n", "PIN Y SOUT\nPORT LATE -\n", "not understood: PORT LATE"),
    ("BLOCK zt_block\n", "PORT CK CK\nBLOCK zt_block\n", "not understood: PORT CK CK"),
])
def test_garbled_dump_is_an_error(tmp_path, capsys, old, new, why):
    dump = edited(tmp_path, DUMP, old, new)
    code, out, err = run(capsys, dump)
    assert code == 2 and out == ["blockcheck ERROR"]
    assert why in err and str(dump) in err


def test_dump_without_instances_is_an_error(tmp_path, capsys):
    dump = tmp_path / "insts.txt"
    dump.write_text("# nothing\nBLOCK zt_block\nEND 0\n")
    code, _, err = run(capsys, dump)
    assert code == 2 and f"{dump}: the dump holds no instances" in err


@pytest.mark.parametrize("which", ["dump", "netlist"])
@pytest.mark.parametrize("content", [None, "", "\n  \n"])
def test_missing_or_empty_file_is_an_error(tmp_path, capsys, which, content):
    path = tmp_path / f"{which}.txt"
    if content is not None:
        path.write_text(content)
    args = {"dump": DUMP, "netlist": NETLIST, which: path}
    code, out, err = run(capsys, **args)
    assert code == 2 and out == ["blockcheck ERROR"]
    assert str(path) in err and ("cannot read" in err if content is None else "empty" in err)


@pytest.mark.parametrize("old, new, why, line", [
    (".A(c0_q1), .Y(SOUT)", "c0_q1, SOUT", "named connections", 15),
    ("  zt_inv_1 c0_inv0", "  assign SOUT = c0_q1;\n  zt_inv_1 c0_inv0", "named connections", 15),
    ("zt_inv_1 c0_inv0", "zt_inv_1 #(.W(2)) c0_inv0", "named connections", 15),
    ("zt_inv_1 c0_inv0", "zt_inv_1 \\c0_inv0[0] ", "escaped identifiers", 15),
    ("zt_inv_1 c0_inv0", "zt_tap_1 c0_inv0", "the flow places", 15),
    ("zt_inv_1 c0_inv0", "zt_tgff_1 c0_ff0", "instance c0_ff0 again", 15),
    ("endmodule\n", "", "has no endmodule", None),
    ("endmodule\n", "endmodule\nmodule zt_more ();\nendmodule\n", "a second module", 16),
    ("(.A(c0_q1), .Y(SOUT));", "(.A(c0_q1), .Y(SOUT))", "statement without ';'", 15),
    ("leaves the block */", "leaves the block", "comment not closed", 14),
    (".D(SIN[1])", ".D(SIN[2])", "SIN[2] is outside SIN[1:0]", 11),
    (".D(SIN[1])", ".D(SIN)", "net SIN is a bus", 11),
    (".A(c0_q1)", ".A(c0_q9)", "net c0_q9 is not declared", 15),
    (".A(c0_q1)", ".A(c0_q1[0])", "net c0_q1 is a scalar", 15),
    (".A(c0_q1)", ".A(1'b0)", "net 1'b0 not understood", 15),
    (".A(c0_q1)", ".A(c0_q1), .A(c0_q0)", "pin of c0_inv0: A again", 15),
    ("module zt_block (SIN, CK, SOUT)", "module zt_block (SIN, CK, SOUT, EN)",
     "port EN is not declared", 3),
    ("module zt_block (SIN, CK, SOUT)", "module zt_block (SIN, SOUT)",
     "CK is declared input but not in the module header", 5),
    ("module zt_block (SIN, CK, SOUT)", "module zt_block (SIN, CK, SOUT, CK)",
     "a port listed twice", 3),
    ("input [1:0] SIN", "input wire [1:0] SIN", "declaration not understood", 4),
    ("wire c0_ck, c0_q0", "wire c0_ck, CK, c0_q0", "CK declared again (first at", 7),
])
def test_garbled_netlist_is_an_error(tmp_path, capsys, old, new, why, line):
    netlist = edited(tmp_path, NETLIST, old, new)
    code, out, err = run(capsys, netlist=netlist)
    assert code == 2 and out == ["blockcheck ERROR"], err
    assert why in err
    assert (f"{netlist}:{line}:" if line else str(netlist)) in err


def test_netlist_without_instances_is_an_error(tmp_path, capsys):
    netlist = tmp_path / "zt_block.v"
    netlist.write_text("module zt_block (A);\n  input A;\nendmodule\n")
    code, _, err = run(capsys, netlist=netlist)
    assert code == 2 and f"{netlist}: module zt_block holds no instances" in err


def test_dump_format_matches_the_tcl_header():
    """insts.tcl writes the records the reader documents."""
    tcl = INSTS_TCL.read_text()
    for record in ('"BLOCK ', '"PORT ', '"INST ', '"PIN ', '"END ',
                   "# Generated by flow/block/insts.tcl"):
        assert record in tcl


# -- insts.tcl in OpenROAD (the ODB from conftest.tiny_block) --
def dump_odb(odb: Path, out: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, ZT_ODB=str(odb), ZT_OUT=str(out))
    return subprocess.run(["openroad", "-exit", "-no_init", str(INSTS_TCL)], env=env,
                          capture_output=True, text=True, timeout=300)


def test_insts_tcl_in_openroad(tiny_block, tmp_path, capsys):
    """conftest.TINY_DEF's connections as OpenROAD stored them: the supply ports VDD and VSS
    and every supply pin left out, the others in the order the header gives."""
    tiny_odb = tiny_block / "tiny.odb"
    out = tmp_path / "insts.txt"
    done = dump_odb(tiny_odb, out)
    assert done.returncode == 0, done.stderr + done.stdout
    assert not (tmp_path / "insts.txt.part").exists()
    lines = out.read_text().splitlines()
    assert lines[0] == f"# Generated by flow/block/insts.tcl from {tiny_odb}; do not edit."
    assert lines[1:] == ["BLOCK zt_block", "PORT CK CK", "PORT D D", "PORT Y Y",
                         "INST FILLER_0_46 zt_fill_2", "INST TAP_0_0 zt_tap_1",
                         "INST TAP_0_83 zt_tap_1", "INST c0_ff0 zt_tgff_1", "PIN CLK CK",
                         "PIN D D", "PIN Q q", "INST c0_inv0 zt_inv_1", "PIN A q", "PIN Y Y",
                         "END 5"]
    netlist = tmp_path / "zt_block.v"
    netlist.write_text(TINY_V)
    code, report, _ = run(capsys, out, netlist)
    assert code == 0 and report[-5:] == ["instances_compared 2", "connections_compared 5",
                                         "ports_compared 3", "differences 0",
                                         "blockcheck PASS"]
    netlist.write_text(TINY_V.replace("zt_inv_1 c0_inv0", "zt_clkbuf_4 c0_inv0"))
    code, report, _ = run(capsys, out, netlist)
    assert code == 1 and report[-1] == "blockcheck FAIL"
    netlist.write_text(TINY_V.replace(".D(D), .CLK(CK)", ".D(CK), .CLK(D)"))
    code, report, _ = run(capsys, out, netlist)
    assert code == 1 and report[-2:] == ["differences 2", "blockcheck FAIL"]
    assert [line.split(" is on ")[0] for line in report[:2]] == [
        "blockcheck: connection changed: c0_ff0.CLK", "blockcheck: connection changed: c0_ff0.D"]


def test_insts_tcl_dumps_an_unconnected_pin_and_port(tiny_block, tmp_path, capsys):
    """c0_inv0's input disconnected in a copy of the tiny ODB: PIN A -, which the netlist's
    .A() matches and .A(q) does not; then the port Y disconnected too: PORT Y -, named."""
    script = tmp_path / "cut.tcl"
    script.write_text(f"read_db {tiny_block / 'tiny.odb'}\n"
                      "[[[ord::get_db_block] findInst c0_inv0] findITerm A] disconnect\n"
                      f"write_db {tmp_path / 'cut.odb'}\n"
                      "[[ord::get_db_block] findBTerm Y] disconnect\n"
                      f"write_db {tmp_path / 'cut2.odb'}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(script)], check=True,
                   capture_output=True, text=True, timeout=300)
    out = tmp_path / "insts.txt"
    done = dump_odb(tmp_path / "cut.odb", out)
    assert done.returncode == 0, done.stderr + done.stdout
    assert "PORT Y Y\n" in out.read_text()
    assert "INST c0_inv0 zt_inv_1\nPIN A -\nPIN Y Y\n" in out.read_text()
    netlist = tmp_path / "zt_block.v"
    netlist.write_text(TINY_V)
    code, report, _ = run(capsys, out, netlist)
    assert code == 1 and "c0_inv0.A is on q in the netlist" in report[0]
    assert "on no net (unconnected) in the ODB" in report[0]
    netlist.write_text(TINY_V.replace(".A(q)", ".A()"))
    code, report, _ = run(capsys, out, netlist)
    assert code == 0 and report[-1] == "blockcheck PASS"
    done = dump_odb(tmp_path / "cut2.odb", out)
    assert done.returncode == 0, done.stderr + done.stdout
    assert "PORT Y -\n" in out.read_text()
    code, report, _ = run(capsys, out, netlist)
    assert code == 1 and report[-2:] == ["differences 1", "blockcheck FAIL"]
    assert report[0].startswith("blockcheck: connection changed: port Y is on Y in the netlist")
    assert "on no net (unconnected) in the ODB" in report[0]


def test_insts_tcl_fails_without_its_inputs(tmp_path):
    out = tmp_path / "insts.txt"
    done = dump_odb(tmp_path / "none.odb", out)
    # OpenROAD sends a script's stderr to its stdout
    assert done.returncode != 0 and "none.odb: cannot read the ODB" in done.stdout + done.stderr
    assert not out.exists()
    env = {k: v for k, v in os.environ.items() if k != "ZT_ODB"}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(INSTS_TCL)],
                          env=dict(env, ZT_OUT=str(out)), capture_output=True, text=True,
                          timeout=300)
    assert done.returncode != 0 and "ZT_ODB is not set" in done.stdout + done.stderr


@pytest.mark.parametrize("name", ["-", "q q"])
def test_insts_tcl_refuses_a_net_name_it_cannot_carry(tiny_block, tmp_path, name):
    script = tmp_path / "bad.tcl"
    script.write_text(f"read_db {tiny_block / 'tiny.odb'}\n"
                      f'[[ord::get_db_block] findNet q] rename "{name}"\n'
                      f"write_db {tmp_path / 'bad.odb'}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(script)], check=True,
                   capture_output=True, text=True, timeout=300)
    out = tmp_path / "insts.txt"
    done = dump_odb(tmp_path / "bad.odb", out)
    assert done.returncode != 0
    assert f"bad.odb: net of c0_ff0/Q {{{name}}}" in done.stdout + done.stderr
    assert not out.exists()


# A zt_mbff4_1 (nine signal pins) in a netlist and its dump, written here: each bit's D and
# Q must keep its own nets, so two bits exchanged fail naming both pins.
MB_V = """module zt_block (CK, SIN, SOUT);
  input CK;
  input [3:0] SIN;
  output [3:0] SOUT;
  zt_mbff4_1 g0_mb0 (.CLK(CK), .D0(SIN[0]), .D1(SIN[1]), .D2(SIN[2]), .D3(SIN[3]),
                     .Q0(SOUT[0]), .Q1(SOUT[1]), .Q2(SOUT[2]), .Q3(SOUT[3]));
endmodule
"""


def mb_dump(d0: str = "SIN[0]", d1: str = "SIN[1]") -> str:
    pins = {"CLK": "CK", "D0": d0, "D1": d1, "D2": "SIN[2]", "D3": "SIN[3]",
            **{f"Q{j}": f"SOUT[{j}]" for j in range(4)}}
    ports = ["CK"] + [f"SIN[{j}]" for j in range(4)] + [f"SOUT[{j}]" for j in range(4)]
    return "\n".join(["# Generated by hand", "BLOCK zt_block", *[f"PORT {p} {p}" for p in ports],
                      "INST TAP_0_0 zt_tap_1", "INST g0_mb0 zt_mbff4_1",
                      *[f"PIN {p} {n}" for p, n in sorted(pins.items())], "END 2", ""])


@pytest.mark.parametrize("swap", [False, True])
def test_mbff_bits_compared_pin_by_pin(tmp_path, capsys, swap):
    (tmp_path / "zt_block.v").write_text(MB_V)
    (tmp_path / "insts.txt").write_text(mb_dump("SIN[1]", "SIN[0]") if swap else mb_dump())
    code, out, _ = run(capsys, tmp_path / "insts.txt", tmp_path / "zt_block.v")
    # By hand: one instance, nine pins, nine ports.
    assert out[-5:-2] == ["instances_compared 1", "connections_compared 9", "ports_compared 9"]
    if swap:
        assert code == 1 and out[-1] == "blockcheck FAIL"
        assert any("g0_mb0.D0" in line for line in diffs(out))
        assert any("g0_mb0.D1" in line for line in diffs(out))
    else:
        assert code == 0 and out[-2:] == ["differences 0", "blockcheck PASS"]
