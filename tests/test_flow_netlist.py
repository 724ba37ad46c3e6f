"""Tests of the comparison of the routed sequencer with the simulated netlist (flow/yd_seq_flow.tcl)."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
SIMULATED = ROOT / "build/seq/yd_seq.v"
ROUTED = ROOT / "build/flow/results/sky130hd/yd_seq/base/6_final.def"


def compare(simulated, routed):
    command = ["tclsh", str(ROOT / "flow/yd_seq_flow.tcl"), "--compare", str(simulated), str(routed)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures, result.stdout


def copy_cases(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for name in ["simulated.v", "routed.def"]:
        shutil.copy(CASES / name, folder / name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer():
    code, figures, _ = compare(CASES / "simulated.v", CASES / "routed.def")
    assert code == 0
    assert figures == {
        "simulated_cells": 5,
        "routed_logic_cells": 5,
        "routed_fill_cells": 3,
        "routed_tap_cells": 1,
        "routed_decap_cells": 1,
        "netlist_differences": 0,
    }


@pytest.mark.parametrize("old, new, differences", [
    # a resized latch
    ("_02_ sky130_fd_sc_hd__dlrtn_1", "_02_ sky130_fd_sc_hd__dlrtn_2", 1),
    # an input buffer on SLEEP: the buffer, and the inverter's input on its net
    ("    - SLEEP ( PIN SLEEP ) ( _01_ A ) + USE SIGNAL ;",
     "    - SLEEP ( PIN SLEEP ) ( input1 A ) + USE SIGNAL ;\n"
     "    - net1 ( input1 X ) ( _01_ A ) + USE SIGNAL ;", 2),
    # two pins of the latch swapped
    ("( _02_ D ) ( _01_ Y )", "( _02_ RESET_B ) ( _01_ Y )", 2),
    # a pin left on no net
    ("( _05_ A ) ( _04_ A )", "( _04_ A )", 1),
    # the delay cell taken out by buffer removal
    ("    - _03_ sky130_fd_sc_hd__dlygate4sd3_1 + PLACED ( 23000 19040 ) N ;\n", "", 1),
])
def test_routed_changes_are_found(tmp_path, old, new, differences):
    folder = copy_cases(tmp_path)
    edit(folder / "routed.def", old, new)
    if "input1" in new:
        edit(folder / "routed.def", "    - _05_ sky130_fd_sc_hd__buf_2",
             "    - input1 sky130_fd_sc_hd__buf_6 + PLACED ( 10120 19040 ) N ;\n    - _05_ sky130_fd_sc_hd__buf_2")
    if "RESET_B ) ( _01_ Y )" in new:
        edit(folder / "routed.def", "( _02_ RESET_B ) + USE", "( _02_ D ) + USE")
    if "dlygate" in old:
        edit(folder / "routed.def", "( _03_ X ) ", "")
        edit(folder / "routed.def", "( _03_ A ) ", "")
    code, figures, output = compare(folder / "simulated.v", folder / "routed.def")
    assert code == 0
    assert figures["netlist_differences"] == differences, output


@pytest.mark.parametrize("name", ["simulated.v", "routed.def"])
def test_missing_netlist_fails(tmp_path, name):
    folder = copy_cases(tmp_path)
    (folder / name).unlink()
    code, figures, _ = compare(folder / "simulated.v", folder / "routed.def")
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("old, new", [
    ("END NETS", "END SIGNALS"),
    ("( _01_ Y ) + USE", "( _01_ Y ) ( _02_ Q ) + USE"),
    ("( _01_ Y ) + USE", "( _06_ Y ) + USE"),
])
def test_garbled_routed_netlist_fails(tmp_path, old, new):
    folder = copy_cases(tmp_path)
    edit(folder / "routed.def", old, new)
    code, figures, _ = compare(folder / "simulated.v", folder / "routed.def")
    assert code != 0
    assert figures == {}


def test_build_routes_the_simulated_netlist():
    # needs make seq and make seq-flow; a missing file is a failure
    print(f"comparing {ROUTED} with {SIMULATED}")
    assert SIMULATED.is_file(), f"missing {SIMULATED} (run make seq)"
    assert ROUTED.is_file(), f"missing {ROUTED} (run make seq-flow)"
    code, figures, output = compare(SIMULATED, ROUTED)
    assert code == 0, output
    assert figures["netlist_differences"] == 0, output
    assert figures["routed_logic_cells"] == figures["simulated_cells"]
