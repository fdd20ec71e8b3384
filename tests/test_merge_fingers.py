"""layout/merge_fingers.py on a small extraction: fingers joined, sums kept, ports reordered."""

import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "layout" / "merge_fingers.py"


def merge(tmp_path, extraction, schematic):
    out = tmp_path / "blk.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(extraction), "--cell", "blk",
                          "--schematic", str(schematic), "--out", str(out)],
                         capture_output=True, text=True, timeout=60)
    return run, out


def params(line):
    return dict(w.split("=", 1) for w in line.split() if "=" in w)


def test_fingers_merge_with_their_sums(tmp_path):
    run, out = merge(tmp_path, CASES / "merge_fingers_flat.spice", CASES / "merge_fingers_schematic.sp")
    assert run.returncode == 0, run.stderr
    lines = out.read_text().splitlines()
    assert ".subckt blk vss in out g" in lines and lines[-1] == ".ends blk"
    mos = [l for l in lines if l.startswith("X") and "nfet" in l]
    assert len(mos) == 3
    switch = next(l for l in mos if l.split()[1:4] == ["out", "g", "mid"])
    p = params(switch)
    assert (p["m"], p["mult"], p["w"], p["l"]) == ("3", "3", "5", "0.15")
    # out side: 0.825 + 0.825 (X1's source) + 0.825; mid side: 1.55 + 0 (X1's drain) + 0.3
    assert float(p["ad"]) * 3 == pytest.approx(2.475)
    assert float(p["as"]) * 3 == pytest.approx(1.85)
    assert float(p["pd"]) * 3 == pytest.approx(15.99)
    assert float(p["ps"]) * 3 == pytest.approx(11.62)
    lengths = sorted(params(l)["l"] for l in mos if l.split()[1:4] == ["mid", "g", "in"])
    assert lengths == ["0.15", "0.3"]
    assert any(l.startswith("X5 in vss sky130_fd_pr__res_high_po_0p69") for l in lines)
    assert "C0 out vss 1.5f" in lines


def test_ports_that_differ_fail(tmp_path):
    schematic = tmp_path / "other.sp"
    schematic.write_text((CASES / "merge_fingers_schematic.sp").read_text().replace(
        ".subckt blk vss in out g", ".subckt blk vss in out g extra"))
    run, out = merge(tmp_path, CASES / "merge_fingers_flat.spice", schematic)
    assert run.returncode != 0 and "not the schematic's" in run.stderr
    assert not out.exists()


def test_a_missing_cell_fails(tmp_path):
    schematic = tmp_path / "none.sp"
    schematic.write_text(".subckt other a b\n.ends\n")
    run, _ = merge(tmp_path, CASES / "merge_fingers_flat.spice", schematic)
    assert run.returncode != 0 and "no .subckt blk" in run.stderr
