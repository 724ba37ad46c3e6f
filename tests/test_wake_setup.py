"""Tests of scripts/wake_setup.tcl: the least wake setup read from a sweep's figures."""
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def report(tmp_path, rows, corners="tt,ss_cold", setups="0.5,1,2"):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    out = tmp_path / "out"
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "values.csv").write_text(HEADER + "".join(rows))
    result = tmp_path / "wake_setup.md"
    env = {"PATH": "/usr/bin:/bin", "OUT": str(out), "RESULT": str(result), "CORNERS": corners, "SETUPS": setups}
    print(f"running wake_setup.tcl --report-only on {out}")
    done = subprocess.run([tclsh, str(ROOT / "scripts" / "wake_setup.tcl"), "--report-only"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return done, result


def rows(corner, setup, bits, time="5.0", wk="0.99"):
    where = f"{corner} wake_setup_ns={setup}"
    out = [f"wake_setup_reads,{where},{bits},bits,schematic\n"]
    if time is not None:
        out.append(f"wake_setup_time,{where},{time},ns,schematic\n")
    out.append(f"wake_setup_wk,{where},{wk},VDD,schematic\n")
    return "".join(out)


def least(text, corner):
    line = next(x for x in text.splitlines() if x.startswith(f"| {corner} |"))
    return line.split("|")[2].strip()


def test_least_setup_is_the_smallest_with_every_larger_one_right(tmp_path):
    data = [rows("tt", 0.5, 4.0), rows("tt", 1.0, 4.0), rows("tt", 2.0, 4.0),
            # ss_cold: right at 0.5 but wrong at 1, so only 2 counts
            rows("ss_cold", 0.5, 4.0), rows("ss_cold", 1.0, 0.0, time=None), rows("ss_cold", 2.0, 4.0)]
    done, result = report(tmp_path, data)
    assert done.returncode == 0, done.stderr
    text = result.read_text()
    assert least(text, "tt") == "0.5"
    assert least(text, "ss_cold") == "2"
    assert "| 1 |" in text and "0, -, WK 0.99" in text


def test_no_setup_reads_right(tmp_path):
    data = [rows(c, s, 3.0) for c in ("tt", "ss_cold") for s in (0.5, 1.0, 2.0)]
    done, result = report(tmp_path, data)
    assert done.returncode == 0, done.stderr
    assert least(result.read_text(), "tt") == "none in this sweep"


def test_a_missing_run_is_not_a_pass(tmp_path):
    data = [rows("tt", 0.5, 4.0), rows("tt", 2.0, 4.0), rows("ss_cold", 0.5, 4.0),
            rows("ss_cold", 1.0, 4.0), rows("ss_cold", 2.0, 4.0)]
    done, result = report(tmp_path, data)
    assert done.returncode == 0, done.stderr
    # tt at 1 ns printed nothing, so only 2 ns stands
    assert least(result.read_text(), "tt") == "2"


def test_garbled_figures_fail(tmp_path):
    done, _ = report(tmp_path, ["wake_setup_reads,tt at 0.5,4.0,bits,schematic\n"])
    assert done.returncode != 0
    assert "unparsed line" in done.stderr


def test_missing_figures_fail(tmp_path):
    tclsh = shutil.which("tclsh")
    env = {"PATH": "/usr/bin:/bin", "OUT": str(tmp_path), "RESULT": str(tmp_path / "wake_setup.md")}
    done = subprocess.run([tclsh, str(ROOT / "scripts" / "wake_setup.tcl"), "--report-only"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "missing" in done.stderr
