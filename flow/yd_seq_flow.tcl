#!/usr/bin/env tclsh
# yd_seq place and route

set root [pwd]
set work [file join $root build flow]
set corners {slow fast}

proc fail {message} {
    puts stderr "yd_seq_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the figures of a finished run as a dict. The route log gives the detailed
# router's last violation count and the antenna check's count; each corner's report is
# the one that sta_script writes. Anything missing or unreadable raises an error.
proc read_figures {route_log reports} {
    set text [read_text $route_log]
    set counts [regexp -all -inline {Number of violations = (\d+)\.} $text]
    if {[llength $counts] == 0} {
        error "no violation count in $route_log"
    }
    set drc [lindex $counts end]
    set antenna 0
    foreach kind {net pin} {
        set counts [regexp -all -inline "Found (\\d+) $kind violations\\." $text]
        if {[llength $counts] == 0} {
            error "no antenna $kind count in $route_log"
        }
        incr antenna [lindex $counts end]
    }
    set violations [expr {$drc + $antenna}]

    set figures [dict create route_drc $drc antenna $antenna]
    foreach {corner path} $reports {
        set report [read_text $path]
        set values [dict create]
        foreach line [split $report \n] {
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
                error "unparsed line in $path: $line"
            }
            dict set values $name $value
        }
        foreach name {setup_ns hold_ns slew_violations cap_violations fanout_violations pulse_violations unconstrained} {
            if {![dict exists $values $name]} {
                error "no $name in $path"
            }
            if {![string is double -strict [dict get $values $name]]} {
                error "$name in $path is not a number: [dict get $values $name]"
            }
        }
        foreach name {setup_ns hold_ns} {
            if {abs([dict get $values $name]) > 1e3} {
                error "$name in $path is [dict get $values $name]: no path was timed"
            }
        }
        if {[dict get $values unconstrained] != 0} {
            error "[dict get $values unconstrained] unconstrained endpoints in $path"
        }
        foreach name {slew_violations cap_violations fanout_violations pulse_violations} {
            incr violations [dict get $values $name]
        }
        dict set figures setup_${corner}_ns [dict get $values setup_ns]
        dict set figures hold_${corner}_ns [dict get $values hold_ns]
        dict set figures slack_${corner}_ns [format %.3f \
            [expr {min([dict get $values setup_ns], [dict get $values hold_ns])}]]
    }
    dict set figures violations $violations
    return $figures
}

proc print_figures {figures} {
    foreach name [dict keys $figures] {
        puts "$name = [dict get $figures $name]"
    }
}

# Return the OpenROAD script that times the routed design at one corner, with only that
# corner's Liberty loaded and the extracted parasitics.
proc sta_script {results sdc lib report} {
    return [string map [list @RESULTS@ $results @SDC@ $sdc @LIB@ $lib @REPORT@ $report] {
read_db @RESULTS@/6_final.odb
read_liberty @LIB@
read_sdc @SDC@
read_spef @RESULTS@/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 20 -format end
report_checks -path_delay min -group_path_count 20 -format end
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# count pulse-width misses and unconstrained endpoints from their reports
sta::redirect_string_begin
report_check_types -min_pulse_width -violators
set pulse [regexp -all {VIOLATED} [sta::redirect_string_end]]
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set unconstrained [llength [regexp -all -inline -line {^\s+\S+\s*$} [sta::redirect_string_end]]]

set channel [open @REPORT@ w]
puts $channel "setup_ns = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $channel "hold_ns = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts $channel "slew_violations = [sta::max_slew_violation_count]"
puts $channel "cap_violations = [sta::max_capacitance_violation_count]"
puts $channel "fanout_violations = [sta::max_fanout_violation_count]"
puts $channel "pulse_violations = $pulse"
puts $channel "unconstrained = $unconstrained"
close $channel
}]
}

# Read back a finished run (used by the tests)
if {[lindex $argv 0] eq "--report"} {
    lassign [lrange $argv 1 end] route_log slow_report fast_report
    if {[catch {read_figures $route_log [list slow $slow_report fast $fast_report]} figures]} {
        fail $figures
    }
    print_figures $figures
    exit 0
}

# Check tools and inputs
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        fail "$name is not set to a folder"
    }
}
set netlist [file join $root build seq yd_seq.v]
if {![file readable $netlist]} {
    fail "missing $netlist (run make seq)"
}

# Start from an empty work folder
file delete -force $work
file mkdir $work

# Run the stock flow through the routed and filled design
puts "yd_seq_flow: OpenROAD flow in $work"
set flow_log [file join $work flow.log]
set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] YD_ROOT=$root WORK_HOME=$work \
    NUM_CORES=2 finish >& $flow_log]
if {[catch {exec {*}$command} message]} {
    fail "flow failed, see $flow_log"
}
set platform_path [file join sky130hd yd_seq base]
set results [file join $work results $platform_path]
set logs [file join $work logs $platform_path]
puts "yd_seq_flow: routed, results in $results"

# Time each corner on its own
set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set libs [dict create \
    slow [file join $lib_dir sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib]]
set reports {}
foreach corner $corners {
    set script [file join $work sta_$corner.tcl]
    set report [file join $work sta_$corner.rpt]
    set channel [open $script w]
    puts $channel [sta_script $results [file join $root flow yd_seq.sdc] [dict get $libs $corner] $report]
    close $channel
    puts "yd_seq_flow: timing at the $corner corner"
    if {[catch {exec openroad -exit -no_init -threads 1 $script >& [file join $work sta_$corner.log]}]} {
        fail "timing at the $corner corner failed, see [file join $work sta_$corner.log]"
    }
    lappend reports $corner $report
}

# Print the figures
if {[catch {read_figures [file join $logs 5_2_route.log] $reports} figures]} {
    fail $figures
}
print_figures $figures
