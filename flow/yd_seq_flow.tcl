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
# the one that sta_script writes. A corner's slack is the least of its setup, hold and
# SLEEP setup figures. Anything missing or unreadable raises an error.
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
        foreach name {setup_ns hold_ns sleep_setup_margin_ns slew_violations cap_violations fanout_violations pulse_violations unconstrained} {
            if {![dict exists $values $name]} {
                error "no $name in $path"
            }
            if {![string is double -strict [dict get $values $name]]} {
                error "$name in $path is not a number: [dict get $values $name]"
            }
        }
        foreach name {setup_ns hold_ns sleep_setup_margin_ns} {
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
        dict set figures sleep_setup_margin_${corner}_ns [dict get $values sleep_setup_margin_ns]
        dict set figures slack_${corner}_ns [format %.3f [expr {min([dict get $values setup_ns], \
            [dict get $values hold_ns], [dict get $values sleep_setup_margin_ns])}]]
    }
    dict set figures violations $violations
    return $figures
}

# Physical-only cells that the flow places and no bench simulates, by kind
set physical_kinds {
    fill  {sky130_fd_sc_hd__fill_*}
    tap   {sky130_fd_sc_hd__tapvpwrvgnd_*}
    decap {sky130_fd_sc_hd__decap_* sky130_ef_sc_hd__decap_*}
}

proc physical_kind {cell} {
    foreach {kind patterns} $::physical_kinds {
        foreach pattern $patterns {
            if {[string match $pattern $cell]} {
                return $kind
            }
        }
    }
    return ""
}

# Return the cells of a synthesised Verilog netlist as a dict: instance to a list of its
# cell type and a dict of pin to net.
proc read_verilog_cells {path} {
    set text [regsub -all {/\*.*?\*/} [read_text $path] {}]
    set cells [dict create]
    foreach {-> cell name body} [regexp -all -inline {(sky130_\w+)\s+(\S+)\s*\(([^;]*)\);} $text] {
        set pins [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\(\s*([^\s)]+)\s*\)} $body] {
            dict set pins $pin $net
        }
        dict set cells $name [list $cell $pins]
    }
    if {[dict size $cells] == 0} {
        error "no cell in $path"
    }
    return $cells
}

# Return the cells of a routed DEF in the same form, pins from its NETS section
proc read_def_cells {path} {
    set text [read_text $path]
    if {![regexp {\nCOMPONENTS \d+ ;(.*?)\nEND COMPONENTS} $text -> components]
        || ![regexp {\nNETS \d+ ;(.*?)\nEND NETS} $text -> nets]} {
        error "no COMPONENTS or NETS section in $path"
    }
    set types [dict create]
    set pins [dict create]
    foreach statement [split $components ";"] {
        if {[regexp {^\s*-\s+(\S+)\s+(\S+)} $statement -> name cell]} {
            dict set types $name $cell
            dict set pins $name [dict create]
        }
    }
    foreach statement [split $nets ";"] {
        if {![regexp {^\s*-\s+(\S+)([^+]*)} $statement -> net connections]} {
            continue
        }
        foreach {-> name pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $connections] {
            if {$name eq "PIN"} {
                continue
            }
            if {![dict exists $types $name]} {
                error "net $net in $path names an unknown instance $name"
            }
            if {[dict exists $pins $name $pin]} {
                error "pin $name/$pin is on two nets in $path"
            }
            dict set pins $name $pin $net
        }
    }
    set cells [dict create]
    dict for {name cell} $types {
        dict set cells $name [list $cell [dict get $pins $name]]
    }
    return $cells
}

# Compare the routed cells with the simulated ones: every logic cell must be there with
# the same type and the same net on each pin. Physical-only cells are counted by kind.
proc compare_netlists {simulated_path routed_path} {
    set simulated [read_verilog_cells $simulated_path]
    set routed [read_def_cells $routed_path]
    set differences {}
    set logic 0
    set kinds [dict create]
    foreach {kind patterns} $::physical_kinds {
        dict set kinds $kind 0
    }
    dict for {name entry} $routed {
        lassign $entry cell pins
        set kind [physical_kind $cell]
        if {$kind ne ""} {
            dict incr kinds $kind
            continue
        }
        incr logic
        if {![dict exists $simulated $name]} {
            lappend differences "$name ($cell) is routed but not simulated"
            continue
        }
        lassign [dict get $simulated $name] simulated_cell simulated_pins
        if {$cell ne $simulated_cell} {
            lappend differences "$name is $cell routed, $simulated_cell simulated"
            continue
        }
        foreach pin [lsort -unique [concat [dict keys $pins] [dict keys $simulated_pins]]] {
            set net [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : "nothing"}]
            set simulated_net [expr {[dict exists $simulated_pins $pin] ? [dict get $simulated_pins $pin] : "nothing"}]
            if {$net ne $simulated_net} {
                lappend differences "$name/$pin is on $net routed, $simulated_net simulated"
            }
        }
    }
    dict for {name entry} $simulated {
        if {![dict exists $routed $name]} {
            lappend differences "$name ([lindex $entry 0]) is simulated but not routed"
        }
    }
    foreach line $differences {
        puts "yd_seq_flow: netlist difference: $line"
    }
    set figures [dict create simulated_cells [dict size $simulated] routed_logic_cells $logic]
    dict for {kind count} $kinds {
        dict set figures routed_${kind}_cells $count
    }
    dict set figures netlist_differences [llength $differences]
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
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]

# Time SLEEP and LL arriving at the datasheet's setup, 1 ns before the rising edge. Each
# latch then borrows from its closing edge; the margin is the borrow it has left, negative
# when the input misses the closing edge.
set_input_delay -clock CLK -max [expr {[get_property [get_clocks CLK] period] - 1.0}] \
    [get_ports {SLEEP LL}]
set sleep_margin 1e30
set checked 0
foreach latch [all_registers -level_sensitive -data_pins] {
    set pin [get_full_name $latch]
    sta::redirect_string_begin
    report_checks -path_delay max -from [get_ports {SLEEP LL}] -to [get_pins $pin] -digits 3
    set report [sta::redirect_string_end]
    if {[string match "*No paths found*" $report]} {
        continue
    }
    puts "SLEEP and LL 1 ns before the rising edge, to $pin"
    puts $report
    incr checked
    if {![regexp {max time borrow\s+(-?[0-9.]+)} $report -> most]
        || ![regexp {actual time borrow\s+(-?[0-9.]+)} $report -> actual]} {
        error "no time borrowing reported for $pin"
    }
    set sleep_margin [expr {min($sleep_margin, $most - $actual)}]
}
if {$checked == 0} {
    error "no latch input is timed from SLEEP or LL"
}

set channel [open @REPORT@ w]
puts $channel "setup_ns = [format %.3f $setup]"
puts $channel "hold_ns = [format %.3f $hold]"
puts $channel "sleep_setup_margin_ns = [format %.3f $sleep_margin]"
puts $channel "slew_violations = [sta::max_slew_violation_count]"
puts $channel "cap_violations = [sta::max_capacitance_violation_count]"
puts $channel "fanout_violations = [sta::max_fanout_violation_count]"
puts $channel "pulse_violations = $pulse"
puts $channel "unconstrained = $unconstrained"
close $channel
}]
}

# Read back a finished run, or compare two netlists (used by the tests)
if {[lindex $argv 0] eq "--report"} {
    lassign [lrange $argv 1 end] route_log slow_report fast_report
    if {[catch {read_figures $route_log [list slow $slow_report fast $fast_report]} figures]} {
        fail $figures
    }
    print_figures $figures
    exit 0
}
if {[lindex $argv 0] eq "--compare"} {
    lassign [lrange $argv 1 end] simulated routed
    if {[catch {compare_netlists $simulated $routed} figures]} {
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

# Compare the routed cells with the simulated netlist
if {[catch {compare_netlists $netlist [file join $results 6_final.def]} netlist_figures]} {
    fail $netlist_figures
}

# Print the figures
if {[catch {read_figures [file join $logs 5_2_route.log] $reports} figures]} {
    fail $figures
}
print_figures [dict merge $netlist_figures $figures]
