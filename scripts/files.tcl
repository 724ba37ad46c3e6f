# File helpers of the model scripts

# Read a whole file
proc read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Write a whole file
proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}
