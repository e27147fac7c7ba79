# Simulator table reader

namespace eval table {}

# Read a table written by ngspice's wrdata (with wr_vecnames) into a dict
# holding names (the header) and rows (lists of numbers). Lines that start
# with '#' are comments.
proc table::read {path {what "data file"}} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set names {}
    set rows {}
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$names eq ""} {
            set names $line
            foreach name $names {
                if {[string is double -strict $name]} {
                    error "$what $path has no header line (line $lineNumber starts with numbers)"
                }
            }
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$what $path, line $lineNumber: [llength $line] columns where the header has [llength $names]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$what $path, line $lineNumber: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {$names eq ""} {
        error "$what $path is empty"
    }
    if {[llength $rows] < 2} {
        error "$what $path holds fewer than two rows of data"
    }
    return [dict create names $names rows $rows]
}

# Return column index of a table as a list
proc table::column {table index} {
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# Read "name = number" lines (ngspice print output) into a dict, and fail
# when one of the required names is missing or not a number
proc table::values {path required {what "value file"}} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "$what $path has no value for $name"
        }
        if {![string is double -strict [dict get $values $name]]} {
            error "$what $path: $name is '[dict get $values $name]', not a number"
        }
    }
    return $values
}
