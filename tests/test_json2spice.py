"""Tests of flow/json2spice.py, the writer of the sequencer's transistor-level netlist."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import json2spice  # noqa: E402

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""


def case():
    return json.loads((ROOT / "tests/cases/json2spice_small.json").read_text())


def test_pins_follow_the_kit_order_and_supplies_map():
    text = json2spice.convert(case(), "top", ["A", "Y", "VDD", "VSS"], json2spice.kit_ports(KIT))
    lines = [l for l in text.splitlines() if l.startswith("X")]
    assert text.splitlines()[0] == ".subckt top A Y VDD VSS"
    assert lines[0].split() == ["Xg1", "A", "VSS", "VSS", "VDD", "VDD", "mid", "sky130_fd_sc_hd__inv_1"]
    assert lines[1].split() == ["Xg2", "mid", "VSS", "VSS", "VDD", "VDD", "Y", "sky130_fd_sc_hd__buf_2"]


def test_port_order_is_the_one_given():
    text = json2spice.convert(case(), "top", ["Y", "A", "VSS", "VDD"], json2spice.kit_ports(KIT))
    assert text.splitlines()[0] == ".subckt top Y A VSS VDD"


@pytest.mark.parametrize("order", [["A", "VDD", "VSS"], ["A", "Y", "Y", "VDD", "VSS"], ["A", "Y", "B", "VDD", "VSS"]])
def test_wrong_port_list_fails(order):
    with pytest.raises(ValueError):
        json2spice.convert(case(), "top", order, json2spice.kit_ports(KIT))


def test_cell_missing_from_the_kit_fails():
    kit = json2spice.kit_ports(KIT.replace("buf_2", "buf_4"))
    with pytest.raises(ValueError):
        json2spice.convert(case(), "top", ["A", "Y", "VDD", "VSS"], kit)


def test_unconnected_pin_fails():
    c = case()
    del c["modules"]["top"]["cells"]["u1"]["connections"]["A"]
    with pytest.raises(ValueError):
        json2spice.convert(c, "top", ["A", "Y", "VDD", "VSS"], json2spice.kit_ports(KIT))


def test_garbled_json_fails(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"modules": {"top": ')
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    r = subprocess.run([sys.executable, str(ROOT / "flow/json2spice.py"), str(bad), "top",
                        "A Y VDD VSS", str(kit), str(tmp_path / "out.spice")], capture_output=True)
    assert r.returncode != 0
    assert not (tmp_path / "out.spice").exists()
