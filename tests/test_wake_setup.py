"""Tests of scripts/wake_setup.tcl: the least wake setup read from a sweep's figures."""
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


def report(tmp_path, runs, corners="tt,ss_cold", setups="0.5,1,2"):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    out = tmp_path / "out"
    for name, text in runs.items():
        folder = out / "spec" / "wake_setup" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    result = tmp_path / "wake_setup.md"
    env = {"PATH": "/usr/bin:/bin", "OUT": str(out), "RESULT": str(result), "CORNERS": corners, "SETUPS": setups}
    print(f"running wake_setup.tcl --report-only on {out}")
    done = subprocess.run([tclsh, str(ROOT / "scripts" / "wake_setup.tcl"), "--report-only"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return done, result


def rows(corner, setup, bits, time="5.0", wk="0.99", tap=None):
    text = f"bits_correct = {bits}\nq_hold_errors = 0\n"
    if time is not None:
        text += f"t_wake_read_ns = {time}\n"
    text += f"wk_far_frac = {wk}\n"
    if tap is not None:
        text += f"fast_tap = {tap}\n"
    return {f"{corner}_wake_setup_ns_{float(setup)}": text}


def runs(*parts):
    out = {}
    for part in parts:
        out.update(part)
    return out


def least(text, corner):
    line = next(x for x in text.splitlines() if x.startswith(f"| {corner} |"))
    return line.split("|")[2].strip()


def test_least_setup_is_the_smallest_with_every_larger_one_right(tmp_path):
    data = runs(rows("tt", 0.5, 4, wk="0.5"), rows("tt", 1.0, 4), rows("tt", 2.0, 4),
                # ss_cold: right at 0.5 but wrong at 1, so only 2 counts
                rows("ss_cold", 0.5, 4), rows("ss_cold", 1.0, 0, time=None), rows("ss_cold", 2.0, 4))
    done, result = report(tmp_path, data)
    assert done.returncode == 0, done.stderr
    text = result.read_text()
    assert least(text, "tt") == "0.5"
    assert least(text, "ss_cold") == "2"
    assert "| 1 |" in text and "0, -, WK 0.99" in text
    # WK reaches 0.9 VDD only from 1 ns at tt; no run printed its tap
    assert text.count("| tt | 0.5 | none in this sweep | 1 |") == 1


def test_least_setup_read_with_the_fast_tap(tmp_path):
    data = runs(rows("tt", 0.5, 4, wk="0.3", tap="1.2e-07"), rows("tt", 1.0, 4, tap="0.999"),
                rows("tt", 2.0, 4, tap="1"),
                # ss_cold: fast at 0.5 but long at 1, so only 2 counts
                rows("ss_cold", 0.5, 4, tap="1"), rows("ss_cold", 1.0, 4, tap="0.01"),
                rows("ss_cold", 2.0, 4, tap="1"))
    done, result = report(tmp_path, data)
    assert done.returncode == 0, done.stderr
    text = result.read_text()
    assert text.count("| tt | 0.5 | 1 | 1 |") == 1
    assert text.count("| ss_cold | 0.5 | 2 | 0.5 |") == 1
    assert "4, 5.00 ns, WK 0.3, long tap" in text and "4, 5.00 ns, WK 0.99, fast tap" in text


def test_no_setup_reads_right(tmp_path):
    data = runs(*[rows(c, s, 3) for c in ("tt", "ss_cold") for s in (0.5, 1.0, 2.0)])
    done, result = report(tmp_path, data)
    assert done.returncode == 0, done.stderr
    assert least(result.read_text(), "tt") == "none in this sweep"


def test_a_run_that_printed_no_bits_is_not_a_pass(tmp_path):
    data = runs(rows("tt", 0.5, 4), rows("tt", 2.0, 4), rows("ss_cold", 0.5, 4),
                rows("ss_cold", 1.0, 4), rows("ss_cold", 2.0, 4))
    data["tt_wake_setup_ns_1.0"] = "Error: measure failed\n"
    done, result = report(tmp_path, data)
    assert done.returncode == 0, done.stderr
    # tt at 1 ns printed nothing, so only 2 ns stands
    assert least(result.read_text(), "tt") == "2"


def test_a_missing_run_fails(tmp_path):
    data = runs(rows("tt", 0.5, 4), rows("tt", 2.0, 4), rows("ss_cold", 0.5, 4),
                rows("ss_cold", 1.0, 4), rows("ss_cold", 2.0, 4))
    done, _ = report(tmp_path, data)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_garbled_figures_fail(tmp_path):
    data = runs(*[rows(c, s, 4) for c in ("tt", "ss_cold") for s in (0.5, 1.0, 2.0)])
    data["tt_wake_setup_ns_0.5"] = "bits_correct = four\n"
    done, _ = report(tmp_path, data)
    assert done.returncode != 0
    assert "unparsed figure" in done.stderr


def test_missing_figures_fail(tmp_path):
    tclsh = shutil.which("tclsh")
    env = {"PATH": "/usr/bin:/bin", "OUT": str(tmp_path), "RESULT": str(tmp_path / "wake_setup.md")}
    done = subprocess.run([tclsh, str(ROOT / "scripts" / "wake_setup.tcl"), "--report-only"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "missing" in done.stderr
