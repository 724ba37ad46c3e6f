"""Tests of the figures that flow/yd_seq_flow.tcl reads from a finished flow run."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"


def read(folder):
    command = ["tclsh", str(ROOT / "flow/yd_seq_flow.tcl"), "--report",
               str(folder / "5_2_route.log"), str(folder / "sta_slow.rpt"), str(folder / "sta_fast.rpt")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def copy_cases(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES, folder)
    return folder


def test_known_answer():
    code, figures = read(CASES)
    assert code == 0
    # last router count 2, last antenna counts 1 net and 0 pin, one slew miss at slow
    assert figures["route_drc"] == 2
    assert figures["antenna"] == 1
    assert figures["violations"] == 4
    # the worse of setup and hold: setup at slow, hold at fast
    assert figures["slack_slow_ns"] == pytest.approx(0.412)
    assert figures["slack_fast_ns"] == pytest.approx(0.268)
    assert figures["setup_fast_ns"] == pytest.approx(1.5)
    assert figures["sleep_setup_margin_slow_ns"] == pytest.approx(0.521)
    assert figures["sleep_setup_margin_fast_ns"] == pytest.approx(0.675)


def test_corners_are_not_swapped(tmp_path):
    folder = copy_cases(tmp_path)
    slow = (folder / "sta_slow.rpt").read_text()
    fast = (folder / "sta_fast.rpt").read_text()
    (folder / "sta_slow.rpt").write_text(fast)
    (folder / "sta_fast.rpt").write_text(slow)
    code, figures = read(folder)
    assert code == 0
    assert figures["slack_slow_ns"] == pytest.approx(0.268)
    assert figures["slack_fast_ns"] == pytest.approx(0.412)


def test_negative_slack_is_kept(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "sta_fast.rpt"
    path.write_text(path.read_text().replace("hold_ns = 0.268", "hold_ns = -0.031"))
    code, figures = read(folder)
    assert code == 0
    assert figures["slack_fast_ns"] == pytest.approx(-0.031)


def test_sleep_setup_margin_counts_in_the_slack(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "sta_slow.rpt"
    path.write_text(path.read_text().replace("sleep_setup_margin_ns = 0.521", "sleep_setup_margin_ns = -0.113"))
    code, figures = read(folder)
    assert code == 0
    assert figures["slack_slow_ns"] == pytest.approx(-0.113)
    assert figures["slack_fast_ns"] == pytest.approx(0.268)


@pytest.mark.parametrize("name", ["5_2_route.log", "sta_slow.rpt", "sta_fast.rpt"])
def test_missing_report_fails(tmp_path, name):
    folder = copy_cases(tmp_path)
    (folder / name).unlink()
    code, figures = read(folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("old, new", [
    ("hold_ns = 0.768", "hold_ns = 0.7x8"),
    ("hold_ns = 0.768", "hold slack 0.768"),
    ("setup_ns = 0.412", ""),
    ("setup_ns = 0.412", "setup_ns = 1e+30"),
    ("sleep_setup_margin_ns = 0.521", ""),
    ("sleep_setup_margin_ns = 0.521", "sleep_setup_margin_ns = 1e+30"),
    ("unconstrained = 0", "unconstrained = 2"),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    folder = copy_cases(tmp_path)
    path = folder / "sta_slow.rpt"
    path.write_text(path.read_text().replace(old, new))
    code, figures = read(folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("old", ["Number of violations", "net violations", "pin violations"])
def test_route_log_without_a_count_fails(tmp_path, old):
    folder = copy_cases(tmp_path)
    path = folder / "5_2_route.log"
    path.write_text(path.read_text().replace(old, "violations"))
    code, figures = read(folder)
    assert code != 0
