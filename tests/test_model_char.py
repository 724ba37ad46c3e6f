"""Tests of the model bench's own measurements (scripts/model_char.tcl) and of the model's
access time against hand-worked answers."""
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_char.tcl"
CASES = ROOT / "tests" / "cases"


def tcl(*args):
    print("tclsh model_char.tcl", *args)
    done = subprocess.run(["tclsh", str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def value(out, name):
    m = re.search(rf"^{name} = (\S+)$", out, re.M)
    assert m, f"{name} missing from:\n{out}"
    return float(m.group(1))


# ---- figures read from a run's log
def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nt_fast_ns = 1.958\nsplit_mv = 1234.5\nnoise line = here\n")
    rc, out = tcl("figures", log, "t_fast_ns", "split_mv")
    assert rc == 0, out
    assert value(out, "t_fast_ns") == 1.958
    assert value(out, "split_mv") == 1234.5


def test_a_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("t_fast_ns = 1.958\n")
    rc, out = tcl("figures", log, "t_fast_ns", "split_mv")
    assert rc != 0 and "split_mv" in out


def test_an_empty_or_garbled_figure_fails(tmp_path):
    for text in ("t_fast_ns = \n", "t_fast_ns = 1.9.5\n", "t_fast_ns = nan(ind)\n"):
        log = tmp_path / "run.log"
        log.write_text(text)
        rc, out = tcl("figures", log, "t_fast_ns")
        assert rc != 0, f"accepted {text!r}: {out}"


def test_a_missing_log_fails(tmp_path):
    rc, out = tcl("figures", tmp_path / "none.log", "t_fast_ns")
    assert rc != 0


# ---- sense-amplifier resolution fit
def resolution(t_ref, tau, v_ref, splits):
    return [t_ref + tau * math.log(v_ref / v) for v in splits]


def test_resolution_fit_returns_a_known_latch():
    splits = [100, 200, 400, 800]
    times = resolution(0.157, 0.027, 400, splits)
    rc, out = tcl("fit", 400, *[x for p in zip(splits, times) for x in p])
    assert rc == 0, out
    assert abs(value(out, "t_resolve_ref_ns") - 0.157) < 1e-4
    assert abs(value(out, "tau_sa_ns") - 0.027) < 1e-4


def test_resolution_fit_keeps_the_sign_and_order_of_points():
    # a latch that gets slower with more split has a negative tau; points in any order
    splits = [800, 100, 400, 200]
    times = resolution(0.2, -0.01, 400, splits)
    rc, out = tcl("fit", 400, *[x for p in zip(splits, times) for x in p])
    assert rc == 0, out
    assert abs(value(out, "tau_sa_ns") + 0.01) < 1e-5


def test_resolution_fit_refuses_bad_points():
    assert tcl("fit", 400, 100, 0.2, 100, 0.3)[0] != 0        # equal splits
    assert tcl("fit", 400, 0, 0.2, 100, 0.3)[0] != 0          # zero split
    assert tcl("fit", 400, 100, 0.2)[0] != 0                  # one point
    assert tcl("fit", 400, 100, 0.2, 200)[0] != 0             # a split without its time


def test_worst_resolution_is_the_larger_in_either_order():
    assert value(tcl("worst", 0.19, 0.21)[1], "worst") == 0.21
    assert value(tcl("worst", 0.21, 0.19)[1], "worst") == 0.21


# ---- WK trunk fit
def test_wk_fit_returns_a_known_rc():
    delay, tau = 0.1, 0.5
    t50 = delay + tau * math.log(2)
    t90 = delay + tau * math.log(10)
    rc, out = tcl("wk", t50, t90)
    assert rc == 0, out
    assert abs(value(out, "t_wk_drv_ns") - delay) < 1e-5
    assert abs(value(out, "tau_wk_ns") - tau) < 1e-5


def test_wk_fit_refuses_swapped_crossings():
    t50, t90 = 0.447, 1.251
    assert tcl("wk", t90, t50)[0] != 0


# ---- the rail's restore from rail.sp
RAIL_LOG = ("t_rail_ns = 0.882568\nvddp_standby_v = -2.44124E-06\nrail_rdy_standby_v = 4.06884E-06\n"
            "vddp_at_rdy_v = 1.7801\nvddp_end_v = 1.8\nrail_rdy_end_v = 1.80001\ni_rush_ma = 6.00914\n")


def rail(tmp_path, text, vdd=1.8):
    log = tmp_path / "rail.log"
    log.write_text(text)
    return tcl("rail", log, vdd)


def test_rail_restore_is_the_deck_figure(tmp_path):
    rc, out = rail(tmp_path, RAIL_LOG)
    assert rc == 0, out
    assert value(out, "t_rail_ns") == pytest.approx(0.882568)


def test_rail_restore_missing_or_garbled_fails(tmp_path):
    missing = RAIL_LOG.replace("t_rail_ns = 0.882568\n", "")
    rc, out = rail(tmp_path, missing)
    assert rc != 0 and "t_rail_ns" in out
    for garbled in ("t_rail_ns = $&t_rail_ns\n", "t_rail_ns = \n", "t_rail_ns = 0.88.2\n"):
        rc, out = rail(tmp_path, RAIL_LOG.replace("t_rail_ns = 0.882568\n", garbled))
        assert rc != 0, f"accepted {garbled!r}: {out}"
    rc, out = rail(tmp_path, RAIL_LOG.replace("vddp_end_v = 1.8\n", ""))
    assert rc != 0 and "vddp_end_v" in out


def test_rail_restore_refuses_a_rail_that_was_not_down_or_did_not_come_up(tmp_path):
    cases = {"vddp_standby_v = -2.44124E-06": "vddp_standby_v = 0.9",       # VDDP not collapsed
             "rail_rdy_standby_v = 4.06884E-06": "rail_rdy_standby_v = 1.8",  # RAIL_RDY high in standby
             "vddp_end_v = 1.8": "vddp_end_v = 1.2",                         # VDDP short of VDD
             "rail_rdy_end_v = 1.80001": "rail_rdy_end_v = 0.1",             # RAIL_RDY fell again
             "t_rail_ns = 0.882568": "t_rail_ns = -0.3"}                      # RAIL_RDY before PWR_N
    for line, bad in cases.items():
        rc, out = rail(tmp_path, RAIL_LOG.replace(line, bad))
        assert rc != 0, f"accepted {bad!r}: {out}"


# ---- model against transistors
def test_error_is_relative_to_the_transistors_either_side():
    assert abs(value(tcl("error", 2.2, 2.0)[1], "access_err_pct") - 10.0) < 1e-3
    assert abs(value(tcl("error", 1.8, 2.0)[1], "access_err_pct") - 10.0) < 1e-3
    # relative to the transistor figure, not the model's
    assert abs(value(tcl("error", 2.0, 1.6)[1], "access_err_pct") - 25.0) < 1e-3


def test_error_refuses_missing_or_zero_times():
    assert tcl("error", 2.0)[0] != 0
    assert tcl("error", 2.0, 0)[0] != 0
    assert tcl("error", "abc", 2.0)[0] != 0


# ---- the model's own access time, from a parameter set worked by hand
KNOWN = dict(VDD_V=1.8, SUPPLY_MIN_V=1.62, SUPPLY_MAX_V=1.98, T_CLK_WLEN_NS=0.8, T_WLEN_WL0_NS=0.28,
             T_WLEN_WL15_NS=0.3, T_WLEN_RWL_NS=0.3, REPLICA_CELLS=4, C_RBL_FF=25.0, V_DET_V=0.8, I_REP_FAST_UA=100.0,
             I_REP_LL_UA=90.0, T_DET_RDONE_NS=0.1, T_RDONE_SAE_NS=0.35, T_LTAP_NS=0.6,
             T_WK_DRV_NS=0.1, TAU_WK_NS=0.3, E_PERIPH_PJ=1.0, I_CELL_FAST_UA=100.0, I_CELL_LL_UA=90.0,
             I_LEAK_SLEEP_NA=0.01, I_LEAK_RELEASED_NA=0.02, C_BL_FF=20.0, C_PERIPH_FF=10.0,
             V_SPLIT_REF_MV=400.0, T_RESOLVE_REF_NS=0.15, TAU_SA_NS=0.03, T_OUT_RISE_NS=0.18,
             T_OUT_FALL_NS=0.22, V_PASS_V=0.9, V_OFFSET_BUDGET_MV=120.0, V_WK_TRIP_V=1.2, T_RAIL_NS=2.0,
             GATE_SLOPE_PER_V=-1.0, GATE_CURVE_PER_V2=1.0, CELL_SLOPE_PER_V=1.0, CELL_CURVE_PER_V2=0.0,
             SLEEP_SLOPE_PER_V=1.0, SLEEP_CURVE_PER_V2=0.0, RELEASED_SLOPE_PER_V=1.0, RELEASED_CURVE_PER_V2=0.0)


def run_model(tmp_path, params, tb="yd_char_tb"):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH: the model cannot run"
    pkg = tmp_path / "yd_params.sv"
    body = "".join(f"    localparam real {k} = {v};\n" for k, v in params.items())
    pkg.write_text(f'package yd_params;\n    localparam string CORNER = "test";\n{body}endpackage\n')
    sim = tmp_path / "char.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(pkg), str(ROOT / "rtl/yd_seq.sv"),
                    str(ROOT / "model/yd_macro.sv"), str(ROOT / f"model/tb/{tb}.sv")], check=True)
    out = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, check=True).stdout
    print(out)
    return out


def hand_access(p, vdd=None, row=15, fast=True, edge="T_OUT_FALL_NS"):
    v = p["VDD_V"] if vdd is None else vdd
    dv = v - p["VDD_V"]
    gate = 1 + p["GATE_SLOPE_PER_V"] * dv + p["GATE_CURVE_PER_V2"] * dv * dv
    cell = 1 + p["CELL_SLOPE_PER_V"] * dv + p["CELL_CURVE_PER_V2"] * dv * dv
    i_rep = cell * (p["I_REP_FAST_UA"] if fast else p["I_REP_LL_UA"])
    i_cell = cell * (p["I_CELL_FAST_UA"] if fast else p["I_CELL_LL_UA"])
    t_wl = gate * (p["T_CLK_WLEN_NS"] + p["T_WLEN_WL0_NS"] + (p["T_WLEN_WL15_NS"] - p["T_WLEN_WL0_NS"]) * row / 15)
    # the replica: k cells take RBL down by V_DET, which follows the supply
    t_replica = p["C_RBL_FF"] * p["V_DET_V"] * v / p["VDD_V"] / (p["REPLICA_CELLS"] * i_rep)
    t_sae = gate * (p["T_CLK_WLEN_NS"] + p["T_WLEN_RWL_NS"] + p["T_DET_RDONE_NS"] + p["T_RDONE_SAE_NS"]
                    + (0 if fast else p["T_LTAP_NS"])) + t_replica
    c = p["C_BL_FF"] + p["C_PERIPH_FF"]
    bitline = 1000 * v * (1 - math.exp(-i_cell * (t_sae - t_wl) / (c * v)))
    # the read mux's clip: the sense node goes no lower than V_PASS
    split = min(bitline, 1000 * (v - p["V_PASS_V"]))
    resolve = gate * (p["T_RESOLVE_REF_NS"] + p["TAU_SA_NS"] * math.log(p["V_SPLIT_REF_MV"] / split))
    # the read of word 63 after word 62 turns every bit from 1 to 0: the falling output edge
    return split, t_sae + resolve + gate * p[edge]


def test_model_access_is_the_sum_of_its_stages(tmp_path):
    split, access = hand_access(KNOWN)
    out = run_model(tmp_path, KNOWN)
    assert abs(value(out, "model_split_mv") - split) < 0.05
    assert abs(value(out, "model_t_access_ns") - access) < 1e-3
    assert re.search(r"^model_q: 0000$", out, re.M)


def test_model_split_is_clipped_by_the_read_mux(tmp_path):
    # KNOWN: SAE at 1.6 ns, word line 15 at 1.1 ns; the bitline splits 1.09 V in 0.5 ns,
    # the sense node stops at 1.8 - 0.9 V
    out = run_model(tmp_path, KNOWN)
    assert value(out, "model_bitline_split_mv") == pytest.approx(1086.9, abs=0.1)
    assert abs(value(out, "model_split_mv") - 900.0) < 0.05
    # a pass level at the rail's far end leaves the bitline's own split
    open_mux = dict(KNOWN, V_PASS_V=0.0)
    split, access = hand_access(open_mux)
    out = run_model(tmp_path, open_mux)
    assert abs(value(out, "model_split_mv") - value(out, "model_bitline_split_mv")) < 0.05
    assert abs(value(out, "model_split_mv") - split) < 0.05
    assert abs(value(out, "model_t_access_ns") - access) < 1e-3
    # the clip costs the resolution of the missing split
    _, clipped = hand_access(KNOWN)
    assert clipped - access == pytest.approx(KNOWN["TAU_SA_NS"] * math.log(split / 900.0), abs=1e-3)


def test_model_takes_the_falling_edge_whichever_output_edge_is_slower(tmp_path):
    swapped = dict(KNOWN, T_OUT_RISE_NS=0.22, T_OUT_FALL_NS=0.18)
    _, access = hand_access(swapped)
    out = run_model(tmp_path, swapped)
    assert abs(value(out, "model_t_access_ns") - access) < 1e-3


def test_model_reads_x_when_the_split_is_below_the_offset_budget(tmp_path):
    weak = dict(KNOWN, I_CELL_FAST_UA=2.0, I_CELL_LL_UA=2.0)
    out = run_model(tmp_path, weak)
    assert value(out, "model_split_mv") < 120
    assert value(out, "model_sense_fail") == 1
    assert re.search(r"^model_q: xxxx$", out, re.M)


def test_model_without_parameters_does_not_build(tmp_path):
    params = dict(KNOWN)
    del params["C_BL_FF"]
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, params)


def test_model_without_the_rail_restore_does_not_build(tmp_path):
    params = dict(KNOWN)
    del params["T_RAIL_NS"]
    with pytest.raises(subprocess.CalledProcessError):
        run_model(tmp_path, params)


# ---- the records' own checks
def test_model_word_line_follows_the_row(tmp_path):
    # a slower row 0: only the word line moves, so the split of row 15 grows by the difference
    slow_row0 = dict(KNOWN, T_WLEN_WL0_NS=0.5)
    split, access = hand_access(dict(slow_row0, V_PASS_V=0.0))
    out = run_model(tmp_path, dict(slow_row0, V_PASS_V=0.0))
    assert abs(value(out, "model_t_wl_ns") - 1.1) < 1e-4
    assert abs(value(out, "model_split_mv") - split) < 0.05
    assert abs(value(out, "model_t_access_ns") - access) < 1e-3


def test_model_sense_enable_follows_the_replica(tmp_path):
    # twice the replica bitline's load or half its current: the fall C_RBL V_DET / (k I_rep) doubles
    out = run_model(tmp_path, KNOWN)
    assert abs(value(out, "model_t_replica_ns") - 0.05) < 1e-4
    assert abs(value(out, "model_t_sae_ns") - 1.6) < 1e-4
    for changed in (dict(KNOWN, C_RBL_FF=50.0), dict(KNOWN, I_REP_FAST_UA=50.0)):
        out = run_model(tmp_path, changed)
        assert abs(value(out, "model_t_replica_ns") - 0.1) < 1e-4
        assert abs(value(out, "model_t_sae_ns") - 1.65) < 1e-4
        assert abs(value(out, "model_t_access_ns") - hand_access(changed)[1]) < 1e-3


def test_model_access_follows_the_supply(tmp_path):
    out = run_model(tmp_path, KNOWN, tb="yd_supply_tb")
    assert value(out, "failures") == 0
    for k in range(5):
        v = 1.62 + 0.09 * k
        assert abs(value(out, f"supply_{k}_v") - v) < 1e-4
        # word 63 in fast mode and word 0 in low-leakage mode, the slower of the two output edges
        fast = max(hand_access(KNOWN, v)[1], hand_access(KNOWN, v, edge="T_OUT_RISE_NS")[1])
        slow = max(hand_access(KNOWN, v, row=0, fast=False)[1],
                   hand_access(KNOWN, v, row=0, fast=False, edge="T_OUT_RISE_NS")[1])
        assert abs(value(out, f"t_fast_{k}_ns") - fast) < 1e-3, k
        assert abs(value(out, f"t_lowleak_{k}_ns") - slow) < 1e-3, k
    assert value(out, "t_fast_0_ns") > value(out, "t_fast_4_ns")


# ---- supply fit and replica fall
def test_supply_fit_returns_a_known_curve():
    v0 = 1.8
    points = [(v, 1.0 + (-0.9) * (v - v0) + 0.7 * (v - v0) ** 2) for v in (1.62, 1.71, 1.8, 1.89, 1.98)]
    rc, out = tcl("supply", v0, *[x for p in points for x in (p[0], 0.3 * p[1])])
    assert rc == 0, out
    assert abs(value(out, "slope_per_v") + 0.9) < 1e-4
    assert abs(value(out, "curve_per_v2") - 0.7) < 1e-3


def test_supply_fit_refuses_bad_points():
    # no point at the corner's own supply, too few points, a value that is not positive
    assert tcl("supply", 1.8, 1.62, 1.0, 1.71, 1.0, 1.98, 1.0)[0] != 0
    assert tcl("supply", 1.8, 1.8, 1.0, 1.98, 1.0)[0] != 0
    assert tcl("supply", 1.8, 1.62, 1.0, 1.8, 1.0, 1.98, 0.0)[0] != 0


def test_replica_cells_are_counted_on_rwl(tmp_path):
    netlist = tmp_path / "yd_array.spice"
    lines = [f"Xxr{r}c16_x1_ma RBL {'RWL' if r >= 10 else 'VSS'} xr{r}c16_q VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.6"
             for r in range(16)]
    # the x2 side and a real column's access device on a word line are not replica cells on RWL
    lines += ["Xxr15c16_x2_ma RBLB RWL VDD VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.6",
              "Xxr15c15_x1_ma BL15 WL15 xr15c15_q VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.6"]
    netlist.write_text("\n".join(lines) + "\n")
    rc, out = tcl("cells", netlist)
    assert rc == 0, out
    assert value(out, "replica_cells") == 6
    netlist.write_text("\n".join(line.replace(" RWL ", " VSS ") for line in lines) + "\n")
    assert tcl("cells", netlist)[0] != 0


def test_replica_fall_is_the_charge_over_the_current():
    rc, out = tcl("replica", 25.0, 0.8, 4, 100.0)
    assert rc == 0, out
    assert abs(value(out, "replica_fall_ns") - 0.05) < 1e-6
    assert tcl("replica", 25.0, 0.8, 0, 100.0)[0] != 0
    assert tcl("replica", 25.0, 0.8, 4, 0)[0] != 0


def run_tb(tmp_path, params, tb):
    pkg = tmp_path / "yd_params.sv"
    body = "".join(f"    localparam real {k} = {v};\n" for k, v in params.items())
    pkg.write_text(f'package yd_params;\n    localparam string CORNER = "test";\n{body}endpackage\n')
    sim = tmp_path / f"{tb}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(pkg), str(ROOT / "rtl/yd_seq.sv"),
                    str(ROOT / "model/yd_macro.sv"), str(ROOT / f"model/tb/{tb}.sv")], check=True)
    args = ["vvp", "-n", str(sim)] + (["+cycles=2000"] if tb == "yd_random_tb" else [])
    out = subprocess.run(args, capture_output=True, text=True, check=True).stdout
    print(out[-600:])
    return out


def test_march_passes_a_working_model_and_fails_every_read_of_a_weak_cell(tmp_path):
    out = run_tb(tmp_path, KNOWN, "yd_march_tb")
    assert value(out, "reads") == 1280 and value(out, "failures") == 0
    weak = dict(KNOWN, I_CELL_FAST_UA=2.0, I_CELL_LL_UA=2.0)
    out = run_tb(tmp_path, weak, "yd_march_tb")
    assert value(out, "failures") == 1280


def test_march_finds_a_low_leakage_read_cut_off_by_the_falling_edge(tmp_path):
    # a long tap past the 5 ns high phase: fast reads pass, every low-leakage read misses
    late = dict(KNOWN, T_LTAP_NS=3.5)
    out = run_tb(tmp_path, late, "yd_march_tb")
    assert 0 < value(out, "failures") <= 640


def test_random_cycles_pass_a_working_model_and_fail_a_weak_cell(tmp_path):
    out = run_tb(tmp_path, KNOWN, "yd_random_tb")
    assert value(out, "cycles") == 2000 and value(out, "failures") == 0
    assert value(out, "blocked") > 0 and value(out, "mode_changes") > 0 and value(out, "ready_errors") == 0
    weak = dict(KNOWN, I_CELL_FAST_UA=2.0, I_CELL_LL_UA=2.0)
    out = run_tb(tmp_path, weak, "yd_random_tb")
    assert value(out, "failures") > 0


# ---- the transistor read that the model is compared with
def test_model_read_deck_reads_the_complement_then_the_worst_word(tmp_path):
    subprocess.run(["python3", str(ROOT / "scripts/gen_benches.py"), "--out", str(tmp_path), "model_read"], check=True)
    deck = (tmp_path / "model_read.sp").read_text()
    print(deck[:300])
    assert deck.startswith("* model_read:")
    assert "X1 clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 sleep ll rst_n ready vdd 0 yd_macro\n" in deck
    # word 62 (1111) then word 63 (0000): Q falls on every bit in the measured read
    assert "let t_fast_ns = " in deck and "t_lowleak_ns" not in deck
    assert deck.count("when v(q0)=half fall=1") == 1
    assert "v(x1.xarr.xr15c15_q)=0" in deck
    assert "let split_mv = 1000*(sblb_sae - sbl_sae)" in deck


def test_records_refuse_a_corner_without_parameters():
    done = subprocess.run(["tclsh", str(ROOT / "scripts/model_records.tcl"), "march", "nocorner"],
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    assert done.returncode != 0 and "nocorner" in done.stderr


# ---- the model's access against supply beside the read bench's runs
def supply_runs(tmp_path, drop=None, wrong_bits=False):
    runs = tmp_path / "runs"
    for k in range(5):
        v = round(1.62 + 0.09 * k, 2)
        if v == drop:
            continue
        folder = runs / "spec" / "read" / f"tt_vdd_{v}"
        folder.mkdir(parents=True)
        bits = 19 if wrong_bits else 20
        (folder / "run.log").write_text(f"bits_correct = {bits}\nt_fast_ns = {2.0 - 0.5 * (v - 1.62):.4f}\n"
                                         f"t_lowleak_ns = {2.6 - 0.6 * (v - 1.62):.4f}\n")
    return runs


def model_supply(tmp_path, runs):
    pkg = tmp_path / "tt.sv"
    body = "".join(f"    localparam real {k} = {v};\n" for k, v in KNOWN.items())
    pkg.write_text(f'package yd_params;\n    localparam string CORNER = "tt";\n{body}endpackage\n')
    out = tmp_path / "supply.txt"
    done = subprocess.run(["tclsh", str(ROOT / "scripts/model_supply.tcl"), str(pkg), "tt", str(runs), str(out)],
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done, out


def test_model_supply_writes_both_curves_and_the_worst_error(tmp_path):
    done, out = model_supply(tmp_path, supply_runs(tmp_path))
    assert done.returncode == 0
    rows = [list(map(float, line.split())) for line in out.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 5
    worst = 0.0
    for k, row in enumerate(rows):
        v = 1.62 + 0.09 * k
        assert row[0] == pytest.approx(v, abs=1e-4)
        assert row[2] == pytest.approx(2.0 - 0.5 * (v - 1.62), abs=1e-4)
        assert row[4] == pytest.approx(2.6 - 0.6 * (v - 1.62), abs=1e-4)
        fast = max(hand_access(KNOWN, v)[1], hand_access(KNOWN, v, edge="T_OUT_RISE_NS")[1])
        assert row[1] == pytest.approx(fast, abs=1e-3)
        worst = max(worst, 100 * abs(row[1] - row[2]) / row[2], 100 * abs(row[3] - row[4]) / row[4])
    assert value(done.stdout, "supply_err_max_pct") == pytest.approx(worst, abs=0.01)


def test_model_supply_refuses_a_missing_or_failed_transistor_point(tmp_path):
    done, _ = model_supply(tmp_path, supply_runs(tmp_path, drop=1.89))
    assert done.returncode != 0 and "1.89" in done.stderr
    done, _ = model_supply(tmp_path, supply_runs(tmp_path / "b", wrong_bits=True))
    assert done.returncode != 0 and "19 of 20" in done.stderr
