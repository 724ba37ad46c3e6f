"""Tests of the benches' own measurements, run in ngspice against PWL stand-ins.

Each test takes the control block that scripts/gen_benches.py writes for a bench, puts
PWL sources in place of the macro (CLK, Q, SAE, SLEEP, far-end WK, storage nodes and the
supply currents) and checks the printed figure against a known answer. A worst-of figure
is checked with its worst value in each place; a missing or late input must leave the
figure unprinted (or, for a count, short of full, with the failed measure reported).
"""
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches as g  # noqa: E402

VDD = 1.8
RAMP = 0.01  # ns, half the edge of a stand-in Q, SAE or WK step
CLK_HALF = g.EDGE / 2  # the stand-in clock crosses VDD/2 half an edge after a generated edge


# ---- ngspice
def run(deck_text, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: the measurement tests cannot run"
    deck = tmp_path / "standin.sp"
    deck.write_text(deck_text)
    print(f"running ngspice on {deck}")
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return done.stdout + done.stderr


def figure(out, name):
    """The number printed as 'name = value', or None when the line is missing or empty."""
    m = re.search(rf"^{re.escape(name)} = (\S+)\s*$", out, re.M)
    if not m:
        return None
    try:
        return float(m.group(1))
    except ValueError:
        return None


def failed(out):
    return "failed!" in out or "Error" in out


# ---- stand-ins
def pwl(name, node, points):
    """A PWL voltage source; points are (ns, volts) and must increase in time."""
    body = " ".join(f"{t:.4f}n {v:.6g}" for t, v in points)
    return f"V{name} {node} 0 PWL({body})"


def steps(start, events):
    """PWL points of a level that starts at start and steps at each (ns, volts) event."""
    points, level = [(0.0, start)], start
    for t, v in sorted(events):
        if v != level:
            points += [(t - RAMP, level), (t + RAMP, v)]
            level = v
    return points


def q_events(s, delays):
    """Q of every bit, stepping to each read's data at edge + CLK_HALF + delay (ns).
    delays maps (cycle, bit) to a delay, or to None for a bit that never moves."""
    edges, _ = s.edges()
    events = {b: [] for b in range(4)}
    for k, c in enumerate(s.cycles):
        if c.op != "read":
            continue
        for b in range(4):
            d = delays.get((k, b), 1.0)
            if d is not None:
                events[b].append((edges[k] + CLK_HALF + d, VDD * ((c.data >> b) & 1)))
    return events


def standin(s, delays=None, drop=(), extra=(), q_start=None):
    """A deck of the bench's own control block around PWL stand-ins of the macro."""
    delays = delays or {}
    edges, tend = s.edges()
    clk, wave, _ = s.stimulus()
    lines = [f"* stand-in of {s.title.split(':')[0]}", ".param vdd=1.8", "VDD vdd 0 1.8"]
    lines.append(pwl("clk", "clk", [(t, VDD * v) for t, v in clk]))
    lines.append(pwl("sleep", "sleep", [(t, VDD * v) for t, v in wave["sleep"]]))
    events = q_events(s, delays)
    first = next(c for c in s.cycles if c.op == "read")
    for b in range(4):
        if f"q{b}" in drop:
            continue
        start = q_start if q_start is not None else VDD * (1 - ((first.data >> b) & 1))
        lines.append(pwl(f"q{b}", f"q{b}", steps(start, events[b])))
    sae = []
    for k, c in enumerate(s.cycles):
        if c.op == "read":
            sae += [(edges[k] + 1.0, VDD), (edges[k] + c.high, 0.0)]
    lines.append(pwl("sae", f"{g.CORE}.sae", steps(0.0, sae)))
    lines += list(extra)
    return "\n".join(lines + s.control() + [".end"]) + "\n"


# ---- access times: t_fast_ns and t_lowleak_ns, the worst of eight crossings
def read_delays(worst_cycle, worst_bit, worst=2.25):
    """Unequal delays of the four measured reads, the largest at one place."""
    s = g.read_bench()
    delays = {}
    measured = [k for k, c in enumerate(s.cycles) if c.measure]
    for i, k in enumerate(measured):
        for b in range(4):
            delays[(k, b)] = 1.0 + 0.1 * i + 0.05 * b
    delays[(worst_cycle, worst_bit)] = worst
    return s, measured, delays


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("bit", [0, 3])
def test_fast_access_is_the_worst_crossing(tmp_path, which, bit):
    s, measured, delays = read_delays(None, None)
    fast = [k for k in measured if s.cycles[k].measure == "fast"]
    delays[(fast[which], bit)] = 2.25
    out = run(standin(s, delays), tmp_path)
    assert figure(out, "t_fast_ns") == pytest.approx(2.25, abs=0.01), out[-2000:]
    # the low-leakage reads' own largest delay: 1.0 + 0.1 * 3 + 0.05 * 3
    assert figure(out, "t_lowleak_ns") == pytest.approx(1.45, abs=0.01)


@pytest.mark.parametrize("which", [0, 1])
def test_lowleak_access_is_the_worst_crossing(tmp_path, which):
    s, measured, delays = read_delays(None, None)
    slow = [k for k in measured if s.cycles[k].measure == "lowleak"]
    delays[(slow[which], 1)] = 3.6
    out = run(standin(s, delays), tmp_path)
    assert figure(out, "t_lowleak_ns") == pytest.approx(3.6, abs=0.01)
    assert figure(out, "t_fast_ns") == pytest.approx(1.25, abs=0.01)


def test_access_fails_when_a_bit_never_moves(tmp_path):
    s, measured, delays = read_delays(None, None)
    delays[(measured[1], 2)] = None
    out = run(standin(s, delays), tmp_path)
    assert figure(out, "t_fast_ns") is None
    assert failed(out)


def test_access_fails_when_a_bit_moves_after_the_next_edge(tmp_path):
    s, measured, delays = read_delays(None, None)
    k = measured[2]
    delays[(k, 0)] = s.cycles[k].high + s.cycles[k].low + 0.5
    out = run(standin(s, delays), tmp_path)
    assert figure(out, "t_lowleak_ns") is None
    assert failed(out)


def test_access_fails_without_q(tmp_path):
    s, _, delays = read_delays(None, None)
    out = run(standin(s, delays, drop=("q3",)), tmp_path)
    assert figure(out, "t_fast_ns") is None and figure(out, "t_lowleak_ns") is None
    assert failed(out)


# ---- bits_correct: the checkerboard's count
def test_checker_counts_every_bit(tmp_path):
    s = g.checker_bench()
    out = run(standin(s), tmp_path)
    assert figure(out, "bits_correct") == 256
    assert figure(out, "reads_checked") == 256


def test_checker_counts_wrong_and_late_bits(tmp_path):
    s = g.checker_bench()
    reads = [k for k, c in enumerate(s.cycles) if c.op == "read"]
    # a bit that keeps the previous read's value (words 0 and 1 differ), and a bit that
    # settles only after the next rising edge
    delays = {(reads[1], 0): None, (reads[62], 3): s.cycles[reads[62]].high + s.cycles[reads[62]].low + 0.2}
    out = run(standin(s, delays), tmp_path)
    assert figure(out, "bits_correct") == 254


def test_checker_count_falls_short_without_q(tmp_path):
    s = g.checker_bench()
    out = run(standin(s, drop=("q2",)), tmp_path)
    assert figure(out, "bits_correct") == 192
    assert failed(out)


# ---- p_avg_mw: whole read-write pairs
def supply_current(s, per_op):
    """A current source drawing per_op[op] (uA) from the macro's supply in each cycle."""
    edges, tend = s.edges()
    points = [(0.0, per_op["idle"])]
    for k, c in enumerate(s.cycles):
        points += [(edges[k] + 0.001, points[-1][1]), (edges[k] + 0.002, per_op[c.op])]
    points.append((tend + 1.0, points[-1][1]))
    body = " ".join(f"{t:.4f}n {i}u" for t, i in points)
    return f"Iload vdd 0 PWL({body})"


def test_power_averages_whole_read_write_pairs(tmp_path):
    s = g.power_bench()
    out = run(standin(s, extra=[supply_current(s, {"idle": 1000, "read": 100, "write": 300})]), tmp_path)
    # (100 + 300) / 2 uA at 1.8 V; a window of R W R W R would give 0.324 mW
    assert figure(out, "p_avg_mw") == pytest.approx(0.36, rel=0.01)


def test_power_is_positive_for_a_drawn_current(tmp_path):
    s = g.power_bench()
    out = run(standin(s, extra=[supply_current(s, {"idle": -1000, "read": -100, "write": -300})]), tmp_path)
    assert figure(out, "p_avg_mw") == pytest.approx(-0.36, rel=0.01)


def test_power_fails_without_its_supply(tmp_path):
    s = g.power_bench()
    text = standin(s).replace("VDD vdd 0 1.8", "VMAIN vdd 0 1.8")
    out = run(text, tmp_path)
    assert figure(out, "p_avg_mw") is None
    assert failed(out)


# ---- t_wake_read_ns, the WK fractions and bits_retained
def wake_standin(s, delays=None, wk=None, cells=None, drop_cell=None, fast=None, more=()):
    edges, tend = s.edges()
    extra = list(more)
    if wk is not None:
        extra.append(pwl("wkfar", g.WK_FAR, wk))
    if fast is not None:
        extra.append(pwl("fast", f"{g.CORE}.fast", fast))
    for (r, c), bit in (cells or {}).items():
        for node, level in (("q", bit), ("qb", 1 - bit)):
            path = g.cell_node(r, c, node)
            if path == drop_cell:
                continue
            value = level * VDD if isinstance(level, int) else level
            extra.append(f"Vn_{r}_{c}_{node} {path} 0 {value}")
    return standin(s, delays, extra=extra)


def all_cells():
    return {(r, c): (r + c) % 2 for r in range(16) for c in range(16)}


def wk_ramp(s):
    """Far-end WK rising slowly after each release: at the first read's edge it stands
    at (3 + 0.05) / 5 of VDD, at the second read's edge at 0.95 of VDD, at the third's (the
    read after the ignored write) at (1 + 0.05) / 5 of VDD."""
    edges, _ = s.edges()
    return [(0.0, VDD), (edges[2], VDD), (edges[2] + 0.1, 0.0), (edges[4] - 3.0, 0.0),
            (edges[4] + 2.0, VDD), (edges[6], VDD), (edges[6] + 0.1, 0.0),
            (edges[7] + CLK_HALF - 1.0, 0.95 * VDD - 1.0 * 0.01), (edges[7] + CLK_HALF, 0.95 * VDD),
            (edges[7] + 5.0, VDD), (edges[8], VDD), (edges[8] + 0.1, 0.0), (edges[10] - 1.0, 0.0),
            (edges[10] + 4.0, VDD)]


def fast_steps(s):
    """FAST after each release: VDD at the first and second reads' edges, 0 at the third's."""
    edges, _ = s.edges()
    return [(0.0, 0.0), (edges[4] - 1.0, 0.0), (edges[4] - 0.9, VDD), (edges[6], VDD),
            (edges[6] + 0.1, 0.0), (edges[7] - 0.5, 0.0), (edges[7] - 0.4, VDD), (edges[8], VDD),
            (edges[8] + 0.1, 0.0)]


@pytest.mark.parametrize("slow_bit", [0, 3])
def test_wake_read_is_the_last_bit_after_sleep_falls(tmp_path, slow_bit):
    s = g.wake_bench()
    delays = {(4, b): 1.0 + 0.2 * b for b in range(4)}
    delays[(4, slow_bit)] = 2.4
    out = run(wake_standin(s, delays, wk=wk_ramp(s), cells=all_cells()), tmp_path)
    # SLEEP crosses WAKE_SETUP - CLK_HALF before the clock does
    assert figure(out, "t_wake_read_ns") == pytest.approx(g.WAKE_SETUP + 2.4, abs=0.01)
    assert figure(out, "bits_correct") == 24


def test_wake_read_fails_when_a_bit_never_moves(tmp_path):
    s = g.wake_bench()
    out = run(wake_standin(s, {(4, 1): None}, wk=wk_ramp(s), cells=all_cells()), tmp_path)
    assert figure(out, "t_wake_read_ns") is None
    assert failed(out)


def test_wk_fraction_at_each_first_read(tmp_path):
    s = g.wake_bench()
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells(), fast=fast_steps(s)), tmp_path)
    assert figure(out, "wk_far_frac") == pytest.approx(3.05 / 5.0, abs=0.005)
    assert figure(out, "wk_far_frac_high") == pytest.approx(0.95, abs=0.005)
    assert figure(out, "wk_far_frac_late") == pytest.approx(1.05 / 5.0, abs=0.005)


def test_fast_tap_at_each_first_read(tmp_path):
    s = g.wake_bench()
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells(), fast=fast_steps(s)), tmp_path)
    assert figure(out, "fast_tap") == pytest.approx(1.0, abs=0.01)
    assert figure(out, "fast_tap_high") == pytest.approx(1.0, abs=0.01)
    assert figure(out, "fast_tap_late") == pytest.approx(0.0, abs=0.01)


def test_fast_tap_fails_without_fast(tmp_path):
    s = g.wake_bench()
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells()), tmp_path)
    assert figure(out, "fast_tap") is None and figure(out, "fast_tap_late") is None
    assert failed(out)


def rail_steps(s, lead, lead_setup=None):
    """RAIL_RDY rising lead ns before the edges of the reads after the wake-setup release and
    the high-phase release, and lead_setup ns before the read after the SLEEP-setup release
    (lead again when not given); falling in each standby."""
    edges, _ = s.edges()
    lead_setup = lead if lead_setup is None else lead_setup
    return [(0.0, VDD), (edges[2] + 0.2, VDD), (edges[2] + 0.3, 0.0), (edges[4] - lead - 0.05, 0.0),
            (edges[4] - lead + 0.05, VDD), (edges[6] + 0.2, VDD), (edges[6] + 0.3, 0.0),
            (edges[7] - lead - 0.05, 0.0), (edges[7] - lead + 0.05, VDD), (edges[11] + 0.2, VDD),
            (edges[11] + 0.3, 0.0), (edges[12] - lead_setup - 0.05, 0.0), (edges[12] - lead_setup + 0.05, VDD)]


@pytest.mark.parametrize("lead", [0.7, 2.6])
def test_rail_lead_is_the_edge_after_rail_rdy(tmp_path, lead):
    s = g.wake_bench()
    rail = [pwl("rail", f"{g.CORE}.rail_rdy", rail_steps(s, lead))]
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells(), fast=fast_steps(s), more=rail), tmp_path)
    # the clock crosses CLK_HALF after the generated edge
    assert figure(out, "rail_lead_ns") == pytest.approx(lead + CLK_HALF, abs=0.01)
    assert figure(out, "rail_lead_wake_ns") == pytest.approx(lead + CLK_HALF, abs=0.01)
    assert figure(out, "rail_lead_high_ns") == pytest.approx(lead + CLK_HALF, abs=0.01)


def test_rail_lead_is_taken_at_the_sleep_setup_release(tmp_path):
    s = g.wake_bench()
    rail = [pwl("rail", f"{g.CORE}.rail_rdy", rail_steps(s, 2.6, lead_setup=0.4))]
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells(), fast=fast_steps(s), more=rail), tmp_path)
    assert figure(out, "rail_lead_ns") == pytest.approx(0.4 + CLK_HALF, abs=0.01)
    assert figure(out, "rail_lead_wake_ns") == pytest.approx(2.6 + CLK_HALF, abs=0.01)


def test_rail_lead_is_negative_for_a_late_rail(tmp_path):
    s = g.wake_bench()
    rail = [pwl("rail", f"{g.CORE}.rail_rdy", rail_steps(s, 2.0, lead_setup=-0.5))]
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells(), fast=fast_steps(s), more=rail), tmp_path)
    assert figure(out, "rail_lead_ns") == pytest.approx(-0.5 + CLK_HALF, abs=0.01)


def test_rail_lead_fails_without_rail_rdy(tmp_path):
    s = g.wake_bench()
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells(), fast=fast_steps(s)), tmp_path)
    assert figure(out, "rail_lead_ns") is None
    assert failed(out)


def test_wk_fraction_fails_without_the_far_end(tmp_path):
    s = g.wake_bench()
    out = run(wake_standin(s, cells=all_cells()), tmp_path)
    assert figure(out, "wk_far_frac") is None and figure(out, "wk_far_frac_high") is None
    assert failed(out)


def test_retention_counts_each_cell(tmp_path):
    s = g.wake_bench()
    cells = all_cells()
    out = run(wake_standin(s, wk=wk_ramp(s), cells=cells), tmp_path)
    assert figure(out, "bits_retained") == 256


def test_retention_counts_lost_and_unclear_cells(tmp_path):
    s = g.wake_bench()
    cells = {key: (bit, 1 - bit) for key, bit in all_cells().items()}
    extra = []
    cells[(0, 0)] = (1, 1)              # QB flipped only
    cells[(15, 15)] = (1, 0)            # both flipped (cell 15,15 holds 0)
    cells[(7, 8)] = (0.9, 0.0)          # Q at VDD/2: not a clear 1
    for (r, c), (q, qb) in cells.items():
        for node, level in (("q", q), ("qb", qb)):
            value = level * VDD if isinstance(level, int) else level
            extra.append(f"Vn_{r}_{c}_{node} {g.cell_node(r, c, node)} 0 {value}")
    extra.append(pwl("wkfar", g.WK_FAR, wk_ramp(s)))
    out = run(standin(s, extra=extra), tmp_path)
    assert figure(out, "bits_retained") == 253


def test_retention_falls_short_without_a_node(tmp_path):
    s = g.wake_bench()
    out = run(wake_standin(s, wk=wk_ramp(s), cells=all_cells(), drop_cell=g.cell_node(9, 4, "qb")), tmp_path)
    assert figure(out, "bits_retained") == 255
    assert failed(out)


# ---- reduction_pct of the standby bench
def standby_deck(currents_na, drop=None):
    control = g.Standby().deck("stand-in").split(".control", 1)[1]
    lines = ["* stand-in of standby", ".param vdd=1.8"]
    for name, i in currents_na.items():
        if name == drop:
            continue
        node = name.lower()
        lines += [f"{name} {node} 0 1.8", f"I{name} {node} 0 {i}n"]
    lines += ["Vlo lo 0 0", "Vhi hi 0 1.8"]
    return "\n".join(lines) + "\n.control" + control


CURRENTS = {"VAs": 30.0, "VPs": 16.0, "VAr": 150.0, "VPr": 16.0}


def test_reduction_known_answer(tmp_path):
    out = run(standby_deck(CURRENTS), tmp_path)
    assert figure(out, "reduction_pct") == pytest.approx(100 * (1 - 46 / 166), abs=0.05)
    assert figure(out, "i_array_sleep_na") == pytest.approx(30.0, rel=1e-3)


def test_reduction_is_negative_when_sleep_leaks_more(tmp_path):
    swapped = dict(CURRENTS, VAs=150.0, VAr=30.0)
    out = run(standby_deck(swapped), tmp_path)
    assert figure(out, "reduction_pct") == pytest.approx(100 * (1 - 166 / 46), abs=0.05)


def test_reduction_fails_without_a_supply(tmp_path):
    out = run(standby_deck(CURRENTS, drop="VAs"), tmp_path)
    assert figure(out, "reduction_pct") is None
    assert failed(out)


# ---- the gated bench: supply currents in each state, VDDP, the rail's restore, Q held
def gated_standin(s, currents_ua, drop=(), rail_after=1.5):
    """The gated bench's control block around a supply drawing currents_ua[state] (uA) in
    the awake, standby and clocked windows, VDDP at 1.8 V awake and 0.05 V in standby,
    RAIL_RDY rail_after ns after the release, and Q held at the read's data."""
    edges, tend = s.edges()
    text = s.control()
    windows = {}
    for line in text:
        m = re.match(r"meas tran i_(awake|standby|clocked) avg i\(VDD\) from=([0-9.]+)n to=([0-9.]+)n", line)
        if m:
            windows[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    release = edges[8] - g.WAKE_SETUP
    points = [(0.0, 1000.0)]
    for state in ("awake", "standby", "clocked"):
        t0, t1 = windows[state]
        points += [(t0 - 0.002, points[-1][1]), (t0 - 0.001, currents_ua[state]), (t1 + 0.001, currents_ua[state]),
                   (t1 + 0.002, 1000.0)]
    points += [(release + 0.5, 1000.0), (release + 0.6, 9000.0), (release + 0.8, 9000.0), (release + 0.9, 1000.0),
               (tend + 1.0, 1000.0)]
    body = " ".join(f"{t:.4f}n {i}u" for t, i in points)
    sleep_rise = windows["awake"][1] + 10.0
    extra = [f"Iload vdd 0 PWL({body})"]
    if "vddp" not in drop:
        extra.append(pwl("vddp", f"{g.CORE}.vddp", [(0.0, VDD), (sleep_rise, VDD), (sleep_rise + 10.0, 0.05),
                                                     (release, 0.05), (release + 1.0, VDD)]))
    if "rail" not in drop:
        extra.append(pwl("rail", f"{g.CORE}.rail_rdy", [(0.0, VDD), (sleep_rise, VDD), (sleep_rise + 0.1, 0.0),
                                                         (release + rail_after - 0.05, 0.0),
                                                         (release + rail_after + 0.05, VDD)]))
    return standin(s, extra=extra)


GATED_UA = {"awake": 15.0, "standby": 0.25, "clocked": 2.0}


def test_gated_currents_known_answer(tmp_path):
    s = g.gated_bench()
    out = run(gated_standin(s, GATED_UA), tmp_path)
    # the supply draws -I from VDD, and the bench prints the current drawn
    assert figure(out, "i_standby_ua") == pytest.approx(0.25, rel=0.01)
    assert figure(out, "i_awake_ua") == pytest.approx(15.0, rel=0.01)
    assert figure(out, "i_clocked_ua") == pytest.approx(2.0, rel=0.01)
    assert figure(out, "awake_over_standby") == pytest.approx(60.0, rel=0.01)
    assert figure(out, "wake_peak_ma") == pytest.approx(9.0, rel=0.01)
    assert figure(out, "vddp_standby_v") == pytest.approx(0.05, abs=1e-3)
    assert figure(out, "vddp_awake_v") == pytest.approx(1.8, abs=1e-3)
    assert figure(out, "q_hold_bits") == 4


def test_gated_standby_and_awake_are_not_swapped(tmp_path):
    s = g.gated_bench()
    out = run(gated_standin(s, dict(GATED_UA, awake=0.25, standby=15.0)), tmp_path)
    assert figure(out, "i_standby_ua") == pytest.approx(15.0, rel=0.01)
    assert figure(out, "awake_over_standby") == pytest.approx(1 / 60.0, rel=0.01)


@pytest.mark.parametrize("after", [1.2, 2.5])
def test_gated_restore_is_sleep_to_rail_rdy(tmp_path, after):
    s = g.gated_bench()
    out = run(gated_standin(s, GATED_UA, rail_after=after), tmp_path)
    # SLEEP crosses CLK_HALF after its generated time, as the clock does
    assert figure(out, "rail_restore_ns") == pytest.approx(after - CLK_HALF, abs=0.01)


def test_gated_fails_without_vddp_or_rail(tmp_path):
    s = g.gated_bench()
    out = run(gated_standin(s, GATED_UA, drop=("vddp", "rail")), tmp_path)
    assert figure(out, "vddp_standby_v") is None and figure(out, "rail_restore_ns") is None
    assert failed(out)


def test_gated_q_hold_counts_a_flipped_bit(tmp_path):
    s = g.gated_bench()
    edges, tend = s.edges()
    deck = gated_standin(s, GATED_UA)
    # q1 (data 0101: bit 1 is 0) rises after the release
    deck = re.sub(r"^Vq1 .*$", pwl("q1", "q1", [(0.0, VDD), (30.0, VDD), (30.02, 0.0), (tend - 5.0, 0.0),
                                                 (tend - 4.98, VDD)]), deck, flags=re.M)
    out = run(deck, tmp_path)
    assert figure(out, "q_hold_bits") == 3


# ---- sense split: split_fast_mv, split_ll_mv and split_min_mv, the least of every read and bit
def split_standins(s, splits):
    """SBL and SBLB of each bit: both at VDD, and from half-way to SAE of each read the
    node that the data pulls down is splits[(cycle, bit)] mV lower (negative: the other
    node is lower)."""
    edges, _ = s.edges()
    lines = []
    for b in range(4):
        sbl, sblb = [], []
        for k, c in enumerate(s.cycles):
            if c.op != "read":
                continue
            mv = splits[(k, b)]
            low = VDD - abs(mv) / 1000.0
            one = (c.data >> b) & 1
            # for a 1 SBLB falls; a negative split puts the wrong node low
            sblb_falls = bool(one) == (mv > 0)
            sbl += [(edges[k] + 0.5, VDD if sblb_falls else low), (edges[k] + c.high + 0.5, VDD)]
            sblb += [(edges[k] + 0.5, low if sblb_falls else VDD), (edges[k] + c.high + 0.5, VDD)]
        lines.append(pwl(f"sbl{b}", f"{g.CORE}.sbl{b}", steps(VDD, sbl)))
        lines.append(pwl(f"sblb{b}", f"{g.CORE}.sblb{b}", steps(VDD, sblb)))
    return lines


def read_splits(s, worst_place=None, worst=42.0):
    splits = {}
    for k, c in enumerate(s.cycles):
        if c.op == "read":
            for b in range(4):
                splits[(k, b)] = 300.0 + 10.0 * k + b
    if worst_place:
        splits[worst_place] = worst
    return splits


def test_split_is_the_least_of_every_read_and_bit(tmp_path):
    s = g.read_bench()
    ll_read = max(k for k, c in enumerate(s.cycles) if c.op == "read" and c.ll)
    out = run(standin(s, extra=split_standins(s, read_splits(s, (ll_read, 2)))), tmp_path)
    assert figure(out, "split_ll_mv") == pytest.approx(42.0, abs=0.5)
    assert figure(out, "split_min_mv") == pytest.approx(42.0, abs=0.5)
    first_fast = min(k for k, c in enumerate(s.cycles) if c.op == "read")
    assert figure(out, "split_fast_mv") == pytest.approx(300.0 + 10.0 * first_fast, abs=0.5)


def test_split_in_the_wrong_direction_is_negative(tmp_path):
    s = g.read_bench()
    fast_read = min(k for k, c in enumerate(s.cycles) if c.op == "read")
    out = run(standin(s, extra=split_standins(s, read_splits(s, (fast_read, 1), -80.0))), tmp_path)
    assert figure(out, "split_min_mv") == pytest.approx(-80.0, abs=0.5)


def test_split_is_not_printed_without_a_sense_node(tmp_path):
    s = g.read_bench()
    lines = [l for l in split_standins(s, read_splits(s)) if not l.startswith("Vsblb3 ")]
    out = run(standin(s, extra=lines), tmp_path)
    assert figure(out, "split_min_mv") is None


def test_mode_ratio_is_lowleak_over_fast_access(tmp_path):
    s = g.read_bench()
    delays = {}
    for k, c in enumerate(s.cycles):
        if c.measure:
            for b in range(4):
                delays[(k, b)] = 1.5 if c.ll else 1.2
    out = run(standin(s, delays), tmp_path)
    assert figure(out, "ll_ratio") == pytest.approx(1.5 / 1.2, rel=0.01)
