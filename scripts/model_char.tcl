#!/usr/bin/env tclsh
# yd_macro model characterisation

package require Tcl 8.6

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit_cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable options "klu trtol=1 bypass=1"
}

proc model::say {text} {
    puts "model_char: $text"
    flush stdout
}

# Read every "name = number" line; a line of that form whose value is no number is an error.
proc model::figures {text} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name has no number: '$line'"
        }
        dict set found $name $value
    }
    return $found
}

# Pick the named figures, failing on any that is missing.
proc model::need {found names where} {
    set out [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where printed no $name"
        }
        dict set out $name [dict get $found $name]
    }
    return $out
}

# Fit t = t_ref + tau * ln(v_ref / v) by least squares over the split points.
proc model::fit_resolution {splits times v_ref} {
    set n [llength $splits]
    if {$n < 2 || $n != [llength $times]} {
        error "a resolution fit needs two or more splits with one time each"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach v $splits t $times {
        if {$v <= 0} {
            error "split $v mV is not positive"
        }
        set x [expr {log(double($v_ref) / $v)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $t}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $t}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {abs($det) < 1e-12} {
        error "the splits of a resolution fit must differ"
    }
    set tau [expr {($n * $sxy - $sx * $sy) / $det}]
    set t_ref [expr {($sy - $tau * $sx) / $n}]
    return [list $t_ref $tau]
}

# Fit the far end of WK as a delayed RC rise: 50% and 90% crossings after WAKE.
proc model::fit_wk {t50 t90} {
    if {$t90 <= $t50} {
        error "WK reached 90% ($t90 ns) no later than 50% ($t50 ns)"
    }
    set tau [expr {($t90 - $t50) / log(5.0)}]
    set delay [expr {$t50 - $tau * log(2.0)}]
    return [list $delay $tau]
}

# Fit y(v) / y(v0) = 1 + slope (v - v0) + curve (v - v0)^2 by least squares over the supply
# points, through 1 at the corner's own supply v0.
proc model::fit_supply {v0 supplies values} {
    set n [llength $supplies]
    if {$n < 3 || $n != [llength $values]} {
        error "a supply fit needs three or more supplies with one value each"
    }
    set y0 ""
    foreach v $supplies y $values {
        if {$y <= 0} {
            error "value $y at $v V is not positive"
        }
        if {abs($v - $v0) < 1e-6} {
            set y0 $y
        }
    }
    if {$y0 eq ""} {
        error "no supply point at the corner's own $v0 V"
    }
    set s2 0.0; set s3 0.0; set s4 0.0; set s1y 0.0; set s2y 0.0
    foreach v $supplies y $values {
        set x [expr {$v - $v0}]
        set r [expr {$y / $y0 - 1.0}]
        set s2 [expr {$s2 + $x * $x}]
        set s3 [expr {$s3 + $x * $x * $x}]
        set s4 [expr {$s4 + $x * $x * $x * $x}]
        set s1y [expr {$s1y + $x * $r}]
        set s2y [expr {$s2y + $x * $x * $r}]
    }
    set det [expr {$s2 * $s4 - $s3 * $s3}]
    if {abs($det) < 1e-18} {
        error "the supplies of a supply fit must differ"
    }
    set slope [expr {($s1y * $s4 - $s2y * $s3) / $det}]
    set curve [expr {($s2 * $s2y - $s3 * $s1y) / $det}]
    return [list $slope $curve]
}

# The replica bitline's fall to the detector's switching point, C_RBL V_DET / (k I_rep), in ns.
proc model::replica_fall {c_rbl_ff v_det_v cells i_rep_ua} {
    if {$c_rbl_ff <= 0 || $v_det_v <= 0 || $cells < 1 || $i_rep_ua <= 0} {
        error "replica fall needs positive C_RBL, V_DET, k and I_rep: $c_rbl_ff fF, $v_det_v V, $cells, $i_rep_ua uA"
    }
    return [expr {$c_rbl_ff * $v_det_v / ($cells * $i_rep_ua)}]
}

# The replica cells on RWL (k): access devices of the replica column with RBL on their drain
# and RWL on their gate, in the array's schematic netlist that scripts/gen_array.py types out.
proc model::replica_cells {path} {
    set k [llength [regexp -all -line -inline {^Xxr[0-9]+c16_x1_ma RBL RWL } [read_file $path]]]
    if {$k < 1} {
        error "$path holds no replica cell on RWL"
    }
    return $k
}

# The rail's restore from rail.sp: PWR_N falling to RAIL_RDY rising, from a rail held at 0
# with RAIL_RDY low, to a rail and RAIL_RDY that end up at VDD.
proc model::rail_restore {found vdd where} {
    set f [need $found {t_rail_ns vddp_standby_v rail_rdy_standby_v vddp_at_rdy_v vddp_end_v rail_rdy_end_v i_rush_ma} $where]
    if {[dict get $f vddp_standby_v] > 0.1 * $vdd} {
        error "VDDP was [dict get $f vddp_standby_v] V before PWR_N fell, not held at 0"
    }
    if {[dict get $f rail_rdy_standby_v] > 0.1 * $vdd} {
        error "RAIL_RDY reached [dict get $f rail_rdy_standby_v] V before PWR_N fell"
    }
    if {[dict get $f vddp_end_v] < 0.9 * $vdd || [dict get $f rail_rdy_end_v] < 0.9 * $vdd} {
        error "VDDP ([dict get $f vddp_end_v] V) or RAIL_RDY ([dict get $f rail_rdy_end_v] V) did not stay up after the restore"
    }
    set t_rail [dict get $f t_rail_ns]
    if {$t_rail <= 0} {
        error "RAIL_RDY rose $t_rail ns after PWR_N fell, not after it"
    }
    return $t_rail
}

proc model::access_err_pct {t_model t_xtor} {
    if {$t_xtor <= 0 || $t_model <= 0} {
        error "access times must be positive: model $t_model ns, transistors $t_xtor ns"
    }
    return [expr {100.0 * abs($t_model - $t_xtor) / $t_xtor}]
}

proc model::mean {values} {
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v}]
    }
    return [expr {$sum / [llength $values]}]
}

proc model::max {values} {
    set top [lindex $values 0]
    foreach v $values {
        if {$v > $top} {
            set top $v
        }
    }
    return $top
}

proc model::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc model::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Copy the kit's standard cells that the decks use and the netlist lacks. Included files
# are followed to any depth (yd_core includes yd_iso, which uses a kit inverter); ngspice
# runs from the project's root, so a relative path is taken from there.
proc model::kit_cells_for {texts defined_text} {
    variable kit_cells
    variable root
    set wanted [dict create]
    set seen [dict create]
    for {set i 0} {$i < [llength $texts]} {incr i} {
        foreach {-> path} [regexp -all -inline -line {^\.include\s+(\S+)} [lindex $texts $i]] {
            set path [file normalize [file join $root $path]]
            if {[dict exists $seen $path] || ![file exists $path]} {
                continue
            }
            dict set seen $path 1
            lappend texts [read_file $path]
        }
    }
    foreach text $texts {
        foreach name [regexp -all -inline {sky130_fd_sc_hd__[A-Za-z0-9_]+} $text] {
            dict set wanted $name 1
        }
    }
    set kit [read_file $kit_cells]
    set out ""
    foreach name [lsort [dict keys $wanted]] {
        if {[regexp -line "^\\.subckt $name " $defined_text]} {
            continue
        }
        set start [string first ".subckt $name " $kit]
        if {$start < 0} {
            error "the kit has no cell $name"
        }
        set stop [string first ".ends" $kit $start]
        set body [string range $kit $start [expr {$stop + 4}]]
        append out $body "\n"
    }
    return $out
}

# The array's storage nodes preloaded with the physical checkerboard.
proc model::checkerboard_ic {prefix} {
    set lines {}
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set base "$prefix.xr${r}c${c}"
            if {($r + $c) % 2} {
                lappend lines ".ic v(${base}_q)={vdd} v(${base}_qb)=0 v(${base}_x2_mid)=0"
            } else {
                lappend lines ".ic v(${base}_q)=0 v(${base}_qb)={vdd} v(${base}_x1_mid)=0"
            }
        }
    }
    return [join $lines "\n"]
}

# Run one deck in ngspice from the project's root; any error voids the run.
proc model::spice {name deck_text} {
    variable root
    set dir $::env(SIGNOFF_DIR)
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write_file $deck $deck_text
    say "ngspice $name.sp"
    set start [clock milliseconds]
    set failed [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    set text [read_file $log]
    say [format "%s.sp done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$failed} {
        error "ngspice stopped on $name.sp: $message (log $log)"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error|failed!|Simulation interrupted|singular matrix|Timestep too small} $line]} {
            error "ngspice reported '$line' in $name.sp (log $log)"
        }
    }
    return [figures $text]
}

# One subcircuit of a netlist, written on its own, for a deck that needs it beside the
# blocks that signoff supplies (whose leaf cells it may share).
proc model::subckt_file {path name out} {
    set text [read_file $path]
    if {![regexp -line -indices "^\\.subckt $name\\s" $text where]} {
        error "$path has no subcircuit $name"
    }
    set start [lindex $where 0]
    set stop [string first "\n.ends" $text $start]
    if {$stop < 0} {
        error "$path does not end subcircuit $name"
    }
    write_file $out "* $name from $path\n[string range $text $start [expr {$stop + 5}]]\n"
    return $out
}

# Deck head: title, the corner's models, the blocks as signoff gives them, the kit cells.
proc model::head {title bodies extra_includes} {
    variable options
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set dir $::env(SIGNOFF_DIR)
    set kit_file [file join $dir kit_cells.spice]
    set defined [read_file $netlist]
    set texts $bodies
    foreach inc $extra_includes {
        append defined [read_file $inc]
        lappend texts [read_file $inc]
    }
    write_file $kit_file [kit_cells_for $texts $defined]
    set text "* $title\n.include $header\n.include $netlist\n.include $kit_file\n"
    foreach inc $extra_includes {
        append text ".include $inc\n"
    }
    if {![regexp -nocase {\.option[s]?[^\n]*klu} [read_file $header]]} {
        append text ".options $options\n"
    }
    return $text
}

# A committed deck without its title line.
proc model::body {path} {
    set lines [split [read_file $path] "\n"]
    return [join [lrange $lines 1 end] "\n"]
}

proc model::write_params {path params} {
    set text "// yd_params: $::env(SIGNOFF_CORNER)\n"
    append text "// Generated by scripts/model_char.tcl from the block simulations of one corner.\n"
    append text "package yd_params;\n"
    append text "    localparam string CORNER = \"$::env(SIGNOFF_CORNER)\";\n"
    dict for {name value} $params {
        append text [format "    localparam real %s = %.6g;\n" $name $value]
    }
    append text "endpackage\n"
    write_file $path $text
}

proc model::characterise {} {
    variable root
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    say "corner $::env(SIGNOFF_CORNER), VDD $vdd V, $::env(SIGNOFF_TEMP) C, in $dir"

    # cell: read current of the cell and the replica cell in each mode, standby current,
    # WK and replica detectors, and the cell at five supplies
    set wk_det [file join $root build/xschem/yd_wk_det.spice]
    set rcell [subckt_file [file join $root build/xschem/yd_rcell.spice] yd_rcell [file join $dir yd_rcell.spice]]
    set replica [file join $root spice/yd_replica.spice]
    set b [body [file join $root model/char/cell.sp]]
    set names {i_cell_fast_ua i_cell_ll_ua q_read_fast_v q_read_ll_v i_leak_sleep_na i_leak_released_na v_wk_trip_v
        i_rep_fast_ua i_rep_ll_ua q_rep_fast_v q_rep_ll_v v_det_v}
    foreach k {0 1 2 3 4} {
        lappend names i_cell_s${k}_ua i_sleep_s${k}_na i_released_s${k}_na
    }
    set cell [need [spice cell "[head {model cell} [list $b] [list $wk_det $rcell $replica]]$b"] $names cell.sp]
    foreach name {q_read_fast_v q_read_ll_v q_rep_fast_v q_rep_ll_v} {
        if {[dict get $cell $name] > $vdd / 2} {
            error "a cell flipped while it was read: $name = [dict get $cell $name] V"
        }
    }

    # gate chain at five supplies
    set b [body [file join $root model/char/supply.sp]]
    set names {}
    foreach k {0 1 2 3 4} {
        lappend names v_s${k}_v d_s${k}_ns
    }
    set supply [need [spice supply "[head {model supply} [list $b] {}]$b"] $names supply.sp]

    # header and rail detector on the periphery that VDDP supplies
    set includes [lmap f {build/xschem/yd_pwr.spice build/xschem/yd_wk_det.spice spice/yd_iso.spice spice/yd_replica.spice} {file join $root $f}]
    set b [body [file join $root model/char/rail.sp]]
    set b [string map [list "\n.control\n" "\n[checkerboard_ic xarr]\n\n.control\n"] $b]
    set rail [spice rail "[head {model rail} [list $b] $includes]$b"]
    set t_rail [rail_restore $rail $vdd rail.sp]

    # decoder and replica on their loads, the array's bitline and the replica bitline; the
    # detector's switching point from cell.sp
    set b [body [file join $root model/char/decoder.sp]]
    set default "let v_det = 0.8"
    if {[string first $default $b] < 0} {
        error "model/char/decoder.sp has no line '$default'"
    }
    set b [string map [list $default [format "let v_det = %.4f" [dict get $cell v_det_v]]] $b]
    set b [string map [list "\n.control\n" "\n[checkerboard_ic xarr]\n\n.control\n"] $b]
    set dec [need [spice decoder "[head {model decoder} [list $b] [list $replica]]$b"] \
        {c_bl_ff c_rbl_ff t_wk50_ns t_wk90_ns t_clk_wlen_ns t_wlen_wl15_ns t_wlen_wl0_ns t_wlen_rwl_ns
         t_rwl_det_fast_ns t_rwl_det_ll_ns t_det_rdone_ns t_rdone_sae_fast_ns t_rdone_sae_ll_ns
         t_tap_fast_ns t_tap_long_ns wk_fast_v wk_ll_v e_periph_pj} decoder.sp]

    # bitline periphery and sense amplifier; the read mux's clip over the fast read's window
    set window [expr {[dict get $dec t_tap_fast_ns] - [dict get $dec t_wlen_wl15_ns]}]
    if {$window <= 0} {
        error "SAE ([dict get $dec t_tap_fast_ns] ns) comes before the word line ([dict get $dec t_wlen_wl15_ns] ns)"
    }
    set b [body [file join $root model/char/sense.sp]]
    set default "let t_pass_window = 0.5e-9"
    if {[string first $default $b] < 0} {
        error "model/char/sense.sp has no line '$default'"
    }
    set b [string map [list $default [format "let t_pass_window = %.4fe-9" $window]] $b]
    set names {c_periph_ff v_pass_v v_pass_bl_v}
    for {set k 0} {$k < 4} {incr k} {
        lappend names t_resolve_rise_ns_$k t_out_rise_ns_$k t_resolve_fall_ns_$k t_out_fall_ns_$k
    }
    set sense [need [spice sense "[head {model sense} [list $b] {}]$b"] $names sense.sp]
    if {![regexp {\.param v_split0=(\S+) v_split1=(\S+) v_split2=(\S+) v_split3=(\S+)} $b -> s0 s1 s2 s3]} {
        error "model/char/sense.sp sets no splits"
    }
    set splits_mv [lmap v [list $s0 $s1 $s2 $s3] {expr {1000.0 * $v}}]

    # transistor figure: the extracted array's fast read of the worst word
    exec python3 [file join $root scripts/gen_benches.py] --out $dir model_read >@stdout
    set b [string map [list {$ROOT} $root] [body [file join $dir model_read.sp]]]
    set xtor [need [spice macro "[head {model macro read} [list $b] {}]$b"] {t_fast_ns split_mv bits_correct} model_read.sp]

    # parameters of the model
    set resolve {}
    foreach k {0 1 2 3} {
        lappend resolve [max [list [dict get $sense t_resolve_rise_ns_$k] [dict get $sense t_resolve_fall_ns_$k]]]
    }
    set v_ref [lindex $splits_mv 2]
    lassign [fit_resolution $splits_mv $resolve $v_ref] t_ref tau_sa
    lassign [fit_wk [dict get $dec t_wk50_ns] [dict get $dec t_wk90_ns]] t_wk_drv tau_wk
    set supplies [lmap k {0 1 2 3 4} {dict get $supply v_s${k}_v}]
    lassign [fit_supply $vdd $supplies [lmap k {0 1 2 3 4} {dict get $supply d_s${k}_ns}]] gate_slope gate_curve
    lassign [fit_supply $vdd $supplies [lmap k {0 1 2 3 4} {dict get $cell i_cell_s${k}_ua}]] cell_slope cell_curve
    lassign [fit_supply $vdd $supplies [lmap k {0 1 2 3 4} {dict get $cell i_sleep_s${k}_na}]] sleep_slope sleep_curve
    lassign [fit_supply $vdd $supplies [lmap k {0 1 2 3 4} {dict get $cell i_released_s${k}_na}]] released_slope released_curve
    set k_cells [replica_cells [file join $root build/spice/yd_array.spice]]
    set params [dict create \
        VDD_V $vdd \
        SUPPLY_MIN_V [lindex $supplies 0] \
        SUPPLY_MAX_V [lindex $supplies end] \
        T_CLK_WLEN_NS [dict get $dec t_clk_wlen_ns] \
        T_WLEN_WL0_NS [dict get $dec t_wlen_wl0_ns] \
        T_WLEN_WL15_NS [dict get $dec t_wlen_wl15_ns] \
        T_WLEN_RWL_NS [dict get $dec t_wlen_rwl_ns] \
        REPLICA_CELLS $k_cells \
        C_RBL_FF [dict get $dec c_rbl_ff] \
        V_DET_V [dict get $cell v_det_v] \
        I_REP_FAST_UA [dict get $cell i_rep_fast_ua] \
        I_REP_LL_UA [dict get $cell i_rep_ll_ua] \
        T_DET_RDONE_NS [dict get $dec t_det_rdone_ns] \
        T_RDONE_SAE_NS [dict get $dec t_rdone_sae_fast_ns] \
        T_LTAP_NS [expr {[dict get $dec t_rdone_sae_ll_ns] - [dict get $dec t_rdone_sae_fast_ns]}] \
        T_WK_DRV_NS $t_wk_drv \
        TAU_WK_NS $tau_wk \
        E_PERIPH_PJ [dict get $dec e_periph_pj] \
        I_CELL_FAST_UA [dict get $cell i_cell_fast_ua] \
        I_CELL_LL_UA [dict get $cell i_cell_ll_ua] \
        I_LEAK_SLEEP_NA [dict get $cell i_leak_sleep_na] \
        I_LEAK_RELEASED_NA [dict get $cell i_leak_released_na] \
        C_BL_FF [dict get $dec c_bl_ff] \
        C_PERIPH_FF [dict get $sense c_periph_ff] \
        V_SPLIT_REF_MV $v_ref \
        T_RESOLVE_REF_NS $t_ref \
        TAU_SA_NS $tau_sa \
        T_OUT_RISE_NS [mean [lmap k {0 1 2 3} {dict get $sense t_out_rise_ns_$k}]] \
        T_OUT_FALL_NS [mean [lmap k {0 1 2 3} {dict get $sense t_out_fall_ns_$k}]] \
        V_PASS_V [dict get $sense v_pass_v] \
        V_OFFSET_BUDGET_MV 120.0 \
        V_WK_TRIP_V [dict get $cell v_wk_trip_v] \
        T_RAIL_NS $t_rail \
        GATE_SLOPE_PER_V $gate_slope \
        GATE_CURVE_PER_V2 $gate_curve \
        CELL_SLOPE_PER_V $cell_slope \
        CELL_CURVE_PER_V2 $cell_curve \
        SLEEP_SLOPE_PER_V $sleep_slope \
        SLEEP_CURVE_PER_V2 $sleep_curve \
        RELEASED_SLOPE_PER_V $released_slope \
        RELEASED_CURVE_PER_V2 $released_curve]
    set params_file [file join $dir yd_params.sv]
    write_params $params_file $params
    say "wrote $params_file"

    # model in Icarus, the same read
    set sim [file join $dir yd_char.vvp]
    exec iverilog -g2012 -o $sim $params_file [file join $root rtl/yd_seq.sv] \
        [file join $root model/yd_macro.sv] [file join $root model/tb/yd_char_tb.sv] 2>@stderr
    set vvp_text [exec vvp -n $sim 2>@stderr]
    write_file [file join $dir yd_char.log] $vvp_text
    set sv [need [figures $vvp_text] {model_t_access_ns model_split_mv model_bitline_split_mv model_fast_tap
        model_sense_fail model_t_sae_ns model_t_replica_ns} yd_char_tb]

    # figures, then the checks that void them
    set t_model [dict get $sv model_t_access_ns]
    set t_xtor [dict get $xtor t_fast_ns]
    set fall_fast [replica_fall [dict get $dec c_rbl_ff] [dict get $cell v_det_v] $k_cells \
        [expr {[dict get $cell i_rep_ll_ua] + ([dict get $cell i_rep_fast_ua] - [dict get $cell i_rep_ll_ua]) * [dict get $dec wk_fast_v] / $vdd}]]
    set fall_ll [replica_fall [dict get $dec c_rbl_ff] [dict get $cell v_det_v] $k_cells \
        [expr {[dict get $cell i_rep_ll_ua] + ([dict get $cell i_rep_fast_ua] - [dict get $cell i_rep_ll_ua]) * [dict get $dec wk_ll_v] / $vdd}]]
    puts [format "t_model_ns = %.4f" $t_model]
    puts [format "t_xtor_ns = %.4f" $t_xtor]
    puts [format "split_model_bitline_mv = %.1f" [dict get $sv model_bitline_split_mv]]
    puts [format "split_model_mv = %.1f" [dict get $sv model_split_mv]]
    puts [format "split_xtor_mv = %.1f" [dict get $xtor split_mv]]
    puts [format "v_pass_bitline_v = %.4f" [dict get $sense v_pass_bl_v]]
    puts [format "replica_fall_fast_eq_ns = %.4f" $fall_fast]
    puts [format "replica_fall_fast_xtor_ns = %.4f" [dict get $dec t_rwl_det_fast_ns]]
    puts [format "replica_fall_ll_eq_ns = %.4f" $fall_ll]
    puts [format "replica_fall_ll_xtor_ns = %.4f" [dict get $dec t_rwl_det_ll_ns]]
    puts [format "t_sae_model_ns = %.4f" [dict get $sv model_t_sae_ns]]
    puts [format "t_sae_decoder_ns = %.4f" [expr {[dict get $dec t_clk_wlen_ns] + [dict get $dec t_tap_fast_ns]}]]
    puts [format "wk_at_ll_read_v = %.4f" [dict get $dec wk_ll_v]]
    puts [format "vddp_at_rail_rdy_v = %.4f" [dict get $rail vddp_at_rdy_v]]
    puts [format "i_rail_peak_ma = %.3f" [dict get $rail i_rush_ma]]
    foreach k {0 1 2 3 4} {
        puts [format "supply_%d_v = %.4f" $k [dict get $supply v_s${k}_v]]
        puts [format "gate_delay_%d_ns = %.5f" $k [dict get $supply d_s${k}_ns]]
        puts [format "i_cell_%d_ua = %.3f" $k [dict get $cell i_cell_s${k}_ua]]
    }
    dict for {name value} $params {
        puts [format "%s = %.6g" [string tolower $name] $value]
    }
    if {[dict get $xtor bits_correct] != 4} {
        error "the transistor read returned [dict get $xtor bits_correct] of 4 bits right"
    }
    if {[dict get $sv model_fast_tap] != 1} {
        error "the model's read did not use the fast tap"
    }
    if {[dict get $sv model_sense_fail] != 0 || ![regexp -line {^model_q: 0000$} $vvp_text]} {
        error "the model's read of the worst word did not return 0000"
    }
    set err [access_err_pct $t_model $t_xtor]
    puts [format "access_err_pct = %.3f" $err]
}

# Split a flat list of pairs into the list of firsts and the list of seconds
proc model::unpair {pairs} {
    set firsts {}
    set seconds {}
    foreach {a b} $pairs {
        lappend firsts $a
        lappend seconds $b
    }
    return [list $firsts $seconds]
}

# Subcommands for the tests, else the characterisation of the corner in SIGNOFF_CORNER.
proc model::main {argv} {
    set command [lindex $argv 0]
    set args [lrange $argv 1 end]
    switch -- $command {
        figures {
            lassign $args path
            set found [need [figures [read_file $path]] [lrange $args 1 end] $path]
            dict for {name value} $found {
                puts "$name = $value"
            }
        }
        fit {
            lassign $args v_ref
            lassign [unpair [lrange $args 1 end]] splits times
            lassign [fit_resolution $splits $times $v_ref] t_ref tau
            puts [format "t_resolve_ref_ns = %.6g" $t_ref]
            puts [format "tau_sa_ns = %.6g" $tau]
        }
        wk {
            lassign [fit_wk {*}$args] delay tau
            puts [format "t_wk_drv_ns = %.6g" $delay]
            puts [format "tau_wk_ns = %.6g" $tau]
        }
        rail {
            lassign $args path vdd
            puts [format "t_rail_ns = %.6g" [rail_restore [figures [read_file $path]] $vdd $path]]
        }
        error {
            puts [format "access_err_pct = %.3f" [access_err_pct {*}$args]]
        }
        supply {
            lassign $args v0
            lassign [unpair [lrange $args 1 end]] supplies values
            lassign [fit_supply $v0 $supplies $values] slope curve
            puts [format "slope_per_v = %.6g" $slope]
            puts [format "curve_per_v2 = %.6g" $curve]
        }
        replica {
            puts [format "replica_fall_ns = %.6g" [replica_fall {*}$args]]
        }
        cells {
            puts "replica_cells = [replica_cells [lindex $args 0]]"
        }
        worst {
            puts [format "worst = %.6g" [max $args]]
        }
        "" {
            characterise
        }
        default {
            error "unknown subcommand $command"
        }
    }
}

if {[catch {model::main $argv} message]} {
    puts stderr "model_char: $message"
    exit 1
}
