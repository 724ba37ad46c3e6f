"""Tests of scripts/net_coupling.tcl on a small extraction with known sums."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "net_coupling.tcl"
CASE = ROOT / "tests" / "cases" / "net_coupling.spice"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")


def run(*args):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[3] == "fF":
            out[parts[0], parts[1]] = float(parts[2])
    return out


def test_sums_both_orders_and_prefixes():
    r = run(CASE, "BL0:WK", "WK:BLB0", "WK:WL0")
    assert r.returncode == 0, r.stderr
    assert "5 capacitors" in r.stdout
    got = figures(r.stdout)
    assert got["BL0", "WK"] == pytest.approx(0.40, abs=1e-4)
    assert got["WK", "BLB0"] == pytest.approx(0.40, abs=1e-4)
    assert got["WK", "WL0"] == pytest.approx(2000.0, abs=1e-4)


def test_missing_pair_fails():
    r = run(CASE, "BLB0:VSS")
    assert r.returncode != 0
    assert "no capacitor between BLB0 and VSS" in r.stderr


def test_no_capacitors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt e A B\n.ends\n")
    r = run(empty, "A:B")
    assert r.returncode != 0


def test_unreadable_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 A B lots\n")
    r = run(bad, "A:B")
    assert r.returncode != 0
    assert "unreadable capacitor value" in r.stderr
