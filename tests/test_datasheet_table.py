"""Tests of scripts/datasheet_table.tcl on a small copy of a sign-off run.

tests/cases/datasheet_table holds the spec items and values of the .ci/run of commit
0100b94 in a clean clone (report.json trimmed to its spec check) and a page with the two
markers.
"""
import json
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_table.tcl"
CASE = ROOT / "tests" / "cases" / "datasheet_table"


def setup_case(tmp_path):
    for name in ["macro", "array"]:
        shutil.copytree(CASE / name, tmp_path / name)
    shutil.copy(CASE / "page.md", tmp_path / "page.md")
    return tmp_path


def run(tmp_path, *extra):
    command = ["tclsh", str(SCRIPT), "--run", "test run", "--doc", str(tmp_path / "page.md"),
               str(tmp_path / "macro"), str(tmp_path / "array"), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def table_lines(tmp_path):
    return (tmp_path / "page.md").read_text().splitlines()


def test_known_table(tmp_path):
    setup_case(tmp_path)
    assert run(tmp_path).returncode == 0
    lines = table_lines(tmp_path)
    assert lines[0] == "# Test page"
    assert lines[-1] == "Text after the table."
    assert "old table" not in lines
    assert "| row | limit | source | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |" in lines
    assert "| access_fast (ns) | at most 5 | extraction | 1.569 | 2.492 | 1.228 | 2.123 | 1.443 | met |" in lines
    assert ("| read_snm (mV), vdd=1.62 / vdd=1.98 | at least 90 | cell schematic | 303.7 / 339.5 | 319.6 / 387.3 "
            "| 264.4 / 290 | 268.6 / 323.7 | 311 / 344.7 | met |") in lines
    assert "| standby_reduction (%) | at least 30 | extraction |  |  | 71.83 |  |  | met |" in lines
    assert "| macro_standby (uA) | at most 1 | extraction | 0.007243 | 0.02244 | 0.241 | 0.005251 | 0.1693 | met |" in lines
    assert "| wake_rail_lead (ns) | at least 0 | schematic with wire loads | 1.27 | 0.6392 | 1.52 | 0.8082 | 1.394 | met |" in lines
    assert "| standby_reduction_stretch (%) | at least 45 (stretch) | extraction |  |  | 71.83 |  |  | printed |" in lines
    assert "| array_standby_reduction (%) | at least 30 | extraction, array alone |  |  | 74.61 |  |  | met |" in lines
    assert ("| sense_split (mV), sample 1 / sample 2 | at least 80 | schematic with wire loads | 430.2 / 501.3 "
            "| 330.7 / 413.1 | 454 / 535.4 | 302.1 / 381.7 | 436.1 / 519 | met |") in lines
    assert "| access_ratio (ratio) | at most 1.3 | extraction | 1.211 | 1.232 | 1.179 | 1.229 | 1.17 | met |" in lines
    assert sum(1 for line in lines if line.startswith("| ")) == 33


def test_pending_row_is_listed_without_figures(tmp_path):
    setup_case(tmp_path)
    report = tmp_path / "macro" / "report.json"
    data = json.loads(report.read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "model_agreement":
            item.update(status="fail", pending="a stand-in reason of this test")
    report.write_text(json.dumps(data))
    assert run(tmp_path).returncode == 0
    assert "| model_agreement |  | model against extraction |  |  |  |  |  | pending |" in table_lines(tmp_path)


def test_second_run_replaces_the_table(tmp_path):
    setup_case(tmp_path)
    assert run(tmp_path).returncode == 0
    first = (tmp_path / "page.md").read_text()
    assert run(tmp_path).returncode == 0
    assert (tmp_path / "page.md").read_text() == first


def reorder(path, row, where, values):
    """Put these values, in this order, in place of the row's lines at one corner."""
    lines = path.read_text().splitlines()
    matches = [k for k, line in enumerate(lines) if line.startswith(row + ",") and where in line]
    template = lines[matches[0]]
    head = template.rsplit(",", 3)[0]
    unit, netlist = template.split(",")[-2:]
    new = [f"{head},{value},{unit},{netlist}" for value in values]
    kept = [line for k, line in enumerate(lines) if k not in matches]
    path.write_text("\n".join(kept[:matches[0]] + new + kept[matches[0]:]) + "\n")


def test_worst_is_picked_in_either_order(tmp_path):
    for order in ([1.5, 2.5], [2.5, 1.5]):
        case = tmp_path / str(order[0])
        setup_case(case)
        values = case / "macro" / "spec" / "values.csv"
        reorder(values, "access_fast", "tt", order)
        reorder(values, "wake_wk_far", "sf_cold", [x / 2 for x in order])
        assert run(case).returncode == 0
        lines = table_lines(case)
        assert any(line.startswith("| access_fast (ns) | at most 5 | extraction | 2.5 |") for line in lines)
        assert any(line.startswith("| wake_wk_far (VDD) | at least 0.9 |") and "| 0.75 |" in line for line in lines)


def test_missing_report_fails(tmp_path):
    setup_case(tmp_path)
    (tmp_path / "array" / "report.json").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "report.json" in result.stderr
    assert "old table" in (tmp_path / "page.md").read_text()


def test_missing_values_file_fails(tmp_path):
    setup_case(tmp_path)
    (tmp_path / "macro" / "spec" / "values.csv").unlink()
    assert run(tmp_path).returncode != 0


def test_missing_figure_fails(tmp_path):
    setup_case(tmp_path)
    values = tmp_path / "macro" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("wake_to_read,")) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "wake_to_read" in result.stderr


def test_missing_row_fails(tmp_path):
    setup_case(tmp_path)
    report = tmp_path / "array" / "report.json"
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"] = [i for i in data["checks"]["spec"]["items"] if i["name"] != "array_standby_reduction"]
    report.write_text(json.dumps(data))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "array_standby_reduction" in result.stderr


def test_garbled_inputs_fail(tmp_path):
    setup_case(tmp_path)
    (tmp_path / "macro" / "report.json").write_text("{ not json")
    assert run(tmp_path).returncode != 0
    setup_case(tmp_path / "second")
    values = tmp_path / "second" / "macro" / "spec" / "values.csv"
    values.write_text(values.read_text() + "access_fast,tt,fast,ns,schematic\n")
    assert run(tmp_path / "second").returncode != 0


def test_page_without_markers_fails(tmp_path):
    setup_case(tmp_path)
    (tmp_path / "page.md").write_text("# Test page\n")
    assert run(tmp_path).returncode != 0


def test_run_must_be_named(tmp_path):
    setup_case(tmp_path)
    result = subprocess.run(["tclsh", str(SCRIPT), "--doc", str(tmp_path / "page.md"),
                             str(tmp_path / "macro"), str(tmp_path / "array")], capture_output=True, text=True)
    assert result.returncode != 0
