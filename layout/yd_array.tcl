# yellow-doze cell array layout

# Output folder and cell pitch
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
set rows 16
set cols 16
set width 8.6
set height 2.1

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Erase a rectangle and its mirror image
proc pair_hole {layer x1 y1 x2 y2} {
    global width
    foreach {a b} [list $x1 $x2 [expr {$width - $x2}] [expr {$width - $x1}]] {
        box values ${a}um ${y1}um ${b}um ${y2}um
        erase $layer
    }
}

# Paint a rectangle and its mirror image
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Label a net on a layer at a point in um
proc name_net {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# Paint the cell's devices and wires
proc draw_cell {} {
    global height
    # Pull-down stacks and access devices
    # The hole between the S and Nb fingers leaves room for both gate end caps.
    pair ndiff 0.55 -0.2 2.55 1.3
    pair_hole ndiff 0.97 0.15 1.55 0.6
    pair ndiff 0.55 1.3 1.15 2.3

    # Transistor gates
    pair nfet 0.55 0.3 0.97 0.45
    pair nfet 1.55 0.3 2.55 0.45
    pair nfet 0.55 0.85 2.55 1.0
    pair nfet 0.55 1.5 1.15 1.75

    # Sleep-gate poly and contact
    # The contact sits on the cell edge, shared with the next column.
    pair poly -0.135 0.3 0.55 0.45
    pair poly 0.97 0.3 1.1 0.45
    pair poly -0.135 0.3 0.135 0.63
    pair pc -0.085 0.38 0.085 0.55

    # Stack gate poly
    pair poly 1.42 0.3 1.55 0.45
    pair poly 2.55 0.3 3.95 0.45
    pair poly 0.42 0.85 0.55 1.0
    pair poly 2.55 0.85 2.95 1.0
    pair poly 2.7 0.3 2.95 1.0

    # Access gate poly and contact
    pair poly 0.42 1.5 0.55 1.75
    pair poly 1.15 1.5 1.62 1.75
    pair poly 1.35 1.5 1.62 1.83
    pair pc 1.4 1.58 1.57 1.75

    # Pull-ups in one shared strip
    pair nwell 3.1 -0.33 4.3 $height
    rect pdiff 3.4 0.55 5.2 0.97
    pair pfethvt 3.7 0.55 3.95 0.97
    pair poly 3.7 0.3 3.95 0.55
    pair poly 3.7 0.97 3.95 1.13
    pair poly 3.69 1.13 3.96 1.46
    pair pc 3.74 1.21 3.91 1.38
    pair pdc 3.46 0.675 3.63 0.845
    rect pdc 4.215 0.675 4.385 0.845

    # Diffusion contacts
    pair ndc 0.61 -0.085 2.49 0.085
    pair ndc 0.61 1.065 2.49 1.235
    pair ndc 0.61 2.015 1.09 2.185

    # Substrate and n-well taps
    pair psd -0.205 -0.145 0.205 0.145
    pair psc -0.085 -0.085 0.085 0.085
    rect nsd 4.095 -0.145 4.505 0.145
    rect nsc 4.215 -0.085 4.385 0.085

    # Local interconnect
    pair li -0.165 -0.085 2.57 0.085
    pair li 0.53 1.065 2.57 1.235
    pair li 2.32 0.675 3.63 0.845
    pair li 3.46 0.595 3.63 0.925
    pair li 2.32 0.845 2.49 1.235
    pair li -0.085 0.255 0.085 0.63
    pair li 1.4 1.5 1.57 1.83
    pair li 0.61 1.935 1.09 2.265
    rect li 4.215 -0.165 4.385 1.005

    # Cross-couple feeds
    # Mirror images must cross once, so the QB feed to the Q-side gates bridges in metal 1
    # while the Q feed to the QB-side gates stays in local interconnect above it. The bridge
    # drops away from the word-line strap once past the VDD contact, and a metal 1 stub on Q
    # runs beside the strap for about the length of the bridge that remains there, so that Q
    # and QB take the same coupling to WL.
    pair li 3.74 1.13 3.91 1.46
    rect li 2.32 1.235 2.49 1.8
    rect li 2.32 1.63 4.86 1.8
    rect li 4.69 1.46 4.86 1.63
    rect li 6.11 1.235 6.28 1.46
    rect mcon 3.74 1.21 3.91 1.38
    rect mcon 6.11 1.21 6.28 1.38
    rect metal1 3.68 1.18 4.83 1.41
    rect metal1 4.6 0.91 4.83 1.41
    rect metal1 4.6 0.91 6.34 1.14
    rect metal1 6.05 0.91 6.34 1.41
    rect mcon 2.32 1.21 2.49 1.38
    rect metal1 2.26 1.18 3.54 1.41

    # Row straps in metal 1
    pair mcon -0.085 -0.085 0.085 0.085
    pair mcon 0.61 -0.085 2.49 0.085
    rect metal1 -0.2 -0.115 8.8 0.115
    pair mcon -0.085 0.3 0.085 0.47
    rect metal1 -0.2 0.27 8.8 0.5
    pair mcon 1.4 1.58 1.57 1.75
    rect metal1 -0.2 1.55 8.8 1.78

    # Bitlines and VDD in metal 2
    pair mcon 0.765 2.015 0.935 2.185
    pair metal1 0.69 1.94 1.01 2.26
    pair via1 0.72 1.97 0.98 2.23
    pair metal2 0.71 -0.2 0.99 2.3
    rect mcon 4.215 0.755 4.385 0.925
    rect metal1 4.14 0.68 4.46 1.0
    rect via1 4.17 0.71 4.43 0.97
    rect metal2 4.16 -0.2 4.44 2.3

    # VSS strap in metal 3, tapped in each half-cell
    # The metal 1 rail alone is 0.23 um wide; the wider metal 3 above it carries a row's read
    # current to the trunks, down through one via stack between the bitline and VDD.
    pair metal1 2.39 -0.13 2.81 0.13
    pair via1 2.47 -0.13 2.73 0.13
    pair metal2 2.36 -0.185 2.84 0.185
    pair via2 2.46 -0.14 2.74 0.14
    rect metal3 -0.2 -0.4 8.8 0.4
}

puts "yd_array: drawing yd_cell"
file delete -force yd_cell.mag
load yd_cell -force
box values 0 0 0 0
draw_cell

# Inner nets named as in the schematic
name_net Q locali 2.4 1.7
name_net QB locali 6.2 1.0
name_net x1_MID ndiff 1.8 0.6
name_net x2_MID ndiff 6.8 0.6

save yd_cell
puts "yd_array: yd_cell is [format %.2f $width] um x [format %.2f $height] um"

# Replica cell: yd_cell with QB tied to VDD
# A metal 1 join from the VDD contact up to the QB bridge above it holds Q at 0. The
# word-line strap starts 0.4 um in from the cell's left edge, 0.2 um clear of the strap
# of the real column beside it, so that the replica's access gates stay off the real
# word lines.
puts "yd_array: drawing yd_rcell"
file delete -force yd_rcell.mag
load yd_rcell -force
box values 0 0 0 0
draw_cell
rect metal1 4.14 0.9 4.46 1.25
box values -0.2um 1.55um 0.4um 1.78um
erase metal1
name_net Q locali 2.4 1.7
name_net x1_MID ndiff 1.8 0.6
name_net x2_MID ndiff 6.8 0.6
save yd_rcell

# Place one flipped cell
proc place {cell name x y flip} {
    box values 0 0 0 0
    if {$flip eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $flip child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# Label a port on a metal rectangle
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

puts "yd_array: placing $rows x $cols cells and the replica column"
file delete -force yd_array.mag
load yd_array -force

# Odd columns flip left to right and odd rows top to bottom, so that neighbours share
# the VSS row, the bitline contacts, the sleep-gate contacts, the taps and the n-well.
# Column 16 is the replica column, in the pattern of an even column.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c <= $cols} {incr c} {
        set flip ""
        set x [expr {$c * $width}]
        set y [expr {$r * $height}]
        if {$c % 2} { set x [expr {$x + $width}]; append flip h }
        if {$r % 2} { set y [expr {$y + $height}]; append flip v }
        if {$flip eq "hv"} { set flip 180 }
        place [expr {$c == $cols ? "yd_rcell" : "yd_cell"}] xr${r}c${c} $x $y $flip
    }
}

# Strap span in a row
proc row_span {r y1 y2} {
    global height
    if {$r % 2} {
        return [list [expr {($r + 1) * $height - $y2}] [expr {($r + 1) * $height - $y1}]]
    }
    return [list [expr {$r * $height + $y1}] [expr {$r * $height + $y2}]]
}

set array_width [expr {($cols + 1) * $width}]
set array_height [expr {$rows * $height}]
set top [expr {$array_height + 0.2}]

# Bitline pins at the row-0 end
puts "yd_array: straps, trunks and pins"
for {set c 0} {$c < $cols} {incr c} {
    set left [expr {$c * $width + 0.71}]
    set right [expr {$c * $width + $width - 0.99}]
    if {$c % 2} { lassign [list $left $right] right left }
    pin BL$c metal2 [expr {1 + $c}] $left -1.0 [expr {$left + 0.28}] -0.2
    pin BLB$c metal2 [expr {1 + $cols + $c}] $right -1.0 [expr {$right + 0.28}] -0.2
}
set left [expr {$cols * $width + 0.71}]
set right [expr {$cols * $width + $width - 0.99}]
pin RBL metal2 [expr {1 + 2 * $cols + $rows}] $left -1.0 [expr {$left + 0.28}] -0.2
pin RBLB metal2 [expr {2 + 2 * $cols + $rows}] $right -1.0 [expr {$right + 0.28}] -0.2

# Word-line pins at the column-0 end
for {set r 0} {$r < $rows} {incr r} {
    lassign [row_span $r 1.55 1.78] y1 y2
    pin WL$r metal1 [expr {1 + 2 * $cols + $r}] -1.0 $y1 -0.2 $y2
}

# WK trunk beside column 0, one via to each row strap
# The VSS trunk runs between this trunk and column 0, so BL0 sees no more of WK than BLB0.
set trunk_left -4.3
set trunk_right -3.8
for {set r 0} {$r < $rows} {incr r} {
    lassign [row_span $r 0.27 0.5] y1 y2
    rect metal1 $trunk_left $y1 -0.2 $y2
    rect metal1 [expr {$array_width + 0.2}] $y1 [expr {$array_width + 1.2}] $y2
    set mid [expr {($y1 + $y2) / 2.0}]
    rect metal1 $trunk_left [expr {$mid - 0.16}] [expr {$trunk_left + 0.5}] [expr {$mid + 0.16}]
    rect via1 [expr {$trunk_left + 0.12}] [expr {$mid - 0.13}] [expr {$trunk_left + 0.38}] [expr {$mid + 0.13}]
}
pin WK metal2 [expr {4 + 2 * $cols + $rows}] $trunk_left -1.0 $trunk_right $top

# VDD rail above the array, one via to each column
set rail_bottom [expr {$array_height + 0.8}]
set rail_top [expr {$array_height + 1.2}]
for {set c 0} {$c <= $cols} {incr c} {
    set x [expr {$c * $width + 4.16}]
    rect metal2 $x $top [expr {$x + 0.28}] $rail_top
    rect via1 [expr {$x + 0.01}] [expr {$rail_bottom + 0.07}] [expr {$x + 0.27}] [expr {$rail_top - 0.07}]
}
pin VDD metal1 [expr {5 + 2 * $cols + $rows}] 0 $rail_bottom $array_width $rail_top

# VSS trunks on both sides, vias to each VSS row
# The pads are only a via high, to keep the spacing to the WK straps beside them. Each
# trunk stands 1.42 um from the outer bitline, the spacing of two bitlines of neighbouring
# columns, and the WK straps run on under the right trunk: BL and BLB of the outer columns
# then see the same WK strap beside them as those inside the array.
set join_bottom -3.6
set join_top -1.6
set vss_trunks [list -2.11 -0.71 [expr {$array_width + 0.71}] [expr {$array_width + 2.11}]]
foreach {left right} $vss_trunks {
    if {$left < 0} {
        lassign [list $left -0.2] x1 x2
    } else {
        lassign [list [expr {$array_width + 0.2}] $right] x1 x2
    }
    for {set r 0} {$r <= $rows} {incr r 2} {
        set y [expr {$r * $height}]
        rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        rect metal1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
        rect via1 [expr {$left + 0.12}] [expr {$y - 0.13}] [expr {$right - 0.12}] [expr {$y + 0.13}]
    }
    for {set r 0} {$r <= $rows} {incr r 2} {
        set y [expr {$r * $height}]
        if {$left < 0} {
            rect metal3 $left [expr {$y - 0.4}] -0.2 [expr {$y + 0.4}]
        } else {
            rect metal3 [expr {$array_width + 0.2}] [expr {$y - 0.4}] $right [expr {$y + 0.4}]
        }
        rect via2 [expr {$left + 0.12}] [expr {$y - 0.14}] [expr {$right - 0.12}] [expr {$y + 0.14}]
    }
    rect metal2 $left $join_bottom $right $top
    rect via1 [expr {$left + 0.12}] [expr {$join_bottom + 0.12}] [expr {$right - 0.12}] [expr {$join_top - 0.12}]
}

# VSS join below the array, pin at its middle
# Both trunks meet in a metal 1 bar, so that VSS stays one port fed from both sides.
rect metal1 [lindex $vss_trunks 0] $join_bottom [lindex $vss_trunks 3] $join_top
set middle [expr {$array_width / 2.0}]
pin VSS metal1 [expr {6 + 2 * $cols + $rows}] [expr {$middle - 1.0}] $join_bottom [expr {$middle + 1.0}] $join_top

# Replica word lines: rows 0 to 7 to the right VSS trunk, rows 8 to 15 (k = 8) to RWL
# The replica straps run on under the right VSS trunk. RWL comes down beside that trunk
# and runs back above the VDD rail to its pin beside WL15, so that it spans the array's
# width like a word line.
set replica_k 8
set vss_left [lindex $vss_trunks 2]
set rwl_left [expr {$array_width + 2.53}]
set rwl_right [expr {$rwl_left + 0.28}]
set rwl_bottom [expr {$array_height + 1.6}]
set rwl_top [expr {$rwl_bottom + 0.23}]
set rwl_mid [expr {($rwl_bottom + $rwl_top) / 2.0}]
for {set r 0} {$r < $rows} {incr r} {
    lassign [row_span $r 1.55 1.78] y1 y2
    set mid [expr {($y1 + $y2) / 2.0}]
    if {$r < $rows - $replica_k} {
        set x $vss_left
        rect metal1 $array_width $y1 [expr {$x + 0.5}] $y2
        rect metal1 $x [expr {$mid - 0.16}] [expr {$x + 0.5}] [expr {$mid + 0.16}]
        rect via1 [expr {$x + 0.12}] [expr {$mid - 0.13}] [expr {$x + 0.38}] [expr {$mid + 0.13}]
    } else {
        rect metal1 $array_width $y1 [expr {$rwl_right + 0.02}] $y2
        rect metal1 [expr {$rwl_left - 0.02}] [expr {$mid - 0.16}] [expr {$rwl_right + 0.02}] [expr {$mid + 0.16}]
        rect via1 [expr {$rwl_left + 0.01}] [expr {$mid - 0.13}] [expr {$rwl_right - 0.01}] [expr {$mid + 0.13}]
    }
}
lassign [row_span [expr {$rows - $replica_k}] 1.55 1.78] y1 y2
rect metal2 $rwl_left [expr {($y1 + $y2) / 2.0 - 0.2}] $rwl_right [expr {$rwl_mid + 0.2}]
rect metal1 [expr {$rwl_left - 0.02}] [expr {$rwl_mid - 0.16}] [expr {$rwl_right + 0.02}] [expr {$rwl_mid + 0.16}]
rect via1 [expr {$rwl_left + 0.01}] [expr {$rwl_mid - 0.13}] [expr {$rwl_right - 0.01}] [expr {$rwl_mid + 0.13}]
rect metal1 -0.2 $rwl_bottom $rwl_right $rwl_top
pin RWL metal1 [expr {3 + 2 * $cols + $rows}] -1.0 $rwl_bottom -0.2 $rwl_top

save yd_array
gds write yd_array
puts "yd_array: wrote $out_dir/yd_array.mag and yd_array.gds"
