"""zutile.blockcheck: the final ODB's instances against the block's netlist (design review
T2), and flow/block/insts.tcl run once for real in OpenROAD on a tiny ODB."""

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


def test_equal_netlist_passes_with_taps_and_fills_aside(capsys):
    code, out, _ = run(capsys)
    assert code == 0
    assert out[-3:] == ["instances_compared 4", "differences 0", "blockcheck PASS"]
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
    dump = edited(tmp_path, DUMP, "INST c0_ff1 zt_tgff_1\n", "")
    dump.write_text(dump.read_text().replace("END 10", "END 9"))
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert any("missing from the ODB: c0_ff1 (zt_tgff_1" in line for line in out)
    assert out[-2:] == ["differences 1", "blockcheck FAIL"]


def test_added_instance_fails(tmp_path, capsys):
    dump = edited(tmp_path, DUMP, "INST c0_inv0 zt_inv_1\n",
                  "INST c0_inv0 zt_inv_1\nINST rebuffer1 zt_clkbuf_4\n")
    dump.write_text(dump.read_text().replace("END 10", "END 11"))
    code, out, _ = run(capsys, dump)
    assert code == 1
    assert any("added by the flow: rebuffer1 (zt_clkbuf_4" in line for line in out)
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


@pytest.mark.parametrize("old, new, why", [
    ("END 10\n", "", "no END line"),
    ("END 10", "END 9", "END counts 9"),
    ("INST TAP_1_0 zt_tap_1", "INST TAP_1_0", "not understood"),
    ("INST TAP_1_0 zt_tap_1", "INST TAP_1_0 zt_tap_1 extra", "not understood"),
    ("INST TAP_1_0 zt_tap_1", "INST c0_ff0 zt_tgff_1", "instance c0_ff0 again"),
    ("END 10", "END 10\nINST late zt_inv_1", "line after END"),
    ("BLOCK zt_block\n", "", "not understood"),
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
    for record in ('"BLOCK ', '"INST ', '"END ', "# Generated by flow/block/insts.tcl"):
        assert record in tcl


# -- insts.tcl in OpenROAD, once (the ODB from conftest.tiny_block) --
def dump_odb(odb: Path, out: Path) -> subprocess.CompletedProcess:
    env = dict(os.environ, ZT_ODB=str(odb), ZT_OUT=str(out))
    return subprocess.run(["openroad", "-exit", "-no_init", str(INSTS_TCL)], env=env,
                          capture_output=True, text=True, timeout=300)


def test_insts_tcl_in_openroad(tiny_block, tmp_path, capsys):
    tiny_odb = tiny_block / "tiny.odb"
    out = tmp_path / "insts.txt"
    done = dump_odb(tiny_odb, out)
    assert done.returncode == 0, done.stderr + done.stdout
    assert not (tmp_path / "insts.txt.part").exists()
    lines = out.read_text().splitlines()
    assert lines[0] == f"# Generated by flow/block/insts.tcl from {tiny_odb}; do not edit."
    assert lines[1:] == ["BLOCK zt_block", "INST FILLER_0_46 zt_fill_2",
                         "INST TAP_0_0 zt_tap_1", "INST TAP_0_83 zt_tap_1",
                         "INST c0_ff0 zt_tgff_1", "INST c0_inv0 zt_inv_1", "END 5"]
    netlist = tmp_path / "zt_block.v"
    netlist.write_text(TINY_V)
    code, report, _ = run(capsys, out, netlist)
    assert code == 0 and report[-3:] == ["instances_compared 2", "differences 0",
                                         "blockcheck PASS"]
    netlist.write_text(TINY_V.replace("zt_inv_1 c0_inv0", "zt_clkbuf_4 c0_inv0"))
    code, report, _ = run(capsys, out, netlist)
    assert code == 1 and report[-1] == "blockcheck FAIL"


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
