#!/usr/bin/env tclsh
# Datasheet results table
#
#   tclsh scripts/datasheet_table.tcl --run TEXT [--doc doc/datasheet.md] [MACRO_DIR ARRAY_DIR]
#
# Reads report.json and spec/values.csv of the macro's and the drawn array's signoff runs
# (default build/signoff/yellow_doze and build/signoff/yd_array) and writes the table of
# every row at every corner between the marker comments of the datasheet. TEXT names the
# run, for example ".ci/run of commit fc5826a in a clean clone".

package require json
package require csv

set begin_marker "<!-- datasheet_table begin -->"
set end_marker "<!-- datasheet_table end -->"

# Netlist that each row simulates
set sources {
    access_fast extraction
    access_lowleak extraction
    checkerboard {schematic with wire loads}
    read_snm {cell schematic}
    standby_reduction extraction
    standby_reduction_stretch extraction
    wake_to_read {schematic with wire loads}
    wake_retention {schematic with wire loads}
    power_50mhz {schematic with wire loads}
    function_typical {schematic with wire loads}
    function_mismatch {schematic with wire loads}
    model_agreement {model against extraction}
    logic_bench {model around the sequencer, RTL and gate-level}
    logic_reset {sequencer, RTL and gate-level, and the model}
    flow_violations {routed sequencer}
    flow_slack_slow {routed sequencer}
    flow_slack_fast {routed sequencer}
    b2b_reads {schematic with wire loads}
    modes_bits {schematic with wire loads}
    modes_q_hold {schematic with wire loads}
    wake_reads {schematic with wire loads}
    wake_wk_far {schematic with wire loads}
    wake_wk_far_high {schematic with wire loads}
    array_standby_reduction {extraction, array alone}
    macro_standby extraction
    macro_standby_rail extraction
    standby_q_hold extraction
    wake_rail_lead {schematic with wire loads}
    sense_split {schematic with wire loads}
    access_fast_target_tt extraction
    access_fast_target_ss_cold extraction
    access_ratio extraction
}

set table_writer datasheet-table
source [file join [file dirname [info script]] doc_tables.tcl]

# Parse the arguments
set run ""
set doc doc/datasheet.md
set dirs {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        --run { set run [lindex $argv [incr i]] }
        --doc { set doc [lindex $argv [incr i]] }
        default { lappend dirs $word }
    }
}
if {$run eq ""} { fail "usage: tclsh scripts/datasheet_table.tcl --run TEXT \[--doc FILE\] \[MACRO_DIR ARRAY_DIR\]" }
if {[llength $dirs] == 0} { set dirs {build/signoff/yellow_doze build/signoff/yd_array} }
if {[llength $dirs] != 2} { fail "give both folders, the macro's and the array's, or neither" }

# Read one run: items of the spec check, its notes and the values by row
proc read_run {dir} {
    puts "datasheet-table: reading $dir"
    if {[catch {json::json2dict [read_text $dir/report.json]} report]} {
        fail "$dir/report.json is not JSON: $report"
    }
    if {![dict exists $report checks spec items]} { fail "$dir/report.json has no spec check" }
    set notes {}
    if {[dict exists $report checks spec notes]} { set notes [dict get $report checks spec notes] }
    set lines [split [string trim [read_text $dir/spec/values.csv]] "\n"]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        fail "$dir/spec/values.csv does not begin with the header row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "unreadable line in $dir/spec/values.csv: $line"
        }
        dict lappend values [lindex $fields 0] [lrange $fields 1 3]
    }
    return [list [dict get $report checks spec items] $notes $values]
}

# Format a figure with four significant digits
proc figure {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} { return [format %g $value] }
    return $text
}

# Cells of one row: unit, qualifiers and the worst value at each corner and qualifier
proc corner_cells {name entries direction corners} {
    set unit ""
    set qualifiers {}
    set worst {}
    foreach entry $entries {
        lassign $entry where value unit
        set corner [lindex [split $where " "] 0]
        set qualifier [string trim [lindex [split [string range $where [string length $corner] end] ","] 0]]
        if {$qualifier ni $qualifiers} { lappend qualifiers $qualifier }
        set key [list $corner $qualifier]
        if {![dict exists $worst $key]} {
            dict set worst $key $value
        } elseif {$direction eq "min"} {
            dict set worst $key [expr {min([dict get $worst $key], $value)}]
        } elseif {$direction eq "max"} {
            dict set worst $key [expr {max([dict get $worst $key], $value)}]
        } elseif {[dict get $worst $key] != $value} {
            fail "row $name has two values at $where and no limit to pick the worse"
        }
    }
    set cells {}
    foreach corner $corners {
        set parts {}
        foreach qualifier $qualifiers {
            if {[dict exists $worst [list $corner $qualifier]]} {
                lappend parts [figure [dict get $worst [list $corner $qualifier]]]
            }
        }
        lappend cells [join $parts " / "]
    }
    return [list $unit $qualifiers $cells]
}

# Gather the rows of both runs
set runs {}
foreach dir $dirs { lappend runs [read_run $dir] }
set corners {}
foreach run_data $runs {
    dict for {name entries} [lindex $run_data 2] {
        foreach entry $entries {
            set corner [lindex [split [lindex $entry 0] " "] 0]
            if {$corner ni $corners} { lappend corners $corner }
        }
    }
}

set table {}
set seen {}
foreach run_data $runs {
    lassign $run_data items notes values
    set rows {}
    foreach item $items {
        set name [dict get $item name]
        if {$name eq "corners"} { continue }
        set limit ""
        regexp {\((at (?:most|least) [^)]*)\)} [dict get $item text] -> limit
        if {[dict exists $item pending]} {
            set state pending
        } else {
            set state [dict get {pass met fail missed} [dict get $item status]]
        }
        lappend rows [list $name $limit $state]
    }

    # Stretch rows are printed in the notes, not as items
    foreach note $notes {
        if {[regexp {^stretch row (\S+), [^:]*: .*\((at (?:most|least) [^)]*)\)} $note -> name limit]} {
            lappend rows [list $name "$limit (stretch)" printed]
        }
    }

    foreach row $rows {
        lassign $row name limit state
        if {![dict exists $sources $name]} { fail "no source known for row $name" }
        lappend seen $name
        if {$state eq "pending"} {
            lappend table [list $name "" [dict get $sources $name] [lrepeat [llength $corners] ""] "pending"]
            continue
        }
        if {![dict exists $values $name]} { fail "row $name has no figure in values.csv" }
        set direction ""
        if {[string match "at least*" $limit]} { set direction min }
        if {[string match "at most*" $limit]} { set direction max }
        lassign [corner_cells $name [dict get $values $name] $direction $corners] unit qualifiers cells
        set label "$name ($unit)"
        if {[join $qualifiers ""] ne ""} { append label ", [join $qualifiers { / }]" }
        lappend table [list $label $limit [dict get $sources $name] $cells $state]
    }
}
foreach name [dict keys $sources] {
    if {$name ni $seen} { fail "row $name is missing from the reports" }
}

# Write the table between the markers
set names [lmap dir $dirs { report_name $dir }]
set lines [list "Generated by scripts/datasheet_table.tcl from the signoff reports [join $names { and }] ($run); do not edit." ""]
lappend lines "| row | limit | source | [join $corners { | }] | status |"
lappend lines "|[string repeat {---|} [expr {[llength $corners] + 4}]]"
foreach row $table {
    lassign $row label limit source cells state
    lappend lines "| $label | $limit | $source | [join $cells { | }] | $state |"
}
write_between_markers $doc $begin_marker $end_marker $lines
puts "datasheet-table: wrote [llength $table] rows at [llength $corners] corners into $doc"
