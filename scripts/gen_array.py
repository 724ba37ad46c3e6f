#!/usr/bin/env python3
"""Type out the yellow-doze cell array: 16 x 16 yd_cell and a replica column, bare and with wire loads.

    python3 scripts/gen_array.py --out DIR [--half build/xschem/yd_half.spice]

writes DIR/yd_array.spice and DIR/yd_array_wl.spice. yd_array is the bare array that LVS
compares with the drawn layout (layout/yd_array.tcl); rows that name the extracted array
simulate the extraction in its place. yd_array_wl adds estimated wire loads for the
schematic benches.

Each cell is typed out as the devices of its two yd_half instances, taken from the
half-cell's netlist (the sizes stay in xschem/yd_half.sch), with the cell's nets named
xr<r>c<c>_q, xr<r>c<c>_qb, xr<r>c<c>_x1_mid and xr<r>c<c>_x2_mid. These are the names
that the extraction of the drawn array gives the same nets, so one probe or .ic line
reaches a storage node in every view, also where the array sits inside yd_macro.

The replica column is column 16, at the far end of the word lines: 16 replica cells
(yd_rcell, xschem/yd_rcell.sch) whose QB is tied to VDD, so that each holds Q = 0 and
discharges RBL when its word line is high. Rows 8 to 15 have their word-line gates on
RWL, rows 0 to 7 on VSS; their sleep devices are on WK like every other cell's. Replica
cell r is typed out as xr<r>c16, with the nets xr<r>c16_q, xr<r>c16_x1_mid and
xr<r>c16_x2_mid.

Ports: BL0..BL15 BLB0..BLB15 WL0..WL15 RBL RBLB RWL WK VDD VSS (doc/blocks.md).
Floor plan (doc/blocks.md and the layout): word lines and WK are driven from the column-0
end, the bitlines are precharged, written and sensed at the row-0 end. Port BLc is the
row-0 end of column c's bitline; port WLr is the column-0 end of row r's word line; port
WK is the row-0 end of a vertical WK trunk beside column 0, from which a strap runs along
each row through the replica column. RBL and RBLB are the row-0 ends of the replica
column's bitlines. Port RWL is beside WL15 at the column-0 end: RWL runs along the top of
the array above the VDD rail, comes down beside the replica column and reaches rows 8 to
15 through their replica straps. Each line of yd_array_wl is a ladder with one kit metal
resistor and one capacitor per cell pitch; cell (r, c) taps BL/BLB (RBL/RBLB) after r + 1
segments, WL after c + 1 segments and WK after r + 1 trunk and c + 1 strap segments;
replica cell r of rows 8 to 15 taps RWL after 17 top segments, 16 - r down segments and
one strap segment.
"""
import argparse
import os
import re
import sys

ROWS = 16
COLS = 16
REPLICA = COLS  # column index of the replica column
RWL_ROWS = range(8, 16)  # k = 8 replica cells on RWL; the others have their word line on VSS

# Cell pitch of the drawn cell (layout/yd_array.tcl): 8.6 um along a row, 2.1 um along a
# column, 18.06 um^2 per bit.
PITCH_X = 8.6  # um, along a row (word line, WK strap)
PITCH_Y = 2.1  # um, along a column (bitlines, WK trunk)

# Wires: (kit resistor model, width um, length um per pitch, capacitance fF per pitch).
# Widths and metals are the drawn ones. Each capacitance is the sum of every extracted
# capacitor on that net (to ground and to other nets) in the drawn array (Magic,
# capacitance only, signoff extract on the layout of commit 9c6e55d), divided by the
# cells that the line passes: BL3 7.26 fF over 16 rows, WL15 30.37 fF over 16 columns,
# WK 574.27 fF less its trunk over 256 cells. The trunk's 0.18 fF per row is its metal 2
# area and edge capacitance (17.5 aF/um^2, 37.76 aF/um in the kit's Magic technology).
# The replica word line's figures come from the layout with the replica column (commit
# cdd1c2e): RWL 26.67 fF in all, split by a Magic extraction of a copy with RWL's vias
# left out into its run along the top (18.49 fF over 17 column pitches), its run down
# beside the replica column (0.99 fF over 4 row pitches) and each replica row's strap
# (1.80 fF, 11.2 um from the run down to the far access gate). The other lines extract
# within 0.5% of the figures above on that layout (BL15 7.26 fF, RBL 7.23 fF, WL15
# 30.38 fF, WK 609.21 fF over 272 cells).
# These are plain capacitors, so they do not follow a corner's cap = high or low: the
# estimate is the same at every corner.
WIRES = {
    "BL": ("sky130_fd_pr__res_generic_m2", 0.28, PITCH_Y, 0.45),
    "WL": ("sky130_fd_pr__res_generic_m1", 0.23, PITCH_X, 1.90),
    "WKS": ("sky130_fd_pr__res_generic_m1", 0.23, PITCH_X, 2.23),
    "WKT": ("sky130_fd_pr__res_generic_m2", 0.50, PITCH_Y, 0.18),
    "RWLT": ("sky130_fd_pr__res_generic_m1", 0.23, PITCH_X, 1.09),
    "RWLD": ("sky130_fd_pr__res_generic_m2", 0.28, PITCH_Y, 0.25),
    "RWLS": ("sky130_fd_pr__res_generic_m1", 0.23, 11.2, 1.80),
}
WIRE_TEXT = {
    "BL": "bitlines BL, BLB: metal 2, vertical, with the access drain contacts",
    "WL": "word lines: metal 1 strap along the row, local poly gates contacted in each half-cell",
    "WKS": "WK strap of each row: metal 1, with the sleep-gate poly contacted at each column edge",
    "WKT": "WK trunk beside column 0: metal 2, 0.5 um wide, vertical",
    "RWLT": "RWL along the top of the array: metal 1 above the VDD rail, from the pin to the replica column",
    "RWLD": "RWL down beside the replica column: metal 2, from the top to row 8",
    "RWLS": "RWL strap of replica rows 8 to 15: metal 1 across the replica cell and the VSS trunk",
}


def ports(loads=False):
    """Ports of the bare array; the view with wire loads adds WKF, the far end of WK."""
    return (
        [f"BL{c}" for c in range(COLS)]
        + [f"BLB{c}" for c in range(COLS)]
        + [f"WL{r}" for r in range(ROWS)]
        + ["RBL", "RBLB", "RWL", "WK"]
        + (["WKF"] if loads else [])
        + ["VDD", "VSS"]
    )


def wk_node(r, c):
    return "WKF" if (r, c) == (ROWS - 1, REPLICA) else f"wk{r}_{c}"


def cap_ff(kind):
    return WIRES[kind][3]


def segment(name, a, b, kind):
    model, w, length, _ = WIRES[kind]
    return [
        f"R{name} {a} {b} {model} w={w:g} l={length:g}",
        f"C{name} {b} VSS {cap_ff(kind):.3g}f",
    ]


def read_half(path):
    """Ports and device lines of the yd_half subcircuit, continuation lines joined."""
    with open(path) as fh:
        text = fh.read()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt yd_half ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise SystemExit(f"gen_array: no .subckt yd_half in {path}")
    ports = match.group(1).split()
    devices = [ln.split() for ln in match.group(2).splitlines() if ln.strip() and not ln.startswith("*")]
    if ports != ["BL", "WL", "WK", "IN", "OUT", "VDD", "VSS"] or len(devices) != 5:
        raise SystemExit(f"gen_array: yd_half in {path} is not the 5-device half-cell with ports BL WL WK IN OUT VDD VSS")
    return devices


def cell_devices(half, r, c, bl, blb, wl, wk):
    """Device lines of cell (r, c): half x1 holds Q and reaches BL, half x2 holds QB and reaches BLB.

    In the replica column QB is VDD: x1's IN and x2's OUT are on VDD.
    """
    cell = f"xr{r}c{c}"
    qb = "VDD" if c == REPLICA else f"{cell}_qb"
    out = []
    for name, line, node_in, node_out in (("x1", bl, qb, f"{cell}_q"), ("x2", blb, f"{cell}_q", qb)):
        nets = {"BL": line, "WL": wl, "WK": wk, "IN": node_in, "OUT": node_out, "VDD": "VDD", "VSS": "VSS",
                "MID": f"{cell}_{name}_mid"}
        for tokens in half:
            terminals = [nets[t] for t in tokens[1:5]]
            out.append(" ".join([f"X{cell}_{name}_{tokens[0][1:].lower()}", *terminals, *tokens[5:]]))
    return out


def header(subckt, loads):
    out = [
        f"* {subckt}: 16 x 16 yd_cell array and a replica column of 16 yd_rcell"
        + (" with estimated wire loads." if loads else ", bare."),
        "* generated by scripts/gen_array.py, do not edit.",
    ]
    if not loads:
        return out + [
            "* The schematic that LVS compares with the drawn array (layout/yd_array.tcl);",
            "* its wires are in the extraction, not here.",
        ]
    out += [
        "* Floor plan: word lines and WK driven from the column-0 end; bitlines sensed and",
        "* precharged at the row-0 end. Port BLc/BLBc = row-0 end of column c's bitlines,",
        "* port WLr = column-0 end of row r's word line, port WK = row-0 end of the WK trunk",
        "* beside column 0, with a strap along each row; port WKF = the far end of WK (row 15,",
        "* replica column), where the WK detector of the core senses it. Port RBL/RBLB = row-0",
        "* end of the replica bitlines; port RWL = column-0 end of the replica word line, which",
        "* runs along the top of the array and down beside the replica column to rows 8 to 15.",
        f"* Cell pitch of the drawn cell: {PITCH_X:g} um along a row x {PITCH_Y:g} um along a column.",
        "* Loads per cell pitch: one kit metal resistor (corner sheet resistance) and one",
        "* capacitor to VSS (the drawn line's extracted wiring capacitance per cell). Plain",
        "* capacitors do not follow the corners' cap high/low: the same load at every corner.",
    ]
    for kind, text in WIRE_TEXT.items():
        model, w, length, c_ff = WIRES[kind]
        out.append(f"*   {text}: {model} w={w:g} l={length:g} um, {c_ff:g} fF per segment")
    return out


def netlist(subckt, half, loads=True):
    out = header(subckt, loads) + [
        "* Cell (r, c): the devices of two yd_half (junction areas included), nets xr<r>c<c>_q,",
        "* xr<r>c<c>_qb, xr<r>c<c>_x1_mid and xr<r>c<c>_x2_mid as in the extracted layout.",
        "* Replica cell (r, 16): QB is VDD; word line on RWL in rows 8 to 15, on VSS below.",
        "",
        f".subckt {subckt} " + " ".join(ports(loads)),
    ]
    if not loads:
        for r in range(ROWS):
            for c in range(COLS):
                out.append(f"* cell r{r} c{c}")
                out += cell_devices(half, r, c, f"BL{c}", f"BLB{c}", f"WL{r}", "WK")
            out.append(f"* replica cell r{r}")
            out += cell_devices(half, r, REPLICA, "RBL", "RBLB", "RWL" if r in RWL_ROWS else "VSS", "WK")
        out += [f".ends {subckt}", ""]
        return "\n".join(out)
    # bitlines: port at the row-0 end, node bl<c>_<r> at row r, rbl_<r> in the replica column
    lines = [(f"column {c} bitlines", f"bl{c}", f"BL{c}", f"blb{c}", f"BLB{c}") for c in range(COLS)]
    lines.append(("replica bitlines", "rbl", "RBL", "rblb", "RBLB"))
    for text, bl, bl_port, blb, blb_port in lines:
        out.append(f"* {text}")
        for line, port in ((bl, bl_port), (blb, blb_port)):
            prev = port
            for r in range(ROWS):
                node = f"{line}_{r}"
                out += segment(node, prev, node, "BL")
                prev = node
    # word lines: port at the column-0 end, node wl<r>_<c> at column c
    for r in range(ROWS):
        out.append(f"* row {r} word line")
        prev = f"WL{r}"
        for c in range(COLS):
            node = f"wl{r}_{c}"
            out += segment(f"wl{r}_{c}", prev, node, "WL")
            prev = node
    # RWL: along the top to rwlt<c>, down beside the replica column to rwld<r>, strap to rwl<r>
    out.append("* replica word line")
    prev = "RWL"
    for c in range(COLS + 1):
        out += segment(f"rwlt{c}", prev, f"rwlt{c}", "RWLT")
        prev = f"rwlt{c}"
    for r in reversed(RWL_ROWS):
        out += segment(f"rwld{r}", prev, f"rwld{r}", "RWLD")
        out += segment(f"rwl{r}", f"rwld{r}", f"rwl{r}", "RWLS")
        prev = f"rwld{r}"
    # WK: trunk nodes wkt<r> beside column 0, straps wk<r>_<c>; the far end is port WKF
    out.append("* WK trunk beside column 0")
    prev = "WK"
    for r in range(ROWS):
        out += segment(f"wkt{r}", prev, f"wkt{r}", "WKT")
        prev = f"wkt{r}"
    for r in range(ROWS):
        out.append(f"* row {r} WK strap")
        prev = f"wkt{r}"
        for c in range(COLS + 1):
            node = wk_node(r, c)
            out += segment(f"wk{r}_{c}", prev, node, "WKS")
            prev = node
    for r in range(ROWS):
        for c in range(COLS):
            out.append(f"* cell r{r} c{c}")
            out += cell_devices(half, r, c, f"bl{c}_{r}", f"blb{c}_{r}", f"wl{r}_{c}", wk_node(r, c))
        out.append(f"* replica cell r{r}")
        wl = f"rwl{r}" if r in RWL_ROWS else "VSS"
        out += cell_devices(half, r, REPLICA, f"rbl_{r}", f"rblb_{r}", wl, wk_node(r, REPLICA))
    out += [f".ends {subckt}", ""]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[1])
    ap.add_argument("--out", required=True, help="folder for yd_array.spice and yd_array_wl.spice")
    ap.add_argument("--half", default="build/xschem/yd_half.spice", help="netlist of the half-cell")
    args = ap.parse_args(argv)
    half = read_half(args.half)
    os.makedirs(args.out, exist_ok=True)
    for name, loads in (("yd_array", False), ("yd_array_wl", True)):
        with open(os.path.join(args.out, f"{name}.spice"), "w") as fh:
            fh.write(netlist(name, half, loads))
        print(f"gen_array: wrote {name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
