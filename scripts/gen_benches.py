#!/usr/bin/env python3
"""Type out the macro-level benches of yellow-doze as plain ngspice decks.

The macro benches (read, checker, wake, power, pattern) are long sequences of clock
cycles; this script writes each as a plain deck under benches/, with its stimulus as
PWL sources behind kit buffers and its checks as ngspice measures. The decks are
committed beside this script, which says so in each deck's first lines.

Conventions of every deck (architecture section 6):
- inputs: PWL sources with 100 ps edges into sky130_fd_sc_hd__buf_2 cells on a bench
  supply of their own (vddb), launched just after the rising edge before the cycle that
  uses them (the hold-side worst case); SLEEP and LL change in the low phase;
- each Q drives four sky130_fd_sc_hd__inv_2 inputs (on vddb);
- the macro has its own supply (vdd), so its current is the macro's alone;
- stored data not under test is preloaded with .ic on the cells' storage nodes;
- a read is correct when Q is on the right side of VDD/2 just before the next rising edge.

Usage: gen_benches.py [--out benches]
"""
import argparse
import os

NS = 1e-9


def ns(t):
    """A time in ns as ngspice text, in fixed point to 0.1 ps."""
    text = f"{t:.4f}".rstrip("0").rstrip(".")
    return (text if text not in ("", "-0") else "0") + "n"

EDGE = 0.1  # ns, every source edge
LAUNCH = 0.1  # ns after the rising edge: inputs of the next cycle start to move
CHECK_BEFORE = 0.1  # ns before the next rising edge: Q is judged

# Node names inside the macro (x1 = the macro instance in every deck).
CORE = "x1.xcore"
ARRAY = "x1.xarr"


def cell_node(r, c, node):
    """Path of a storage node (q, qb) of the cell at row r, column c."""
    return f"{ARRAY}.xr{r}c{c}.{node}"


def cell_mid(r, c, half):
    """Path of the stack mid node of half x1 (Q side) or x2 (QB side) of a cell."""
    return f"{ARRAY}.xr{r}c{c}.{half}.mid"


def word_cells(addr):
    """(row, column, bit) of each bit of a word: column 4*b + A1..A0, row A5..A2."""
    r, k = addr >> 2, addr & 3
    return [(r, 4 * b + k, b) for b in range(4)]


class Cycle:
    def __init__(self, op="idle", addr=0, data=0, high=5.0, low=5.0, sleep=0, ll=0,
                 measure=None, mode_at=None, counted=True):
        self.op = op            # "read", "write", "idle" or "blocked" (CEN low in standby: must be ignored)
        self.addr = addr
        self.data = data        # write data, or expected read data
        self.high = high        # ns
        self.low = low          # ns
        self.sleep = sleep      # SLEEP level in effect at this rising edge
        self.ll = ll            # LL level in effect at this rising edge
        self.measure = measure  # label of an access-time measure, e.g. "fast"
        self.mode_at = mode_at  # ns before this rising edge at which SLEEP/LL move (default: low phase start + 0.3 ns)
        self.counted = counted  # a read that only sets Q for what follows is checked apart, not in bits_correct


class Seq:
    """A cycle sequence and the deck that runs it."""

    def __init__(self, title, macro="yd_macro_wl", first_low=3.0, preload=None):
        self.title = title
        self.macro = macro
        self.first_low = first_low
        self.cycles = []
        self.preload = preload or {}   # addr -> data of the words preloaded with .ic
        self.extra_meas = []           # lines added to the control block after the checks
        self.extra_print = []
        self.save = []

    def add(self, *cycles):
        self.cycles.extend(cycles)

    # ---- timing ----
    def edges(self):
        """Rising-edge times (ns) of every cycle, and the end of the run."""
        t = self.first_low
        out = []
        for c in self.cycles:
            out.append(t)
            t += c.high + c.low
        return out, t

    def stimulus(self):
        """PWL points of each input pin."""
        edges, tend = self.edges()
        pins = ["cen", "wen", "sleep", "ll"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)]
        wave = {p: [] for p in pins}
        clk = [(0.0, 0)]
        first = self.cycles[0]

        def level(c, p):
            if p == "cen":
                return 0 if c.op in ("read", "write", "blocked") else 1
            if p == "wen":
                return 0 if c.op == "write" else 1
            if p == "sleep":
                return c.sleep
            if p == "ll":
                return c.ll
            if p[0] == "a":
                return (c.addr >> int(p[1])) & 1
            return (c.data >> int(p[1])) & 1 if c.op == "write" else 0

        for p in pins:
            wave[p].append((0.0, level(first, p)))
        for k, c in enumerate(self.cycles):
            e = edges[k]
            clk += [(e, 0), (e + EDGE, 1), (e + c.high, 1), (e + c.high + EDGE, 0)]
            if k + 1 < len(self.cycles):
                n = self.cycles[k + 1]
                for p in pins:
                    if p in ("sleep", "ll"):
                        t = edges[k + 1] - n.mode_at if n.mode_at is not None else e + c.high + 0.3
                    else:
                        t = e + LAUNCH
                    old, new = wave[p][-1][1], level(n, p)
                    if new != old:
                        wave[p] += [(t, old), (t + EDGE, new)]
        return clk, wave, tend

    # ---- deck ----
    def deck(self, generator_note):
        edges, tend = self.edges()
        clk, wave, _ = self.stimulus()
        L = [f"* {self.title}",
             f"* {generator_note}",
             ".include $ROOT/build/spice/yd_seq.spice",
             ".include $ROOT/spice/yd_core.spice",
             f".include $ROOT/spice/{self.macro}.spice",
             "",
             "* supplies: the macro's own, and the bench's drivers and loads",
             "VDD vdd 0 {vdd}",
             "VDDB vddb 0 {vdd}",
             "",
             "* inputs: PWL sources (100 ps edges) into kit buffers on the bench supply",
             "Vrst rst_s 0 PWL(0 0 0.5n 0 0.6n {vdd})",
             "Xbrst rst_s 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2"]

        def pwl(name, pts):
            body = " ".join(f"{ns(t)} {'{vdd}' if v else '0'}" for t, v in pts)
            words = body.split(" ")
            lines, cur = [], f"V{name} {name}_s 0 PWL("
            for i in range(0, len(words), 2):
                piece = words[i] + " " + words[i + 1] + " "
                if len(cur) + len(piece) > 100:
                    lines.append(cur.rstrip())
                    cur = "+ "
                cur += piece
            lines.append(cur.rstrip() + ")")
            lines.append(f"Xb{name} {name}_s 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_2")
            return lines

        L += pwl("clk", clk)
        for p, pts in wave.items():
            L += pwl(p, pts)
        L += ["",
              "* the macro (port order of yd_macro)",
              f"X1 clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 sleep ll rst_n ready vdd 0 {self.macro}",
              "",
              "* each Q drives four kit inverters"]
        for b in range(4):
            for j in range(4):
                L.append(f"Xl{b}_{j} q{b} 0 0 vddb vddb ql{b}_{j} sky130_fd_sc_hd__inv_2")
        L.append("")
        if self.preload:
            L.append("* preloaded words (.ic on the storage nodes and the conducting stacks' mid nodes)")
            for addr, data in sorted(self.preload.items()):
                for r, c, b in word_cells(addr):
                    bit = (data >> b) & 1
                    L.append(f".ic v({cell_node(r, c, 'q')})={'{vdd}' if bit else '0'} "
                             f"v({cell_node(r, c, 'qb')})={'0' if bit else '{vdd}'} "
                             f"v({cell_mid(r, c, 'x2' if bit else 'x1')})=0")
            L.append("")
        L += self.control(edges, tend)
        L.append(".end")
        return "\n".join(L) + "\n"

    def control(self, edges, tend):
        saves = ["v(clk)", "v(vdd)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", f"v({CORE}.sae)"] + self.save
        C = [".control", "set num_threads=1", "save " + " ".join(saves),
             f"tran 100p {ns(tend)} 0 0.5n",
             "let half = v(vdd)[0]/2",
             "let bits_correct = 0",
             "let setup_bits_correct = 0",
             "let q_hold_errors = 0"]
        last_q = None
        acc = {}
        margins = {}
        for k, c in enumerate(self.cycles):
            e = edges[k]
            tchk = e + c.high + c.low - CHECK_BEFORE
            if c.op == "read":
                total = "bits_correct" if c.counted else "setup_bits_correct"
                for b in range(4):
                    C.append(f"meas tran c{k}q{b} find v(q{b}) at={ns(tchk)}")
                    want = (c.data >> b) & 1
                    C.append(f"let {total} = {total} + (c{k}q{b} {'gt' if want else 'lt'} half)")
                last_q = c.data
                # SAE to the falling clock: the sense margin of this read (R5)
                C.append(f"meas tran sr{k} when v({CORE}.sae)=half rise=1 td={ns(e)}")
                C.append(f"meas tran cf{k} when v(clk)=half fall=1 td={ns(e)}")
                C.append(f"let m{k} = (cf{k} - sr{k})*1e9")
                margins.setdefault("ll" if c.ll else "fast", []).append(f"m{k}")
                if c.measure:
                    C.append(f"meas tran cr{k} when v(clk)=half rise=1 td={ns(e - 0.3)}")
                    for b in range(4):
                        C.append(f"meas tran qx{k}b{b} when v(q{b})=half cross=1 td={ns(e)}")
                        acc.setdefault(c.measure, []).append(f"(qx{k}b{b} - cr{k})*1e9")
            elif c.op == "write" and last_q is not None:
                for b in range(4):
                    C.append(f"meas tran h{k}q{b} find v(q{b}) at={ns(tchk)}")
                    want = (last_q >> b) & 1
                    C.append(f"let q_hold_errors = q_hold_errors + (h{k}q{b} {'lt' if want else 'gt'} half)")
        C.append(f"let reads_checked = {4 * sum(1 for c in self.cycles if c.op == 'read' and c.counted)}")
        C.append('echo "bits_correct = $&bits_correct"')
        C.append('echo "setup_bits_correct = $&setup_bits_correct"')
        C.append('echo "reads_checked = $&reads_checked"')
        C.append('echo "q_hold_errors = $&q_hold_errors"')
        for label, terms in sorted(acc.items()):
            C.append(f"let t_{label}_ns = {terms[0]}")
            for t in terms[1:]:
                C.append(f"let t_{label}_ns = max(t_{label}_ns, {t})")
            C.append(f'echo "t_{label}_ns = $&t_{label}_ns"')
        for label, terms in sorted(margins.items()):
            C.append(f"let {label}_sense_margin_ns = {terms[0]}")
            for t in terms[1:]:
                C.append(f"let {label}_sense_margin_ns = min({label}_sense_margin_ns, {t})")
            C.append(f'echo "{label}_sense_margin_ns = $&{label}_sense_margin_ns"')
        C += self.extra_meas
        C.append(".endc")
        return C


# ---------------------------------------------------------------- the benches
FAST = dict(high=5.0, low=3.0)          # 125 MHz: 5 ns high, 3 ns low
LLREAD = dict(high=5.0, low=3.0)        # low-leakage read: 5 ns high (long tap about 3.5 ns after CLK at ss_cold)


def read_bench():
    """Worst cells (row 15, columns 3, 7, 11, 15: word 63), 0 and 1, each mode; every
    measured read follows a read of the complement (or a write, with Q at the complement)."""
    s = Seq("read: fast-mode and low-leakage-mode read access of the worst word (row 15, mux position 3)",
            macro="yd_macro", preload={62: 0xF, 63: 0x0})
    s.add(Cycle("idle", **FAST),
          Cycle("read", 62, 0xF, **FAST),                    # Q = 1111
          Cycle("read", 63, 0x0, measure="fast", **FAST),    # Q falls: fast, 0
          Cycle("write", 63, 0xF, **FAST),                   # Q holds 0000
          Cycle("read", 63, 0xF, measure="fast", **FAST),    # Q rises: fast, 1 (write then read)
          Cycle("write", 63, 0x0, ll=1, **FAST),             # mode change to low-leakage
          Cycle("read", 63, 0x0, measure="lowleak", ll=1, **LLREAD),
          Cycle("write", 63, 0xF, ll=1, **FAST),
          Cycle("read", 63, 0xF, measure="lowleak", ll=1, **LLREAD))
    return s


def checker_bench():
    """Checkerboard cell(r,c) = (r+c) mod 2 written in fast mode (64 writes), read back in
    low-leakage mode (64 reads, stretched high phase): word D = 1111 where r + A1..A0 is odd."""
    s = Seq("checker: checkerboard written in fast mode, read back in low-leakage mode", macro="yd_macro_wl")
    pat = {a: (0xF if ((a >> 2) + (a & 3)) % 2 else 0x0) for a in range(64)}
    s.add(Cycle("idle", **FAST))
    for a in range(64):
        s.add(Cycle("write", a, pat[a], **FAST))
    s.add(Cycle("idle", ll=1, **FAST))
    for a in range(64):
        s.add(Cycle("read", a, pat[a], ll=1, **LLREAD))
    return s


def pattern_bench():
    """8 words at the array's corners, adjacent rows and columns, written back to back
    (inputs launched just after the rising edge), read in fast mode, then in low-leakage
    mode across a mode change; Q checked unchanged through every write (R1, R2, R3)."""
    words = [0, 1, 4, 5, 58, 59, 62, 63]
    data = [0x5, 0xA, 0x3, 0xC, 0x6, 0x9, 0xE, 0x1]
    s = Seq("pattern: back-to-back writes of 8 words, read in fast then low-leakage mode",
            macro="yd_macro_wl", preload={30: 0xA})
    s.add(Cycle("idle", **FAST),
          Cycle("read", 30, 0xA, counted=False, **FAST))   # Q = 1010 before the writes
    for a, d in zip(words, data):
        s.add(Cycle("write", a, d, **FAST))
    for a, d in zip(words, data):                       # write -> read at once
        s.add(Cycle("read", a, d, **FAST))
    for i, (a, d) in enumerate(zip(words, data)):       # read -> mode change -> read
        s.add(Cycle("read", a, d, ll=1, **LLREAD))
    return s


def power_bench():
    """50 MHz, alternating read and write in fast mode; average supply power over whole
    cycles after two cycles of warm-up."""
    P = dict(high=10.0, low=10.0)
    s = Seq("power: 50 MHz alternating read and write, fast mode", macro="yd_macro_wl",
            preload={17: 0x6, 42: 0x9})
    s.add(Cycle("idle", **P), Cycle("read", 17, 0x6, **P), Cycle("write", 42, 0x6, **P),
          Cycle("read", 42, 0x6, **P), Cycle("write", 17, 0x9, **P),
          Cycle("read", 17, 0x9, **P), Cycle("write", 42, 0x9, **P),
          Cycle("read", 42, 0x9, **P))
    edges, tend = s.edges()
    t0, t1 = edges[3], tend          # four whole cycles: R W R W... from the third edge
    s.save.append("i(VDD)")
    s.extra_meas += [f"meas tran iavg avg i(VDD) from={ns(t0)} to={ns(t1)}",
                     "let p_avg_mw = -iavg*v(vdd)[0]*1e3",
                     'echo "p_avg_mw = $&p_avg_mw"']
    return s


def wake_bench():
    """Standby with all 256 bits preloaded (checkerboard), sleep released a wake setup
    time before a rising edge of a 50 MHz clock, first fast-mode read at that edge;
    t_wake_read_ns from SLEEP falling (at the pin) to the last Q bit valid; then every
    storage node is checked."""
    P = dict(high=10.0, low=10.0)
    pat = {a: (0xF if ((a >> 2) + (a & 3)) % 2 else 0x0) for a in range(64)}
    s = Seq("wake: sleep release to the first correct fast-mode read, with retention", macro="yd_macro_wl",
            preload=pat)
    setup = 3.0  # ns, SLEEP falling before the rising edge (the datasheet's wake setup time)
    s.add(Cycle("idle", **P),
          Cycle("read", 62, pat[62], **P),                      # Q = 1111 before standby
          Cycle("idle", sleep=1, **P),                          # standby
          Cycle("blocked", 63, 0, sleep=1, **P),                # CEN low in standby: ignored
          Cycle("read", 63, pat[63], sleep=0, mode_at=setup, measure="wake", **P),  # Q falls
          Cycle("read", 62, pat[62], **P))
    edges, tend = s.edges()
    e = edges[4]
    s.save += [f"v({cell_node(r, c, n)})" for r in range(16) for c in range(16) for n in ("q", "qb")] + ["v(sleep)"]
    m = [f"meas tran sl_f when v(sleep)=half fall=1 td={ns(e - setup - 1)}"]
    for b in range(4):
        m.append(f"meas tran wq{b} when v(q{b})=half cross=1 td={ns(e)}")
    m.append("let t_wake_read_ns = (max(max(wq0, wq1), max(wq2, wq3)) - sl_f)*1e9")
    m.append('echo "t_wake_read_ns = $&t_wake_read_ns"')
    m.append("let bits_retained = 0")
    for r in range(16):
        for c in range(16):
            bit = (r + c) % 2
            m.append(f"meas tran rq{r}_{c} find v({cell_node(r, c, 'q')}) at={ns(tend - 0.2)}")
            m.append(f"meas tran rb{r}_{c} find v({cell_node(r, c, 'qb')}) at={ns(tend - 0.2)}")
            if bit:
                m.append(f"let bits_retained = bits_retained + ((rq{r}_{c} gt half) and (rb{r}_{c} lt half))")
            else:
                m.append(f"let bits_retained = bits_retained + ((rq{r}_{c} lt half) and (rb{r}_{c} gt half))")
    m.append('echo "bits_retained = $&bits_retained"')
    s.extra_meas += m
    return s


def b2b_bench():
    """Back-to-back low-leakage reads of opposite data at the datasheet's minimum low time
    (1.5 ns): the sense-enable chain must have reset in the short low phase, so that SAE
    waits its full tap delay and never fires on an unsplit bitline (second review, case 1)."""
    SHORT = dict(high=5.0, low=1.5)
    s = Seq("b2b: back-to-back low-leakage reads of opposite data, 1.5 ns low time",
            macro="yd_macro_wl", preload={62: 0xF, 63: 0x0, 58: 0x5, 59: 0xA})
    s.add(Cycle("idle", ll=1, **LLREAD),
          Cycle("read", 63, 0x0, ll=1, counted=False, **SHORT))      # Q = 0000
    for a, d in ((62, 0xF), (63, 0x0), (58, 0x5), (59, 0xA), (62, 0xF), (63, 0x0)):
        s.add(Cycle("read", a, d, ll=1, **SHORT))
    return s


class Standby:
    """Two arrays, each with its own precharge and decoder and its own supplies: one with
    sleep asserted (WAKE = 0, so WK low), one with sleep released (WAKE = 1, WK high).
    Both in standby otherwise: ACC_EN = 0 (word lines low), CLK low (bitlines precharged),
    checkerboard data preloaded with .ic, mid nodes of the conducting stacks at 0; the
    current is averaged late in the transient, after the floating mid nodes have settled.
    The array's standby current is its cell supply plus the bitline supply (the precharge
    devices feed only the bitline leakage into the array); the decoder's is printed apart."""

    T_END = 400.0
    T_AVG = 100.0

    def deck(self, generator_note):
        L = ["* standby: array standby supply current, sleep asserted against sleep released",
             f"* {generator_note}",
             "VDDB vddb 0 {vdd}",
             "* static inputs through kit buffers: CLK low, CEN and WEN high, A = 0, ACC_EN and FAST low",
             "Vlo lo_s 0 0",
             "Vhi hi_s 0 {vdd}",
             "Xblo lo_s 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2",
             "Xbhi hi_s 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2"]
        for tag, wake in (("s", "lo"), ("r", "hi")):
            state = "sleep asserted" if tag == "s" else "sleep released"
            bl = " ".join(f"bl{tag}{i}" for i in range(16))
            blb = " ".join(f"blb{tag}{i}" for i in range(16))
            wl = " ".join(f"wl{tag}{i}" for i in range(16))
            L += ["", f"* ---- {state}: own supplies for the array, the precharge and the decoder",
                  f"VA{tag} va{tag} 0 {{vdd}}", f"VP{tag} vp{tag} 0 {{vdd}}", f"VD{tag} vd{tag} 0 {{vdd}}",
                  f"Xdec{tag} lo hi hi lo lo lo lo lo lo lo lo {wake}",
                  f"+ {wl}",
                  f"+ wk{tag} pre{tag} sae{tag} csrb{tag}0 csrb{tag}1 csrb{tag}2 csrb{tag}3 "
                  f"csw{tag}0 csw{tag}1 csw{tag}2 csw{tag}3 vd{tag} 0 yd_decoder",
                  f"Xpre{tag} {bl}", f"+ {blb}", f"+ pre{tag} vp{tag} 0 yd_precharge",
                  f"Xarr{tag} {bl}", f"+ {blb}", f"+ {wl}", f"+ wk{tag} va{tag} 0 yd_array"]
            for r in range(16):
                for c in range(16):
                    bit = (r + c) % 2
                    base = f"xarr{tag}.xr{r}c{c}"
                    L.append(f".ic v({base}.q)={'{vdd}' if bit else '0'} v({base}.qb)={'0' if bit else '{vdd}'} "
                             f"v({base}.{'x2' if bit else 'x1'}.mid)=0")
        t0 = self.T_END - self.T_AVG
        L += ["", ".control", "set num_threads=1",
              "save i(VAs) i(VPs) i(VDs) i(VAr) i(VPr) i(VDr) v(wks) v(wkr) v(pres) v(wls15)",
              # static after the operating point: a largest step of 10 ns lets the steps grow
              f"tran 1n {self.T_END:g}n 0 10n"]
        for v in ("VAs", "VPs", "VDs", "VAr", "VPr", "VDr"):
            L.append(f"meas tran i_{v.lower()} avg i({v}) from={t0:g}n to={self.T_END:g}n")
        L += ["let i_array_sleep_na = -i_vas*1e9", "let i_bitline_sleep_na = -i_vps*1e9",
              "let i_decoder_sleep_na = -i_vds*1e9",
              "let i_array_released_na = -i_var*1e9", "let i_bitline_released_na = -i_vpr*1e9",
              "let i_decoder_released_na = -i_vdr*1e9",
              "let reduction_pct = 100*(1 - (i_vas + i_vps)/(i_var + i_vpr))",
              f"meas tran wk_sleep_v find v(wks) at={self.T_END:g}n",
              f"meas tran wk_released_v find v(wkr) at={self.T_END:g}n"]
        for f in ("i_array_sleep_na", "i_bitline_sleep_na", "i_decoder_sleep_na", "i_array_released_na",
                  "i_bitline_released_na", "i_decoder_released_na", "wk_sleep_v", "wk_released_v",
                  "reduction_pct"):
            L.append(f'echo "{f} = $&{f}"')
        L += [".endc", ".end"]
        return "\n".join(L) + "\n"


BENCHES = {"standby": Standby, "b2b": b2b_bench, "read": read_bench, "checker": checker_bench, "pattern": pattern_bench,
           "power": power_bench, "wake": wake_bench}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="benches")
    ap.add_argument("names", nargs="*", default=sorted(BENCHES))
    a = ap.parse_args()
    for name in a.names:
        s = BENCHES[name]()
        text = s.deck("Generated by scripts/gen_benches.py; edit the generator, not this deck.")
        with open(os.path.join(a.out, f"{name}.sp"), "w") as f:
            f.write(text)


if __name__ == "__main__":
    main()
