"""Tests of the model bench's deck measurements (model/char/*.sp), run in ngspice with PWL
stand-ins in place of the blocks, and read back by scripts/model_char.tcl as the bench
reads them."""
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_char.tcl"
VDD = 1.8


def control(deck):
    text = (ROOT / "model" / "char" / deck).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def step(node, t_ns, rise=True, edge=0.02):
    """A PWL level stepping between the rails at t_ns (50% crossing at t_ns)."""
    a, b = (0, VDD) if rise else (VDD, 0)
    return f"V{node.replace('.', '_')} {node} 0 PWL(0 {a} {t_ns - edge:.4f}n {a} {t_ns + edge:.4f}n {b})"


def pulses(node, times, rise=True, edge=0.02):
    """A level that crosses VDD/2 in the given direction at each time and returns 0.5 ns later."""
    a, b = (0, VDD) if rise else (VDD, 0)
    points = ["0", str(a)]
    for t in times:
        points += [f"{t - edge:.4f}n", str(a), f"{t + edge:.4f}n", str(b),
                   f"{t + 0.5 - edge:.4f}n", str(b), f"{t + 0.5 + edge:.4f}n", str(a)]
    return f"V{node.replace('.', '_')} {node} 0 PWL({' '.join(points)})"


def run(tmp_path, lines, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the deck tests cannot run"
    path = tmp_path / "standin.sp"
    path.write_text("* stand-in\n" + "\n".join(lines) + "\n" + control(deck) + "\n.end\n")
    print(f"running ngspice on {path}")
    done = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    log = tmp_path / "standin.log"
    log.write_text(done.stdout + done.stderr)
    return log


def read(log, *names):
    done = subprocess.run(["tclsh", str(SCRIPT), "figures", str(log), *names], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    if done.returncode:
        return None
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


# ---- decoder.sp
def decoder_standins(second_sae=True):
    # RBL: the test charge takes 0.2 V, then each read pulls it through 1.0 V (VDD - V_DET)
    # at 3.72 and 10.78 ns
    lines = ["vdd vdd 0 1.8", "rload vdd 0 18k",
             "Vbl bl15 0 PWL(0 1.8 0.2n 1.8 0.7n 1.4)",
             "Vrbl rbl 0 PWL(0 1.8 0.2n 1.8 0.7n 1.6 0.8n 1.8 3.70n 1.8 3.74n 0.2 7n 0.2 7.1n 1.8"
             " 10.76n 1.8 10.80n 0.2 14.6n 0.2 14.7n 1.8)",
             step("wake", 0.85),
             "Vwk wk 0 PWL(0 0 0.85n 0 1.45n 0.9 2.25n 1.62 3n 1.8 7.5n 1.8 8.5n 0.2 10n 0.05)",
             pulses("clk", [2.55, 9.55]), pulses("xdec.wlen", [3.35, 10.37]),
             pulses("wl15", [3.70]), pulses("wl0", [10.70]), pulses("rwl", [3.65, 10.68]),
             pulses("rdone", [3.80, 10.85]),
             pulses("sae", [4.20, 11.77] if second_sae else [4.20])]
    return lines


DECODER = ["c_bl_ff", "c_rbl_ff", "t_wk50_ns", "t_wk90_ns", "t_clk_wlen_ns", "t_wlen_wl15_ns", "t_wlen_wl0_ns",
           "t_wlen_rwl_ns", "t_rwl_det_fast_ns", "t_rwl_det_ll_ns", "t_det_rdone_ns", "t_rdone_sae_fast_ns",
           "t_rdone_sae_ll_ns", "t_tap_fast_ns", "t_tap_long_ns", "wk_fast_v", "wk_ll_v", "e_periph_pj"]


def test_decoder_measures_known_delays(tmp_path):
    f = read(run(tmp_path, decoder_standins(), "decoder.sp"), *DECODER)
    assert f is not None
    assert abs(f["c_bl_ff"] - 12.5) < 0.05           # 5 fC over a 0.4 V fall
    assert abs(f["c_rbl_ff"] - 25.0) < 0.05          # 5 fC over a 0.2 V fall
    assert abs(f["t_wk50_ns"] - 0.6) < 0.005
    assert abs(f["t_wk90_ns"] - 1.4) < 0.005
    assert abs(f["t_clk_wlen_ns"] - 0.80) < 0.005
    assert abs(f["t_wlen_wl15_ns"] - 0.35) < 0.005
    assert abs(f["t_wlen_wl0_ns"] - 0.33) < 0.005
    assert abs(f["t_wlen_rwl_ns"] - 0.30) < 0.005
    # the deck's own switching point of 0.8 V below VDD
    assert abs(f["t_rwl_det_fast_ns"] - 0.07) < 0.005
    assert abs(f["t_rwl_det_ll_ns"] - 0.10) < 0.005
    assert abs(f["t_det_rdone_ns"] - 0.08) < 0.005
    assert abs(f["t_rdone_sae_fast_ns"] - 0.40) < 0.005
    assert abs(f["t_rdone_sae_ll_ns"] - 0.92) < 0.005
    assert abs(f["t_tap_fast_ns"] - 0.85) < 0.005
    assert abs(f["t_tap_long_ns"] - 1.40) < 0.005
    assert abs(f["wk_fast_v"] - 1.692) < 0.005     # on its way up at 2.55 ns
    assert abs(f["wk_ll_v"] - 0.095) < 0.005
    assert abs(f["e_periph_pj"] - 1.08) < 0.005      # 100 uA for 6 ns at 1.8 V


def test_decoder_without_the_long_tap_fails(tmp_path):
    assert read(run(tmp_path, decoder_standins(second_sae=False), "decoder.sp"), *DECODER) is None


def test_decoder_switching_point_is_the_line_that_model_char_sets():
    # scripts/model_char.tcl replaces this line with the corner's V_DET from cell.sp
    assert "let v_det = 0.8\n" in (ROOT / "model" / "char" / "decoder.sp").read_text()
    assert '"let v_det = 0.8"' in SCRIPT.read_text()


# ---- sense.sp
def sense_standins(with_q=True, sense_node=True):
    lines = ["Vdd vdd 0 1.8", "Vbl bl15 0 PWL(0 1.8 0.2n 1.8 0.7n 1.5 1n 1.5 1.1n 0)", step("sae", 1.0)]
    # the sense node follows the bitline down to 1.0 V, reached 0.3 ns after the pull
    if sense_node:
        lines.append("Vsbl sbl3 0 PWL(0 1.8 1n 1.8 1.3n 1.0)")
    for k in range(4):
        lines.append(step(f"xsr.xs{k}.setn", 1.0 + 0.10 * (k + 1), rise=False))
        lines.append(step(f"xsf.xs{k}.rstn", 1.0 + 0.15 * (k + 1), rise=False))
        if with_q:
            lines.append(step(f"qr{k}", 1.0 + 0.10 * (k + 1) + 0.20))
            lines.append(step(f"qf{k}", 1.0 + 0.15 * (k + 1) + 0.25, rise=False))
    return lines


def sense_names():
    names = ["c_periph_ff", "v_pass_v", "v_pass_bl_v"]
    for k in range(4):
        names += [f"t_resolve_rise_ns_{k}", f"t_out_rise_ns_{k}", f"t_resolve_fall_ns_{k}", f"t_out_fall_ns_{k}"]
    return names


def test_sense_measures_known_resolution_and_output_delays(tmp_path):
    f = read(run(tmp_path, sense_standins(), "sense.sp"), *sense_names())
    assert f is not None
    assert abs(f["c_periph_ff"] - 5 / 0.3) < 0.05
    # the deck's own window of 0.5 ns after the pull at 1 ns
    assert abs(f["v_pass_v"] - 1.0) < 1e-3
    assert abs(f["v_pass_bl_v"]) < 1e-3
    for k in range(4):
        assert abs(f[f"t_resolve_rise_ns_{k}"] - 0.10 * (k + 1)) < 0.003
        assert abs(f[f"t_resolve_fall_ns_{k}"] - 0.15 * (k + 1)) < 0.003
        assert abs(f[f"t_out_rise_ns_{k}"] - 0.20) < 0.003
        assert abs(f[f"t_out_fall_ns_{k}"] - 0.25) < 0.003


def test_sense_without_an_output_edge_fails(tmp_path):
    assert read(run(tmp_path, sense_standins(with_q=False), "sense.sp"), *sense_names()) is None


def test_sense_without_the_sense_node_fails(tmp_path):
    assert read(run(tmp_path, sense_standins(sense_node=False), "sense.sp"), *sense_names()) is None


def test_sense_window_is_the_line_that_model_char_sets():
    # scripts/model_char.tcl replaces this line with the corner's fast read window
    assert "let t_pass_window = 0.5e-9\n" in (ROOT / "model" / "char" / "sense.sp").read_text()
    assert '"let t_pass_window = 0.5e-9"' in SCRIPT.read_text()


# ---- cell.sp
SUPPLY_FACTORS = [0.9, 0.95, 1.0, 1.05, 1.1]


def cell_standins(trip=True, detector=True):
    lines = ["vblf blf 0 1.8", "rblf blf 0 12k", "vbll bll 0 1.8", "rbll bll 0 15k",
             "vbs bs 0 1.8", "rbs bs 0 360G", "vdds vdds 0 1.8", "rdds vdds 0 360G",
             "vbr br 0 1.8", "rbr br 0 180G", "vddr vddr 0 1.8", "rddr vddr 0 180G",
             "vddw vddw 0 1.8", "vqf xcf.q 0 0.2", "vql xcl.q 0 0.3",
             "vbrf brf 0 1.8", "rbrf brf 0 18k", "vbrl brl 0 1.8", "rbrl brl 0 20k",
             "vqrf xrf.q 0 0.21", "vqrl xrl.q 0 0.31",
             "vwkf wkf 0 PWL(0 0 1u 1.8)", "vrbl rbls 0 PWL(0 1.8 1u 0)"]
    lines.append("vrdy rdy 0 PWL(0 0 0.666u 0 0.6674u 1.8)" if trip else "vrdy rdy 0 0")
    # RBL passes 1.0 V (0.8 V below VDD) at 0.4444 us
    lines.append("vrdone rdone 0 PWL(0 0 0.4442u 0 0.4446u 1.8)" if detector else "vrdone rdone 0 0")
    # the cell at each supply: read current 100 uA x k, leakage 1 and 2 nA x k
    for k, f in enumerate(SUPPLY_FACTORS):
        v = 1.8 * f
        lines += [f"vbs{k} bs{k} 0 {v}", f"rbs{k} bs{k} 0 {v / (100e-6 * (k + 1))}",
                  f"vls{k} ls{k} 0 {v}", f"rls{k} ls{k} 0 {v / (1e-9 * (k + 1))}",
                  f"vrs{k} rs{k} 0 {v}", f"rrs{k} rs{k} 0 {v / (2e-9 * (k + 1))}"]
    return lines


CELL = ["i_cell_fast_ua", "i_cell_ll_ua", "q_read_fast_v", "q_read_ll_v", "i_leak_sleep_na",
        "i_leak_released_na", "v_wk_trip_v", "i_rep_fast_ua", "i_rep_ll_ua", "q_rep_fast_v", "q_rep_ll_v",
        "v_det_v"] + [f"{n}_s{k}_{u}" for k in range(5) for n, u in
                      (("i_cell", "ua"), ("i_sleep", "na"), ("i_released", "na"))]


def test_cell_measures_known_currents(tmp_path):
    f = read(run(tmp_path, cell_standins(), "cell.sp"), *CELL)
    assert f is not None
    assert abs(f["i_cell_fast_ua"] - 150.0) < 0.01
    assert abs(f["i_cell_ll_ua"] - 120.0) < 0.01
    assert abs(f["q_read_fast_v"] - 0.2) < 1e-6
    assert abs(f["i_leak_sleep_na"] - 0.010) < 1e-5   # 5 pA on the bitline and 5 pA on the supply
    assert abs(f["i_leak_released_na"] - 0.020) < 1e-5
    assert abs(f["v_wk_trip_v"] - 1.2) < 0.002
    assert abs(f["i_rep_fast_ua"] - 100.0) < 0.01
    assert abs(f["i_rep_ll_ua"] - 90.0) < 0.01
    assert abs(f["q_rep_ll_v"] - 0.31) < 1e-6
    assert abs(f["v_det_v"] - 0.8) < 0.002
    for k in range(5):
        assert abs(f[f"i_cell_s{k}_ua"] - 100.0 * (k + 1)) < 0.01
        assert abs(f[f"i_sleep_s{k}_na"] - 1.0 * (k + 1)) < 1e-4
        assert abs(f[f"i_released_s{k}_na"] - 2.0 * (k + 1)) < 1e-4


def test_cell_without_a_detector_edge_fails(tmp_path):
    assert read(run(tmp_path, cell_standins(trip=False), "cell.sp"), *CELL) is None


def test_cell_without_a_replica_detector_edge_fails(tmp_path):
    assert read(run(tmp_path, cell_standins(detector=False), "cell.sp"), *CELL) is None


# ---- supply.sp
def supply_standins(last=True):
    # chain k: the first stage crosses its own half supply at 0.53 and 1.55 ns, the last one
    # 0.3 + 0.02 k ns later on the way down and 0.34 + 0.02 k ns later on the way up
    lines = []
    for k, f in enumerate(SUPPLY_FACTORS):
        v = 1.8 * f
        lines += [f"vs{k} s{k} 0 {v}",
                  f"va{k}0 a{k}0 0 PWL(0 {v} 0.52n {v} 0.54n 0 1.54n 0 1.56n {v})"]
        if last or k < 4:
            d1, d2 = 0.3 + 0.02 * k, 0.34 + 0.02 * k
            lines.append(f"va{k}4 a{k}4 0 PWL(0 {v} {0.52 + d1:.3f}n {v} {0.54 + d1:.3f}n 0"
                         f" {1.54 + d2:.3f}n 0 {1.56 + d2:.3f}n {v})")
        else:
            lines.append(f"va{k}4 a{k}4 0 {v}")
    return lines


SUPPLY = [f"{n}_s{k}_{u}" for k in range(5) for n, u in (("v", "v"), ("d", "ns"))]


def test_supply_measures_known_chain_delays(tmp_path):
    f = read(run(tmp_path, supply_standins(), "supply.sp"), *SUPPLY)
    assert f is not None
    for k, factor in enumerate(SUPPLY_FACTORS):
        assert abs(f[f"v_s{k}_v"] - 1.8 * factor) < 1e-6
        assert abs(f[f"d_s{k}_ns"] - (0.32 + 0.02 * k)) < 0.002


def test_supply_without_a_chain_edge_fails(tmp_path):
    assert read(run(tmp_path, supply_standins(last=False), "supply.sp"), *SUPPLY) is None


# ---- rail.sp
def rail_standins(rail_up=True, ready_early=False):
    lines = ["vdd vdd 0 1.8", "rload vdd 0 1.8k", step("pwr_n", 1.2, rise=False),
             "Vvddp vddp 0 PWL(0 0 1.2n 0 2.2n 1.8)"]
    if ready_early:
        lines.append("Vrdy rail_rdy 0 PWL(0 0 0.3n 0 0.4n 1.8 0.6n 1.8 0.7n 0 2.08n 0 2.12n 1.8)")
    elif rail_up:
        lines.append(step("rail_rdy", 2.1))
    else:
        lines.append("Vrdy rail_rdy 0 0")
    return lines


RAIL = ["t_rail_ns", "vddp_standby_v", "rail_rdy_standby_v", "vddp_at_rdy_v", "vddp_end_v",
        "rail_rdy_end_v", "i_rush_ma"]


def rail_restore(log):
    done = subprocess.run(["tclsh", str(SCRIPT), "rail", str(log), str(VDD)], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return None if done.returncode else float(done.stdout.split(" = ")[1])


def test_rail_measures_a_known_restore(tmp_path):
    log = run(tmp_path, rail_standins(), "rail.sp")
    f = read(log, *RAIL)
    assert f is not None
    assert abs(f["t_rail_ns"] - 0.9) < 0.005
    assert abs(f["vddp_at_rdy_v"] - 1.62) < 0.005
    assert abs(f["vddp_end_v"] - 1.8) < 1e-3 and abs(f["rail_rdy_end_v"] - 1.8) < 1e-3
    assert abs(f["i_rush_ma"] - 1.0) < 1e-3           # 1.8 V across 1.8 kohm
    assert abs(rail_restore(log) - 0.9) < 0.005


def test_rail_without_a_rail_rdy_edge_fails(tmp_path):
    log = run(tmp_path, rail_standins(rail_up=False), "rail.sp")
    assert read(log, *RAIL) is None
    assert rail_restore(log) is None


def test_rail_rdy_high_before_the_release_fails(tmp_path):
    # the first rise of RAIL_RDY comes in standby, before PWR_N falls
    log = run(tmp_path, rail_standins(ready_early=True), "rail.sp")
    assert rail_restore(log) is None
