#!/usr/bin/env python3
"""Type out the periphery's leaf xschem schematics from their device lists.

Writes xschem/yd_pre_col.sch (precharge and equaliser of one pair), yd_wr_col.sch (one
column of the read/write mux), yd_wr_drv.sch (one bit's write driver) and yd_sa_slice.sch
(one bit's sense amplifier, output latch and Q driver). Each device is placed with
lab_pin labels exactly on its pin ends, and the reason for its size is written as a text
beside it. Run from the project root: python3 scripts/gen_periph_sch.py [OUTDIR]
The schematics are committed beside this script; edit the lists here, not the .sch files.
"""

import os
import sys

# output folder: the first argument, default xschem/
OUT = sys.argv[1] if len(sys.argv) > 1 else "xschem"

HDR = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SYM = {"n": "sky130_fd_pr/nfet_01v8.sym", "p": "sky130_fd_pr/pfet_01v8.sym",
       "phvt": "sky130_fd_pr/pfet_01v8_hvt.sym", "nlvt": "sky130_fd_pr/nfet_01v8_lvt.sym"}
MODEL = {"n": "nfet_01v8", "p": "pfet_01v8", "phvt": "pfet_01v8_hvt", "nlvt": "nfet_01v8_lvt"}


def sch(ports, devices, title):
    """ports: list of names (order = subckt order); devices: (kind, name, W, L, D, G, S, B, note)."""
    out = [HDR]
    out.append("T {%s (typed out by scripts/gen_periph_sch.py)} 0 -200 0 0 0.4 0.4 {}\n" % title)
    lab = 0
    for i, p in enumerate(ports):
        out.append("C {devices/iopin.sym} %d -100 0 0 {name=p%d lab=%s}\n" % (i * 120, i + 1, p))
    for k, (kind, name, w, l, d, g, s, b, note) in enumerate(devices):
        x = (k % 6) * 400 + 100
        y = (k // 6) * 300 + 100
        out.append(
            "C {%s} %d %d 0 0 {name=%s W=%s L=%s nf=1 mult=1 ad=\"'W*0.29'\" as=\"'W*0.29'\" "
            "pd=\"'2*(W+0.29)'\" ps=\"'2*(W+0.29)'\" nrd=\"'0.29/W'\" nrs=\"'0.29/W'\" "
            "sa=0 sb=0 sd=0 model=%s spiceprefix=X}\n" % (SYM[kind], x, y, name, w, l, MODEL[kind]))
        if kind.startswith("n"):
            pins = [(x - 20, y, g, 1), (x + 20, y, b, 0), (x + 20, y - 30, d, 0), (x + 20, y + 30, s, 0)]
        else:
            pins = [(x - 20, y, g, 1), (x + 20, y, b, 0), (x + 20, y - 30, s, 0), (x + 20, y + 30, d, 0)]
        for (px, py, net, flip) in pins:
            lab += 1
            out.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}\n"
                       % (px, py, flip, lab, net))
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}\n" % (note, x + 60, y + 40))
    return "".join(out)


pre = [
 ("p", "MPU1", "1.0", "0.15", "BL", "PRE_N", "VDD", "VDD", "pull-up BL: restores 30 fF from 0 V to 20 mV of VDD in < 1.5 ns at ss_cold"),
 ("p", "MPU2", "1.0", "0.15", "BLB", "PRE_N", "VDD", "VDD", "pull-up BLB: same as MPU1"),
 ("p", "MPEQ", "0.6", "0.15", "BL", "PRE_N", "BLB", "VDD", "equaliser: shares charge from the high line first; smaller than the pull-ups"),
]
open(os.path.join(OUT, "yd_pre_col.sch"), "w").write(sch(["BL", "BLB", "PRE_N", "VDD"], pre,
    "yd_pre_col: precharge and equaliser of one bitline pair, PRE_N low = on"))

wcol = [
 ("n", "MNW1", "1.0", "0.15", "BL", "CSW", "WD", "VSS", "write pass BL: with the driver, pulls 30 fF to 0 well inside 1 ns at sf_cold"),
 ("n", "MNW2", "1.0", "0.15", "BLB", "CSW", "WDB", "VSS", "write pass BLB: same as MNW1"),
 ("p", "MPR1", "1.0", "0.15", "SBL", "CSRB", "BL", "VDD", "read pass BL to SBL: PMOS passes the near-VDD split with full gate drive"),
 ("p", "MPR2", "1.0", "0.15", "SBLB", "CSRB", "BLB", "VDD", "read pass BLB to SBLB: same as MPR1"),
]
open(os.path.join(OUT, "yd_wr_col.sch"), "w").write(sch(
    ["BL", "BLB", "CSW", "CSRB", "WD", "WDB", "SBL", "SBLB", "VDD", "VSS"], wcol,
    "yd_wr_col: one column of the 4:1 mux, NMOS write pass (CSW high) and PMOS read pass (CSRB low)"))

wdrv = [
 ("p", "MP1", "0.84", "0.15", "WDB", "DQ", "VDD", "VDD", "WDB = not D: pull-up only holds the high side (bitline already precharged)"),
 ("n", "MN1", "2.0", "0.15", "WDB", "DQ", "VSS", "VSS", "WDB pull-down: in series with the write pass, discharges 30 fF fast at sf_cold"),
 ("p", "MP2", "0.42", "0.15", "DN", "DQ", "VDD", "VDD", "small inverter: DN = not D, drives the WD stage"),
 ("n", "MN2", "0.42", "0.15", "DN", "DQ", "VSS", "VSS", "small inverter pull-down"),
 ("p", "MP3", "0.84", "0.15", "WD", "DN", "VDD", "VDD", "WD = D: pull-up only holds the high side"),
 ("n", "MN3", "2.0", "0.15", "WD", "DN", "VSS", "VSS", "WD pull-down: same as MN1"),
]
open(os.path.join(OUT, "yd_wr_drv.sch"), "w").write(sch(["DQ", "WD", "WDB", "VDD", "VSS"], wdrv,
    "yd_wr_drv: write driver of one bit, from the D flip-flop output DQ; WD = D, WDB = not D"))

sa = [
 # latch: nodes SBL, SBLB
 ("n", "MN1", "1.5", "0.3", "SBL", "SBLB", "TAIL", "VSS", "latch NMOS: W*L = 0.45 um2 for about 15 mV offset sigma"),
 ("n", "MN2", "1.5", "0.3", "SBLB", "SBL", "TAIL", "VSS", "latch NMOS: matched to MN1"),
 ("p", "MP1", "0.84", "0.3", "SBL", "SBLB", "VDD", "VDD", "latch PMOS: restores the high side, long L for matching"),
 ("p", "MP2", "0.84", "0.3", "SBLB", "SBL", "VDD", "VDD", "latch PMOS: matched to MP1"),
 ("n", "MNT", "2.0", "0.15", "TAIL", "SAE", "VSS", "VSS", "tail: on at SAE, wider than the pair for fast resolution"),
 # own precharge/equaliser
 ("p", "MPP1", "0.84", "0.15", "SBL", "PRE_N", "VDD", "VDD", "SA node precharge: about 10 fF, restored well inside the low phase"),
 ("p", "MPP2", "0.84", "0.15", "SBLB", "PRE_N", "VDD", "VDD", "SA node precharge: same as MPP1"),
 ("p", "MPPE", "0.42", "0.15", "SBL", "PRE_N", "SBLB", "VDD", "SA node equaliser"),
 # detect inverters, threshold skewed low (strong NMOS) so the common-mode dip at SAE does not trip them
 ("p", "MPI1", "0.42", "0.15", "SN", "SBL", "VDD", "VDD", "SN = not SBL: weak PMOS puts the threshold below VDD/2"),
 ("n", "MNI1", "0.84", "0.15", "SN", "SBL", "VSS", "VSS", "detect inverter NMOS"),
 ("p", "MPI2", "0.42", "0.15", "SBN", "SBLB", "VDD", "VDD", "SBN = not SBLB: same as MPI1"),
 ("n", "MNI2", "0.84", "0.15", "SBN", "SBLB", "VSS", "VSS", "detect inverter NMOS"),
 # SAE-qualified set and reset: SETN = nand(SAE, SBN), RSTN = nand(SAE, SN)
 ("p", "MPS1", "0.42", "0.15", "SETN", "SAE", "VDD", "VDD", "set gate: high (inactive) whenever SAE is low"),
 ("p", "MPS2", "0.42", "0.15", "SETN", "SBN", "VDD", "VDD", "set gate PMOS"),
 ("n", "MNS1", "0.84", "0.15", "SETN", "SBN", "XS", "VSS", "set gate NMOS stack: twice the width for the series pair"),
 ("n", "MNS2", "0.84", "0.15", "XS", "SAE", "VSS", "VSS", "set gate NMOS, SAE qualifies"),
 ("p", "MPR1", "0.42", "0.15", "RSTN", "SAE", "VDD", "VDD", "reset gate: high (inactive) whenever SAE is low"),
 ("p", "MPR2", "0.42", "0.15", "RSTN", "SN", "VDD", "VDD", "reset gate PMOS"),
 ("n", "MNR1", "0.84", "0.15", "RSTN", "SN", "XR", "VSS", "reset gate NMOS stack"),
 ("n", "MNR2", "0.84", "0.15", "XR", "SAE", "VSS", "VSS", "reset gate NMOS, SAE qualifies"),
 # SR latch: QI = nand(SETN, QBI), QBI = nand(RSTN, QI)
 ("p", "MPL1", "0.42", "0.15", "QI", "SETN", "VDD", "VDD", "output latch (NAND SR): holds Q through writes and precharge"),
 ("p", "MPL2", "0.42", "0.15", "QI", "QBI", "VDD", "VDD", "output latch PMOS"),
 ("n", "MNL1", "0.84", "0.15", "QI", "SETN", "XL1", "VSS", "output latch NMOS stack"),
 ("n", "MNL2", "0.84", "0.15", "XL1", "QBI", "VSS", "VSS", "output latch NMOS stack"),
 ("p", "MPL3", "0.42", "0.15", "QBI", "RSTN", "VDD", "VDD", "output latch PMOS"),
 ("p", "MPL4", "0.42", "0.15", "QBI", "QI", "VDD", "VDD", "output latch PMOS"),
 ("n", "MNL3", "0.84", "0.15", "QBI", "RSTN", "XL2", "VSS", "output latch NMOS stack"),
 ("n", "MNL4", "0.84", "0.15", "XL2", "QI", "VSS", "VSS", "output latch NMOS stack"),
 # Q driver
 ("p", "MPQ", "2.0", "0.15", "Q", "QBI", "VDD", "VDD", "Q driver: four inv_2 inputs (about 18 fF) plus a pin, about 0.1 ns edges"),
 ("n", "MNQ", "1.0", "0.15", "Q", "QBI", "VSS", "VSS", "Q driver NMOS: half the PMOS width for equal edges"),
]
open(os.path.join(OUT, "yd_sa_slice.sch"), "w").write(sch(["SAE", "PRE_N", "SBL", "SBLB", "Q", "VDD", "VSS"], sa,
    "yd_sa_slice: latch sense amplifier on SBL/SBLB, own precharge, SAE-qualified SR output latch, Q driver"))
