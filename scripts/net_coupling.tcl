# Coupling between nets of an extraction

# Usage: tclsh scripts/net_coupling.tcl EXTRACTED.spice NET:NET ...
# Prints the sum of every capacitor between the two nets of each pair, in fF.
if {[llength $argv] < 2} {
    puts stderr "usage: net_coupling.tcl EXTRACTED.spice NET:NET ..."
    exit 2
}
set netlist [lindex $argv 0]
set pairs [lrange $argv 1 end]

# Scale a SPICE value to farads
proc farads {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)F?$} $value -> number prefix]} {
        if {$prefix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scale [string tolower $prefix]]}]
    }
    error "net_coupling: unreadable capacitor value '$value'"
}

# Sum capacitors by unordered net pair
set channel [open $netlist]
set count 0
set sums [dict create]
while {[gets $channel line] >= 0} {
    if {![regexp -nocase {^c} $line]} { continue }
    lassign $line name a b value
    set key [lsort [list $a $b]]
    if {![dict exists $sums $key]} { dict set sums $key 0.0 }
    dict set sums $key [expr {[dict get $sums $key] + [farads $value]}]
    incr count
}
close $channel
puts "net_coupling: $count capacitors in $netlist"
if {$count == 0} {
    puts stderr "net_coupling: no capacitors in $netlist"
    exit 1
}

# Report each pair asked for
foreach pair $pairs {
    lassign [split $pair :] a b
    set key [lsort [list $a $b]]
    if {![dict exists $sums $key]} {
        puts stderr "net_coupling: no capacitor between $a and $b"
        exit 1
    }
    puts [format "%-16s %-16s %8.4f fF" $a $b [expr {[dict get $sums $key] * 1e15}]]
}
