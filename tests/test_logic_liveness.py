"""The logic bench must fail when WK_RDY never rises (tests/faults/wk_rdy_stuck_low.patch)."""
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/wk_rdy_stuck_low.patch"


def test_wk_rdy_stuck_low_fails_the_logic_bench(tmp_path):
    # copy what make seq and the logic bench read, then plant the bug
    copy = tmp_path / "tree"
    copy.mkdir()
    for folder in ["rtl", "verif", "model", "flow"]:
        shutil.copytree(ROOT / folder, copy / folder)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    print(f"planting {PATCH.name} in {copy}")
    planted = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert planted.returncode == 0, planted.stdout + planted.stderr

    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    print("make seq in the copy")
    built = subprocess.run(["make", "seq"], cwd=copy, env=environment,
                           capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr

    print("logic bench in the copy")
    run = subprocess.run(["tclsh", "verif/run_logic.tcl"], cwd=copy, env=environment,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    print(run.stdout)
    assert int(figures["rtl_failures"]) > 0
    assert int(figures["gate_failures"]) > 0
    assert int(figures["failures"]) > 0
    shown = [line for line in run.stdout.splitlines() if "FAIL" in line]
    assert shown and all("FAST still low" in line for line in shown)
