# Shared procedures of the datasheet table writers

# Stop with a message prefixed by the writer's name ($::table_writer)
proc fail {message} {
    puts stderr "$::table_writer: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Name a signoff folder by its last part, so that the page holds no path of this machine
proc report_name {dir} {
    return [file tail [file normalize $dir]]
}

# Replace what stands between two marker comments of a document with the given lines
proc write_between_markers {doc begin_marker end_marker lines} {
    set text [read_text $doc]
    set first [string first $begin_marker $text]
    set last [string first $end_marker $text]
    if {$first < 0 || $last < $first} { fail "$doc lacks the markers $begin_marker and $end_marker" }
    set text "[string range $text 0 [expr {$first + [string length $begin_marker] - 1}]]\n[join $lines \n]\n[string range $text $last end]"
    set channel [open $doc w]
    puts -nonewline $channel $text
    close $channel
}
