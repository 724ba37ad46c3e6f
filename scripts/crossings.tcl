#!/usr/bin/env tclsh
# Crossings run of the benches

# Defaults
set config benches/crossings.toml
set macro_benches {read b2b pattern}
set block_benches {decoder periph periph_offset}
set bench_samples {periph_offset 5}
set macro_jobs 2
set total_jobs 4
set out_root build/crossings
set report doc/crossings.md

proc usage {} {
    puts stderr "usage: tclsh scripts/crossings.tcl ?--config FILE? ?--macro-jobs N? ?--jobs N?\
        ?--macro-benches LIST? ?--block-benches LIST? ?--samples {BENCH N ...}? ?--corners LIST?\
        ?--out DIR? ?--report FILE?"
    exit 2
}

# Read options
set only_corners {}
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    switch -- $key {
        --config        { set config $value }
        --macro-jobs    { set macro_jobs $value }
        --jobs          { set total_jobs $value }
        --macro-benches { set macro_benches $value }
        --block-benches { set block_benches $value }
        --samples       { set bench_samples $value }
        --corners       { set only_corners $value }
        --out           { set out_root $value }
        --report        { set report $value }
        default         usage
    }
}
if {[llength $bench_samples] % 2} usage
if {![string is integer -strict $macro_jobs] || $macro_jobs < 1
        || ![string is integer -strict $total_jobs] || $total_jobs < $macro_jobs} {
    puts stderr "crossings: --macro-jobs must be at least 1 and --jobs at least --macro-jobs"
    exit 2
}

# Read the corners of the configuration
# Only the configuration's own [[corner]] tables are read, not those of a file it includes,
# so the locked and block-bench corners stay out of the run.
proc read_corners {path} {
    set corners {}
    set current {}
    set in_corner 0
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {$in_corner} { lappend corners $current }
            set in_corner [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {$in_corner} {
            if {![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
                error "unparsed line in a corner of $path: $line"
            }
            dict set current $key $value
        }
    }
    if {$in_corner} { lappend corners $current }
    return $corners
}

set corners [read_corners $config]
if {$only_corners ne ""} {
    set corners [lmap c $corners {
        if {[dict get $c name] ni $only_corners} continue
        set c
    }]
}
if {[llength $corners] == 0} {
    puts stderr "crossings: no corner to run in $config"
    exit 1
}
set corner_names [lmap c $corners {dict get $c name}]

# Queue the runs
# Whole-macro runs go first, so that the long ones set the pace and the short block runs
# fill the remaining slots.
set queue {}
foreach bench $macro_benches {
    foreach corner $corner_names { lappend queue [list $bench $corner macro] }
}
foreach bench $block_benches {
    foreach corner $corner_names { lappend queue [list $bench $corner block] }
}
set total_runs [llength $queue]
set running_macro 0
set running_all 0
set finished 0
array set result {}

# Start one run
proc start_run {bench corner kind} {
    global config out_root running_macro running_all result bench_samples
    set dir $out_root/$bench/$corner
    file mkdir $dir
    set command [list signoff sim $config $bench --corner $corner --out $dir -j 1]
    if {[dict exists $bench_samples $bench]} {
        lappend command --samples [dict get $bench_samples $bench]
    }
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0 -buffering line
    set key $bench,$corner
    set result($key,output) ""
    set result($key,start) [clock milliseconds]
    set result($key,dir) $dir
    fileevent $channel readable [list collect $channel $bench $corner $kind]
    incr running_all
    if {$kind eq "macro"} { incr running_macro }
    puts "crossings: start $bench at $corner ($running_macro macro, $running_all in all running)"
    flush stdout
}

# Fill the free slots
proc schedule {} {
    global queue macro_jobs total_jobs running_macro running_all
    set waiting {}
    foreach job $queue {
        lassign $job bench corner kind
        set free [expr {$running_all < $total_jobs
                        && ($kind ne "macro" || $running_macro < $macro_jobs)}]
        if {$free} {
            start_run $bench $corner $kind
        } else {
            lappend waiting $job
        }
    }
    set queue $waiting
}

# Collect the output of a run
proc collect {channel bench corner kind} {
    global result running_macro running_all finished total_runs queue done
    set key $bench,$corner
    append result($key,output) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
            append result($key,output) "\n$message"
        }
    }
    set result($key,code) $code
    set log [open $result($key,dir)/signoff.log w]
    puts -nonewline $log $result($key,output)
    close $log
    set result($key,seconds) [expr {([clock milliseconds] - $result($key,start)) / 1000.0}]
    parse_run $bench $corner
    incr running_all -1
    if {$kind eq "macro"} { incr running_macro -1 }
    incr finished

    set verdict [expr {[llength $result($key,failures)] ? "FAILED" : "ok"}]
    puts [format "crossings: %s at %s %s in %.0f s (%d of %d done)" \
        $bench $corner $verdict $result($key,seconds) $finished $total_runs]
    foreach failure $result($key,failures) { puts "crossings:   $failure" }
    flush stdout

    schedule
    if {$finished == $total_runs} { set done 1 }
}

# Read the figures of one ngspice log
# The bench's own figures are its echo lines, exactly "name = value"; the measure lines of
# ngspice pad the name and trail trig, targ or at values, so they are not taken.
proc read_figures {log label failures_name} {
    upvar $failures_name failures
    set figures {}
    if {![file exists $log]} {
        lappend failures "no ngspice log for $label ($log)"
        return $figures
    }
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
            if {![string is double -strict $value]} {
                lappend failures "$label: figure $name printed as $value"
            }
        }
    }
    close $channel
    if {[dict size $figures] == 0} {
        lappend failures "$label: the bench printed no figure"
    }
    return $figures
}

# Read the figures and rows of a run
proc parse_run {bench corner} {
    global result bench_samples
    set key $bench,$corner
    set failures {}
    if {$result($key,code) != 0} {
        lappend failures "signoff sim exited with status $result($key,code)"
    }
    # Nominal run, absent where the bench's rows are judged on mismatch samples
    set count [expr {[dict exists $bench_samples $bench] ? [dict get $bench_samples $bench] : 0}]
    set nominal $result($key,dir)/spec/$bench/$corner/run.log
    if {$count > 0 && ![file exists $nominal]} {
        set figures {}
    } else {
        set figures [read_figures $nominal "nominal run" failures]
    }

    # Mismatch samples, each with its own figures
    set sample_figures {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set log $result($key,dir)/spec/$bench/${corner}_sample_$sample/run.log
        dict for {name values} [read_figures $log "sample $sample" failures] {
            dict lappend sample_figures $name [lindex $values end]
        }
    }

    set rows {}
    foreach line [split $result($key,output) \n] {
        if {![string match "row *" $line]} continue
        if {[regexp {^row ([^,]+), ([^:]+): (.*) \(([^)]*)\) at (\S+)$} $line \
                -> row status value limit where]} {
            set value [string trim $value]
        } elseif {[regexp {^row ([^,]+), ([^:]+): (.*)$} $line -> row status value]} {
            set limit ""
        } else {
            lappend failures "unparsed row line: $line"
            continue
        }
        dict set rows $row [list $status $value $limit]
        if {![string match "met*" $status]} {
            lappend failures [expr {$limit eq "" ? "row $row $status: $value"
                                    : "row $row $status: $value ($limit)"}]
        }
    }
    foreach line [split $result($key,output) \n] {
        if {[string match "row *" $line] || [string match "$bench $corner*: *" $line]} continue
        if {[regexp -nocase {error|fail|time-out|timed out|void} $line]} {
            lappend failures "signoff: [string trim $line]"
        }
    }

    set result($key,figures) $figures
    set result($key,sample_figures) $sample_figures
    set result($key,rows) $rows
    set result($key,failures) $failures
}

# Name the tree that runs
set commit [string trim [exec git rev-parse --short HEAD]]
set tree_state [expr {[string trim [exec git status --porcelain --untracked-files=no]] eq ""
                      ? "clean" : "with uncommitted changes"}]

# Run everything
puts "crossings: $total_runs runs of [llength $corner_names] crossings from $config,\
    $macro_jobs whole-macro and $total_jobs runs in all at once"
flush stdout
set run_start [clock seconds]
schedule
vwait done
set run_seconds [expr {[clock seconds] - $run_start}]

set run_date [clock format $run_start -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# Table helpers
proc table_row {cells} { return "| [join $cells { | }] |" }
proc table_rule {count} { return "|[string repeat {---|} $count]" }

# Write the report
set lines {}
lappend lines "# yellow-doze crossings" ""
lappend lines "This page is generated by scripts/crossings.tcl through `make crossings`.\
    Change the script or benches/crossings.toml and run it again rather than editing this page."
lappend lines ""
if {[llength $block_benches]} {
    set ran "The whole-macro benches ([join $macro_benches {, }]) and the block benches\
        ([join $block_benches {, }]) ran"
} else {
    set ran "The whole-macro benches ([join $macro_benches {, }]) ran, and no block bench,"
}
lappend lines "$ran once at each crossing below, through\
    `signoff sim $config BENCH --corner CROSSING`. A bench that places the array (read,\
    through yd_macro) simulates the drawn array's capacitance-only extraction; the others\
    place the array schematic with estimated wire loads or the blocks' schematics. The run started $run_date on commit\
    $commit ($tree_state) and took $run_seconds s with $macro_jobs\
    whole-macro runs and $total_jobs runs in all at once. Wall times are per run, including\
    the netlist expansion."
lappend lines ""

lappend lines "## Crossings" ""
lappend lines [table_row {crossing process "supply (V)" "temperature (C)" "resistors and capacitors"}]
lappend lines [table_rule 5]
foreach c $corners {
    set rc [expr {[dict exists $c res] ? "[dict get $c res] R, [dict get $c cap] C" : "typical"}]
    lappend lines [table_row [list [dict get $c name] [dict get $c process] \
        [dict get $c vdd] [dict get $c temp] $rc]]
}
lappend lines ""

# Rows table
set row_names {}
set row_limits [dict create]
foreach bench [concat $macro_benches $block_benches] {
    foreach corner $corner_names {
        if {![info exists result($bench,$corner,rows)]} continue
        dict for {row entry} $result($bench,$corner,rows) {
            if {$row ni $row_names} { lappend row_names $row }
            if {[lindex $entry 2] ne "" || ![dict exists $row_limits $row]} {
                dict set row_limits $row [lindex $entry 2]
            }
        }
    }
}
lappend lines "## Rows" ""
lappend lines "The macro rows hold the specification's limits, the block rows the design targets\
    of the block benches. A value in bold misses its row or could not be judged, and\
    signoff's words stand beside it."
lappend lines ""
lappend lines [table_row [concat row limit $corner_names]]
lappend lines [table_rule [expr {[llength $corner_names] + 2}]]
foreach row $row_names {
    set cells [list $row [dict get $row_limits $row]]
    foreach corner $corner_names {
        set cell "not printed"
        foreach bench [concat $macro_benches $block_benches] {
            if {[info exists result($bench,$corner,rows)]
                    && [dict exists $result($bench,$corner,rows) $row]} {
                lassign [dict get $result($bench,$corner,rows) $row] status value
                set cell [expr {[string match "met*" $status] ? $value : "**$value** ($status)"}]
            }
        }
        lappend cells $cell
    }
    lappend lines [table_row $cells]
}
lappend lines ""

# Failures list
lappend lines "## Failures" ""
set failure_count 0
foreach bench [concat $macro_benches $block_benches] {
    foreach corner $corner_names {
        foreach failure $result($bench,$corner,failures) {
            lappend lines "- $bench at $corner: $failure"
            incr failure_count
        }
    }
}
if {$failure_count == 0} { lappend lines "Every run printed its figures and met every row." }
lappend lines ""

# Figures of each bench
lappend lines "## Figures" ""
lappend lines "Every figure that each bench printed, as printed. A figure printed more than once\
    shows each value in order. The rows are judged on the nominal run, or on the mismatch\
    samples where a row has them."
foreach {bench count} $bench_samples {
    if {$bench ni [concat $macro_benches $block_benches]} continue
    lappend lines "" "$bench ran $count mismatch samples (fixed seeds 1 to $count) at each\
        crossing, and each sample's figures are listed. Where the bench's rows are judged on\
        mismatch samples, signoff makes no nominal run, and its figures read \"not printed\"."
}
foreach bench [concat $macro_benches $block_benches] {
    lappend lines "" "### $bench" ""
    lappend lines [table_row [concat figure $corner_names]]
    lappend lines [table_rule [expr {[llength $corner_names] + 1}]]
    set names {}
    foreach corner $corner_names {
        foreach name [concat [dict keys $result($bench,$corner,figures)] \
                [dict keys $result($bench,$corner,sample_figures)]] {
            if {$name ni $names} { lappend names $name }
        }
    }
    foreach name $names {
        set cells [list $name]
        foreach corner $corner_names {
            set figures $result($bench,$corner,figures)
            lappend cells [expr {[dict exists $figures $name]
                                 ? [join [dict get $figures $name] ", "] : "not printed"}]
        }
        lappend lines [table_row $cells]
    }
    if {[dict exists $bench_samples $bench]} {
        set count [dict get $bench_samples $bench]
        foreach name $names {
            set cells [list "$name, samples 1 to $count"]
            foreach corner $corner_names {
                set figures $result($bench,$corner,sample_figures)
                lappend cells [expr {[dict exists $figures $name]
                                     ? [join [dict get $figures $name] ", "] : "not printed"}]
            }
            lappend lines [table_row $cells]
        }
    }
    set cells [list "wall time (s)"]
    foreach corner $corner_names {
        lappend cells [format %.0f $result($bench,$corner,seconds)]
    }
    lappend lines [table_row $cells]
    set cells [list "run"]
    foreach corner $corner_names {
        lappend cells [expr {[llength $result($bench,$corner,failures)] ? "**failed**" : "ok"}]
    }
    lappend lines [table_row $cells]
}

set channel [open $report w]
puts $channel [join $lines \n]
close $channel
puts "crossings: wrote $report ($failure_count failures, $run_seconds s)"
exit [expr {$failure_count ? 1 : 0}]
