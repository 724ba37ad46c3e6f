#!/usr/bin/env tclsh
# yd_macro model access against supply

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

proc say {text} {
    puts "model_supply: $text"
    flush stdout
}

source [file join [file dirname [info script]] files.tcl]

# Read every "name = number" line; a line of that form whose value is no number is an error.
proc figures {text where} {
    set found [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S*)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$where: figure $name has no number: '$line'"
        }
        dict set found $name $value
    }
    return $found
}

proc need {found name where} {
    if {![dict exists $found $name]} {
        error "$where printed no $name"
    }
    return [dict get $found $name]
}

# The model's points: the supply testbench on the corner's parameters.
proc model_points {params corner} {
    global root
    if {![file exists $params]} {
        error "no parameters for corner $corner ($params)"
    }
    set build [file join $root build model]
    file mkdir $build
    set sim [file join $build supply_$corner.vvp]
    say "model at $corner"
    exec iverilog -g2012 -o $sim $params [file join $root rtl/yd_seq.sv] \
        [file join $root model/yd_macro.sv] [file join $root model/tb/yd_supply_tb.sv] 2>@stderr
    set found [figures [exec vvp -n $sim 2>@stderr] yd_supply_tb]
    if {[need $found failures yd_supply_tb] != 0} {
        error "the model's reads returned [dict get $found failures] wrong words"
    }
    set points {}
    for {set k 0} {[dict exists $found supply_${k}_v]} {incr k} {
        lappend points [list [dict get $found supply_${k}_v] \
            [need $found t_fast_${k}_ns yd_supply_tb] [need $found t_lowleak_${k}_ns yd_supply_tb]]
    }
    if {[llength $points] < 2} {
        error "the model printed [llength $points] supply points"
    }
    return $points
}

# The transistors' point at one supply: the read bench's run folder of that supply.
proc xtor_point {runs corner vdd} {
    foreach dir [glob -nocomplain -directory [file join $runs spec read] -type d ${corner}_vdd_*] {
        if {![regexp {_vdd_([0-9.]+)$} $dir -> v] || abs($v - $vdd) > 0.001} {
            continue
        }
        set log [file join $dir run.log]
        if {![file exists $log]} {
            error "$log is missing"
        }
        set found [figures [read_file $log] $log]
        if {[need $found bits_correct $log] != 20} {
            error "$log: the read bench returned [dict get $found bits_correct] of 20 bits right"
        }
        return [list [need $found t_fast_ns $log] [need $found t_lowleak_ns $log]]
    }
    error "no read bench run at $corner, $vdd V under $runs"
}

proc error_pct {model xtor} {
    return [expr {100.0 * abs($model - $xtor) / $xtor}]
}

lassign $argv params corner runs out
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/model_supply.tcl PARAMS.sv CORNER READ_RUNS OUT.txt"
    exit 2
}
if {[catch {
    set text "# vdd_v model_fast_ns xtor_fast_ns model_lowleak_ns xtor_lowleak_ns\n"
    set worst 0.0
    foreach p [model_points $params $corner] {
        lassign $p vdd model_fast model_ll
        lassign [xtor_point $runs $corner $vdd] xtor_fast xtor_ll
        set e_fast [error_pct $model_fast $xtor_fast]
        set e_ll [error_pct $model_ll $xtor_ll]
        foreach e [list $e_fast $e_ll] {
            if {$e > $worst} {
                set worst $e
            }
        }
        say [format "%.3f V: fast %.4f ns model, %.4f ns transistors (%.2f%%); low-leakage %.4f ns model, %.4f ns transistors (%.2f%%)" \
            $vdd $model_fast $xtor_fast $e_fast $model_ll $xtor_ll $e_ll]
        append text [format "%.4f %.4f %.4f %.4f %.4f\n" $vdd $model_fast $xtor_fast $model_ll $xtor_ll]
    }
    file mkdir [file dirname $out]
    write_file $out $text
    say "wrote $out"
    puts [format "supply_err_max_pct = %.3f" $worst]
} message]} {
    puts stderr "model_supply: $message"
    exit 1
}
