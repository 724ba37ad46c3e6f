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
    # read, standby and gated rows name the extracted array; the others want estimated wire loads
    extracted = {"read", "gated"}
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


def test_every_word_decks_read_each_word_once_in_each_mode():
    seen = {"fast": [], "lowleak": []}
    for p in range(g.EVERY_WORD_PARTS):
        s = g.every_word_bench(p)
        assert s.macro == "yd_macro", "the every-word run reads the extracted array, as the read bench does"
        last = None
        for c in s.cycles:
            if c.op != "read":
                continue
            if c.measure:
                mode, word = c.measure.split("_w")
                assert int(word) == c.addr and bool(c.ll) == (mode == "lowleak")
                seen[mode].append(c.addr)
                # every measured read follows a read of its complement: all four bits move
                assert last == 0xF - c.data, (p, c.addr, last, c.data)
            last = c.data
    print(f"fast reads {len(seen['fast'])}, low-leakage reads {len(seen['lowleak'])}")
    assert sorted(seen["fast"]) == list(range(64))
    assert sorted(seen["lowleak"]) == list(range(64))


def test_every_word_decks_print_each_words_access_time(tmp_path):
    names = [f"every_word_{p}" for p in range(g.EVERY_WORD_PARTS)]
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_benches.py"), "--out", str(tmp_path), *names], check=True)
    text = "".join((tmp_path / f"{n}.sp").read_text() for n in names)
    for a in range(64):
        assert f'echo "t_fast_w{a}_ns = $&t_fast_w{a}_ns"' in text
        assert f'echo "t_lowleak_w{a}_ns = $&t_lowleak_w{a}_ns"' in text
    # the stored data is the physical checkerboard
    assert "v(x1.xarr.xr7c1_q)={vdd}" not in text and "v(x1.xarr.xr7c1_q)=0" in text
    assert "v(x1.xarr.xr7c2_q)={vdd}" in text


def test_write_margin_deck_flips_the_far_word_and_watches_its_neighbours(tmp_path):
    s = g.write_margin_bench()
    assert s.macro == "yd_macro"
    writes = [(c.addr, c.data, c.ll) for c in s.cycles if c.op == "write"]
    # the preloaded 0000 is written 1111 and back, in fast mode and then in low-leakage mode
    assert s.preload[63] == 0x0
    assert writes == [(63, 0xF, 0), (63, 0x0, 0), (63, 0xF, 1), (63, 0x0, 1)]
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_benches.py"), "--out", str(tmp_path), "write_margin"], check=True)
    deck = (tmp_path / "write_margin.sp").read_text()
    for name in ("fast_w1_end_high_v", "fast_w0_after_low_v", "ll_w1_bitline_high_v", "read_row_diff_v",
                 "fast_row_diff_v", "fast_column_diff_v", "ll_row_diff_v", "ll_column_diff_v",
                 "ll_read_row_diff_v", "bits_retained"):
        assert f'echo "{name} = $&{name}"' in deck, name
    # column 4 of row 15 holds 1 (15 + 4 is odd): its high node is Q; column 5 holds 0
    assert "let dfast_row_diff_v_15_4_v = v(x1.xarr.xr15c4_q) - v(x1.xarr.xr15c4_qb)" in deck
    assert "let dfast_row_diff_v_15_5_v = v(x1.xarr.xr15c5_qb) - v(x1.xarr.xr15c5_q)" in deck
    # 12 cells of the row and 60 of the columns, per mode
    assert deck.count("meas tran dfast_row_diff_v_") == 12
    assert deck.count("meas tran dfast_column_diff_v_") == 60


def test_read_bench_reads_the_slowest_word_of_each_mode():
    s = g.read_bench()
    measured = [(c.measure, c.addr, c.data) for c in s.cycles if c.measure]
    fast, slow = g.READ_FAST_WORD, g.READ_LOWLEAK_WORD
    print(f"read bench: fast reads of word {fast}, low-leakage reads of word {slow}")
    assert measured == [("fast", fast, 0x0), ("fast", fast, 0xF), ("lowleak", slow, 0x0), ("lowleak", slow, 0xF)]
    # the fast reads start at mux positions 2 and 3, which the swapped-mux fault exchanges
    reads = [c.addr for c in s.cycles if c.op == "read"]
    assert reads[:2] == [62, 63] and fast == 63
    # each low-leakage read follows a write of the same word with Q at the complement
    kinds = [(c.op, c.addr, c.data, c.ll) for c in s.cycles]
    assert kinds[5:] == [("write", slow, 0x0, 1), ("read", slow, 0x0, 1), ("write", slow, 0xF, 1),
                         ("read", slow, 0xF, 1)]
    assert kinds[4] == ("read", fast, 0xF, 0)
    deck = (ROOT / "benches" / "read.sp").read_text()
    assert deck.startswith(f"* read: fast-mode read access of word {fast} ")


def _level_at(points, t):
    """Level of a PWL pin at time t (ns), from the generator's (time, level) points."""
    level = points[0][1]
    for time, value in points:
        if float(time) <= t:
            level = value
    return level


def _meas_window(text, name):
    import re
    m = re.search(rf"meas tran {name} \w+ \S+ from=([0-9.]+)n to=([0-9.]+)n", text)
    assert m, f"no window for {name}"
    return float(m.group(1)), float(m.group(2))


def test_gated_windows_sit_in_the_states_they_name():
    s = g.gated_bench()
    clk, wave, tend = s.stimulus()
    text = "\n".join(s.control())
    awake = _meas_window(text, "i_awake")
    standby = _meas_window(text, "i_standby")
    clocked = _meas_window(text, "i_clocked")
    # awake: SLEEP low and CLK low over the whole window
    for t in (awake[0], awake[1]):
        assert _level_at(wave["sleep"], t) == 0 and _level_at(clk, t) == 0
    # standby: SLEEP high and CLK low, and well after SLEEP rose
    sleep_rise = next(float(t) for (t, v), (_, w) in zip(wave["sleep"], wave["sleep"][1:]) if v == 0 and w == 1)
    for t in (standby[0], standby[1]):
        assert _level_at(wave["sleep"], t) == 1 and _level_at(clk, t) == 0
    assert standby[0] - sleep_rise > 300.0
    # clocked: SLEEP high throughout, with clock edges inside
    for t in (clocked[0], clocked[1] - 0.01):
        assert _level_at(wave["sleep"], t) == 1
    assert sum(1 for t, v in clk if clocked[0] < float(t) < clocked[1] and v == 1) >= 8
    # the release comes the datasheet's setup before the edge after the clocked window
    sleep_fall = [float(t) for (t, v), (_, w) in zip(wave["sleep"], wave["sleep"][1:]) if v == 1 and w == 0]
    edges, _ = s.edges()
    assert abs(sleep_fall[-1] - (edges[8] - g.WAKE_SETUP)) < 1e-6
    assert clocked[1] < sleep_fall[-1]
    # Q is judged on all four bits at the end
    assert text.count("q_hold_bits = q_hold_bits +") == 4


def test_wake_write_before_the_rail_is_presented_and_must_be_ignored():
    s = g.wake_bench()
    clk, wave, tend = s.stimulus()
    edges, _ = s.edges()
    blocked = next(k for k, c in enumerate(s.cycles) if c.op == "blocked_write")
    e = edges[blocked]
    # CEN and WEN low at that edge, SLEEP fell 1 ns before it
    assert _level_at(wave["cen"], e) == 0 and _level_at(wave["wen"], e) == 0
    fall = [float(t) for (t, v), (_, w) in zip(wave["sleep"], wave["sleep"][1:]) if v == 1 and w == 0]
    assert any(abs(e - t - 1.0) < 1e-6 for t in fall)
    # the data presented is the complement of what the word holds
    assert s.cycles[blocked].data == 0xF ^ g.checkerboard()[s.cycles[blocked].addr]
    # the first release from standby comes WAKE_SETUP before its read, after 200 ns of standby
    first = next(k for k, c in enumerate(s.cycles) if c.mode_at == g.WAKE_SETUP)
    assert s.cycles[first].op == "read" and s.cycles[first - 2].low >= 200.0
    # the last release comes at the SLEEP setup before a read that must be taken
    setup = next(k for k, c in enumerate(s.cycles) if c.mode_at == g.SLEEP_SETUP)
    assert s.cycles[setup].op == "read" and s.cycles[setup - 1].sleep == 1
    assert g.SLEEP_SETUP < g.WAKE_SETUP
    text = "\n".join(s.control())
    assert "let rail_lead_ns = (rail_lead_ns_clk - rail_lead_ns_rail)*1e9" in text
    assert "wl_blocked" in text


def test_standby_bench_starts_from_stated_conditions():
    deck = g.Standby().deck("note")
    assert " uic" in deck.split(".control")[1]
    # every cell's storage nodes and both stack mid nodes are set (the replica column's
    # inner nets have no names in the extraction)
    assert deck.count("_x1_mid)=") == 512 and deck.count("_x2_mid)=") == 512
    assert "v(rbls)={vdd} v(rblbs)={vdd}" in deck
    assert "+ rbls rblbs lo lo vas 0 yd_array" in deck and "Xrpres rbls rblbs lo vps yd_pre_col" in deck
    assert "{mid_off}" in deck and ".param mid_off=0.093" in deck
    # the released array's off stacks start at 0, held there by the sleep devices
    assert "v(xarrr.xr0c0_x2_mid)=0" in deck and "v(xarrs.xr0c0_x2_mid)={mid_off}" in deck


def test_read_noheader_replaces_the_header_before_the_includes():
    deck = g.read_noheader_bench().deck("note")
    head = deck.split(".include")[0]
    assert ".subckt yd_pwr PWR_N VDDP RAIL_RDY VDD VSS" in head and "Rshort VDD VDDP" in head


def test_every_sweep_is_known_to_the_generator(tmp_path):
    for name in ("wake_setup", "read_wl", "read_noheader", "wake_trace", "model_read", "write_margin", "every_word_0"):
        assert name in g.SWEEPS, name


def test_read_bench_prints_the_split_at_sae_and_the_mode_ratio():
    deck = g.read_bench().deck("note")
    # word 63 read as 0000: the split points from SBLB down to SBL
    assert "meas tran sp2b0_sbl find v(x1.xcore.sbl0) when v(x1.xcore.sae)=half rise=1" in deck
    assert "let sp2b0 = (sp2b0_sblb - sp2b0_sbl)*1e3" in deck
    assert "let sp4b0 = (sp4b0_sbl - sp4b0_sblb)*1e3" in deck
    assert "v(x1.xcore.sbl3) v(x1.xcore.sblb3)" in deck
    assert 'echo "split_min_mv = $&split_min_mv"' in deck
    assert "let ll_ratio = t_lowleak_ns/t_fast_ns" in deck


def test_pattern_bench_prints_the_least_split():
    deck = g.pattern_bench().deck("note")
    assert deck.count("find v(x1.xcore.sbl0) when v(x1.xcore.sae)=half rise=1") == 17
    assert 'echo "split_min_mv = $&split_min_mv"' in deck


def test_power_split_feeds_vddp_through_a_zero_volt_source():
    deck = g.power_split_bench().deck("note")
    head = deck.split(".include")[0]
    assert ".subckt yd_pwr PWR_N VDDP RAIL_RDY VDD VSS" in head and "Vsplit VDD VDDP 0" in head
    assert "meas tran iperiph avg i(v.x1.xcore.xpwr.vsplit)" in deck
    assert 'echo "p_rest_mw = $&p_rest_mw"' in deck
