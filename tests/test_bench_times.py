"""Tests of scripts/bench_times.tcl: wall time and macro cycles of each run."""
import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
MACRO_DECK = """* a macro bench
Vclk clk_s 0 PWL(0n 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 11n 0
+ 11.1n {vdd} 16n {vdd} 16.1n 0 19n 0 19.1n {vdd} 24n {vdd})
X1 clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 sleep ll rst_n ready vdd 0 yd_macro_wl
"""
BLOCK_DECK = """* a block bench
Vclk clk 0 PWL(0n 0 3n 0 3.1n 1.8)
Xdut clk out vdd vss yd_decoder
"""


def make_run(root, bench, run, deck, seconds, log=True):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    os.utime(folder / "run.sp", (1000, 1000))
    if log:
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def times(root):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    print(f"running bench_times.tcl on {root}")
    return subprocess.run([tclsh, str(ROOT / "scripts" / "bench_times.tcl"), str(root)],
                          capture_output=True, text=True, timeout=60)


def test_wall_time_and_macro_cycles(tmp_path):
    make_run(tmp_path, "read", "tt", MACRO_DECK, 90)
    make_run(tmp_path, "read", "ss_cold", MACRO_DECK, 150)
    make_run(tmp_path, "decoder", "tt", BLOCK_DECK, 40)
    done = times(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = {tuple(line.split()[:2]): line.split() for line in done.stdout.splitlines() if line.strip()}
    assert lines[("read", "tt")][2:] == ["90", "3", "30.0"]
    assert lines[("read", "ss_cold")][2:] == ["150", "3", "50.0"]
    assert lines[("decoder", "tt")][2:] == ["40", "-", "-"]
    assert "240 s" in done.stdout and "150 s" in done.stdout


def make_command_run(root, bench, run, seconds, log=True):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && tclsh scripts/model_char.tcl\n")
    os.utime(folder / "command.log.cmd", (2000, 2000))
    if log:
        (folder / "command.log").write_text("model.access_err_pct = 1\n")
        os.utime(folder / "command.log", (2000 + seconds, 2000 + seconds))


def test_command_bench_wall_time(tmp_path):
    make_run(tmp_path, "read", "tt", MACRO_DECK, 90)
    make_command_run(tmp_path, "model", "tt", 170)
    make_command_run(tmp_path, "model", "ss_cold", 230)
    done = times(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = {tuple(line.split()[:2]): line.split() for line in done.stdout.splitlines() if line.strip()}
    assert lines[("model", "tt")][2:] == ["170", "-", "-"]
    assert lines[("model", "ss_cold")][2:] == ["230", "-", "-"]
    assert "400 s" in done.stdout and "230 s" in done.stdout


def test_a_command_run_without_log_fails(tmp_path):
    make_command_run(tmp_path, "model", "tt", 0, log=False)
    done = times(tmp_path)
    assert done.returncode != 0
    assert "no log" in done.stdout


def test_a_run_without_log_fails(tmp_path):
    make_run(tmp_path, "read", "tt", MACRO_DECK, 90)
    make_run(tmp_path, "read", "ff_hot", MACRO_DECK, 0, log=False)
    done = times(tmp_path)
    assert done.returncode != 0
    assert "no log" in done.stdout


def test_no_runs_fail(tmp_path):
    done = times(tmp_path)
    assert done.returncode != 0
    assert "no run found" in done.stderr
