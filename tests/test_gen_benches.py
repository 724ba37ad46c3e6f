"""Tests of scripts/gen_benches.py, the generator of the macro benches."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches as g  # noqa: E402


def test_committed_decks_are_the_generators_output(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_benches.py"), "--out", str(tmp_path)], check=True)
    for name in g.BENCHES:
        built = (tmp_path / f"{name}.sp").read_text()
        committed = (ROOT / "benches" / f"{name}.sp").read_text()
        assert built == committed, f"benches/{name}.sp differs from its generator's output"


def test_word_cells_follow_the_floor_plan():
    # word 63: row 15, mux position 3 -> columns 3, 7, 11, 15 hold bits 0..3
    assert g.word_cells(63) == [(15, 3, 0), (15, 7, 1), (15, 11, 2), (15, 15, 3)]
    # word 6: row 1, mux position 2
    assert g.word_cells(6) == [(1, 2, 0), (1, 6, 1), (1, 10, 2), (1, 14, 3)]


def test_checkerboard_words_make_a_physical_checkerboard():
    s = g.checker_bench()
    cells = {}
    for c in s.cycles:
        if c.op == "write":
            for r, col, b in g.word_cells(c.addr):
                cells[(r, col)] = (c.data >> b) & 1
    assert len(cells) == 256
    assert all(v == (r + col) % 2 for (r, col), v in cells.items())


def test_inputs_launch_just_after_the_previous_rising_edge():
    s = g.Seq("t")
    s.add(g.Cycle("idle"), g.Cycle("write", 5, 0xA), g.Cycle("read", 5, 0xA))
    clk, wave, tend = s.stimulus()
    edges, _ = s.edges()
    # A0 goes to 1 for the write (cycle 1): it moves LAUNCH after edge 0, not before
    a0 = wave["a0"]
    assert a0[0] == (0.0, 0)
    assert abs(a0[1][0] - (edges[0] + g.LAUNCH)) < 1e-9 and a0[2][1] == 1
    # WEN falls for the write and rises again just after edge 1 for the read
    wen = wave["wen"]
    assert [v for _, v in wen] == [1, 1, 0, 0, 1]
    assert abs(wen[3][0] - (edges[1] + g.LAUNCH)) < 1e-9
    assert abs(tend - (edges[-1] + 10.0)) < 1e-9


def test_read_checks_expect_the_stored_data():
    s = g.Seq("t")
    s.add(g.Cycle("read", 1, 0x6))
    text = "\n".join(s.control())
    # bit 0 of 0110 is 0 (lt), bit 1 is 1 (gt)
    assert "let bits_correct = bits_correct + (c0q0 lt half)" in text
    assert "let bits_correct = bits_correct + (c0q1 gt half)" in text
    assert "let reads_checked = 4" in text


def test_only_benches_of_extracted_rows_hold_the_bare_macro():
    # read and standby rows name the extracted array; the others want estimated wire loads
    extracted = {"read"}
    for name in g.BENCHES:
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
        macros = [line.split()[-1] for line in deck.splitlines() if line.startswith("X1 ")]
        if name == "standby":
            assert "yd_macro" not in deck.split(".control")[0].split(), "standby places the array itself"
            continue
        print(f"benches/{name}.sp holds {macros}")
        assert macros == ["yd_macro" if name in extracted else "yd_macro_wl"], name


def test_read_wl_sweep_is_the_read_bench_on_the_wire_load_array(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_benches.py"), "--out", str(tmp_path), "read_wl"], check=True)
    sweep = (tmp_path / "read_wl.sp").read_text().splitlines()
    read = (ROOT / "benches" / "read.sp").read_text().splitlines()
    print(f"read_wl.sp: {len(sweep)} lines, read.sp: {len(read)} lines")
    assert sweep[0].startswith("* read_wl:") and sweep[0].endswith("array with estimated wire loads")
    changed = [(a, b) for a, b in zip(sweep, read) if a != b]
    assert len(sweep) == len(read)
    # only the title, the macro's include and its instance differ
    assert len(changed) == 3, changed
    assert any(a.endswith("yd_macro_wl.spice") for a, _ in changed)
    assert any(a.startswith("X1 ") and a.endswith(" yd_macro_wl") for a, _ in changed)
