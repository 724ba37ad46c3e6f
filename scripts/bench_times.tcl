#!/usr/bin/env tclsh
# Bench wall times of a signoff run
#
#   tclsh scripts/bench_times.tcl build/signoff/yellow_doze
#
# A run's wall time is from signoff writing its deck (run.sp) to ngspice's last line in
# run.log; a command bench's, from its command line (command.log.cmd) to the last line
# of command.log. Macro cycles are the rising edges of the CLK source of a deck that places the
# whole macro; other decks (block and cell benches) print a dash.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/bench_times.tcl SIGNOFF_OUTPUT_FOLDER"
    exit 2
}
set root [lindex $argv 0]

# Count the rising edges of the CLK source
proc clock_edges {deck} {
    set channel [open $deck]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase {^X\S*\s.*\syd_macro(_wl)?\s*$} $text]} {
        return ""
    }
    if {![regexp -line -nocase {^Vclk\s+\S+\s+\S+\s+PWL\((.*)\)} $text -> points]} {
        return ""
    }
    set edges 0
    set last ""
    foreach {time value} $points {
        if {$last eq "0" && $value ne "0"} { incr edges }
        set last $value
    }
    return $edges
}

# Find every run folder: spec/BENCH/RUN/run.sp, or command.log.cmd for a command bench
set runs [lsort [concat [glob -nocomplain -directory $root -type f spec/*/*/run.sp] \
    [glob -nocomplain -directory $root -type f spec/*/*/command.log.cmd]]]
if {[llength $runs] == 0} {
    puts stderr "bench-times: no run found under $root/spec"
    exit 1
}

# Print one line a run and one a bench
puts [format "%-14s %-34s %8s %7s %9s" bench run "wall s" cycles "s/cycle"]
set missing 0
foreach deck $runs {
    set folder [file dirname $deck]
    set run [file tail $folder]
    set bench [file tail [file dirname $folder]]
    set command [expr {[file tail $deck] eq "command.log.cmd"}]
    set log [file join $folder [expr {$command ? "command.log" : "run.log"}]]
    if {![file exists $log]} {
        puts [format "%-14s %-34s %8s" $bench $run "no log"]
        incr missing
        continue
    }
    set wall [expr {[file mtime $log] - [file mtime $deck]}]
    set cycles [expr {$command ? "" : [clock_edges $deck]}]
    set per [expr {$cycles eq "" || $cycles == 0 ? "-" : [format %.1f [expr {double($wall) / $cycles}]]}]
    puts [format "%-14s %-34s %8d %7s %9s" $bench $run $wall [expr {$cycles eq "" ? "-" : $cycles}] $per]
    dict incr total $bench $wall
    dict lappend longest $bench $wall
}
puts ""
puts [format "%-14s %12s %12s" bench "sum of runs" "longest run"]
foreach bench [lsort [dict keys $total]] {
    puts [format "%-14s %10d s %10d s" $bench [dict get $total $bench] [tcl::mathfunc::max {*}[dict get $longest $bench]]]
}
if {$missing} {
    puts stderr "bench-times: $missing runs left no log"
    exit 1
}
