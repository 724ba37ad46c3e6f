#!/usr/bin/env tclsh
# yd_seq logic bench and reset test

set root [pwd]

proc fail {message} {
    puts stderr "run_logic: $message"
    exit 1
}

# Return the figures that one simulation log prints as "name = count", requiring each of
# names and at least one check. Anything else in the form of a figure is an error.
proc read_summary {path names checks_name} {
    if {![file readable $path]} {
        error "missing log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {![string match "* = *" $line]} {
            continue
        }
        if {![regexp {^([a-z_]+) = (\d+)$} [string trim $line] -> name value]} {
            error "unparsed line in $path: $line"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice in $path"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in $path"
        }
    }
    if {[dict get $figures $checks_name] == 0} {
        error "no checks made in $path"
    }
    return $figures
}

# Sum the four runs into the bench's figures: failed checks of both benches and known
# outputs that reset did not clear are failures, unknown outputs are counted apart.
proc total_figures {work} {
    set totals [dict create checks 0 failures 0 reset_unknowns 0]
    set figures [dict create]
    foreach variant {rtl gate} {
        set bench [read_summary [file join $work ${variant}_bench.log] {checks failures} checks]
        set reset [read_summary [file join $work ${variant}_reset.log] \
            {reset_checks reset_unknowns reset_q_unknowns reset_wrong} reset_checks]
        dict set figures ${variant}_checks [dict get $bench checks]
        dict set figures ${variant}_failures [dict get $bench failures]
        dict set figures ${variant}_reset_checks [dict get $reset reset_checks]
        dict set figures ${variant}_reset_unknowns [dict get $reset reset_unknowns]
        dict set figures ${variant}_reset_wrong [dict get $reset reset_wrong]
        dict set figures ${variant}_reset_q_unknowns [dict get $reset reset_q_unknowns]
        dict incr totals checks [expr {[dict get $bench checks] + [dict get $reset reset_checks]}]
        dict incr totals failures [expr {[dict get $bench failures] + [dict get $reset reset_wrong]}]
        dict incr totals reset_unknowns [dict get $reset reset_unknowns]
    }
    return [dict merge $figures $totals]
}

proc print_figures {figures} {
    foreach name [dict keys $figures] {
        puts "$name = [dict get $figures $name]"
    }
}

# Read back finished runs (used by the tests)
if {[lindex $argv 0] eq "--read"} {
    if {[catch {total_figures [lindex $argv 1]} figures]} {
        fail $figures
    }
    print_figures $figures
    exit 0
}

# Check tools and sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set model [list model/params/tt.sv model/yd_macro.sv]
set kit_cells [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
foreach path [concat $model $kit_cells rtl/yd_seq.sv build/seq/yd_seq.v] {
    if {![file readable $path]} {
        fail "missing $path"
    }
}

# Work in the run's own folder
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join $::env(SIGNOFF_DIR) logic]
} else {
    set work [file join $root build logic]
}
file delete -force $work
file mkdir $work

# Compile and run each bench on the RTL and on the synthesised netlist
set sequencers [dict create \
    rtl [list {} rtl/yd_seq.sv] \
    gate [list {-DFUNCTIONAL -DUNIT_DELAY=} [concat $kit_cells build/seq/yd_seq.v]]]
set benches [dict create bench {yd_macro_tb verif/yd_macro_tb.sv} \
    reset {yd_reset_tb verif/yd_reset_tb.sv}]
foreach variant {rtl gate} {
    lassign [dict get $sequencers $variant] defines sources
    foreach bench {bench reset} {
        lassign [dict get $benches $bench] top testbench
        set name ${variant}_$bench
        set image [file join $work $name.vvp]
        set log [file join $work $name.log]
        puts "run_logic: $top on the [expr {$variant eq "rtl" ? "RTL" : "gate-level"}] sequencer"
        if {[catch {exec iverilog -g2012 {*}$defines -s $top -o $image \
                {*}$model {*}$sources $testbench >& [file join $work $name.compile.log]}]} {
            fail "$name did not compile, see [file join $work $name.compile.log]"
        }
        if {[catch {exec vvp -n $image >& $log}]} {
            fail "$name did not finish, see $log"
        }
    }
}

# Show the first misses of each run
foreach log [lsort [glob -directory $work *.log]] {
    set channel [open $log r]
    set shown 0
    while {[gets $channel line] >= 0 && $shown < 10} {
        if {[regexp {^(FAIL|UNKNOWN|NOT RESET)} $line]} {
            puts "  [file rootname [file tail $log]]: $line"
            incr shown
        }
    }
    close $channel
}

# Print the figures
if {[catch {total_figures $work} figures]} {
    fail $figures
}
print_figures $figures
