"""Tests of the figures that verif/run_logic.tcl reads from its simulation logs."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/logic"


def read(folder):
    command = ["tclsh", str(ROOT / "verif/run_logic.tcl"), "--read", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return result.returncode, figures


def copy_cases(tmp_path):
    folder = tmp_path / "logic"
    shutil.copytree(CASES, folder)
    return folder


def test_known_answer():
    code, figures = read(CASES)
    assert code == 0
    assert figures["rtl_failures"] == 3
    assert figures["gate_failures"] == 1
    # failed checks of both benches plus outputs that reset left at 1
    assert figures["failures"] == 3 + 1 + 0 + 2
    assert figures["reset_unknowns"] == 8 + 4
    assert figures["checks"] == 10385 + 10300 + 2 * 4374


def test_variants_are_not_swapped(tmp_path):
    folder = copy_cases(tmp_path)
    rtl = (folder / "rtl_bench.log").read_text()
    (folder / "rtl_bench.log").write_text((folder / "gate_bench.log").read_text())
    (folder / "gate_bench.log").write_text(rtl)
    code, figures = read(folder)
    assert code == 0
    assert figures["rtl_failures"] == 1
    assert figures["gate_failures"] == 3
    assert figures["failures"] == 6


@pytest.mark.parametrize("name", ["rtl_bench.log", "gate_bench.log", "rtl_reset.log", "gate_reset.log"])
def test_missing_log_fails(tmp_path, name):
    folder = copy_cases(tmp_path)
    (folder / name).unlink()
    code, figures = read(folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("name, old, new", [
    ("rtl_bench.log", "checks = 10385", "checks = 0"),
    ("gate_reset.log", "reset_checks = 4374", "reset_checks = 0"),
    ("rtl_bench.log", "failures = 3", ""),
    ("rtl_bench.log", "failures = 3", "failures = three"),
    ("gate_reset.log", "reset_unknowns = 4", "reset_unknowns = 4\nreset_unknowns = 0"),
    ("rtl_reset.log", "reset_wrong = 0", ""),
])
def test_garbled_log_fails(tmp_path, name, old, new):
    folder = copy_cases(tmp_path)
    path = folder / name
    path.write_text(path.read_text().replace(old, new))
    code, figures = read(folder)
    assert code != 0
    assert figures == {}
