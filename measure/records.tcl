# Readers of run records

namespace eval records {}

proc records::text {path what} {
    if {![file exists $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Split one line of comma-separated fields. No field of these records holds
# a comma or a quote.
proc records::fields {line} {
    if {[string first "\"" $line] >= 0} {
        error "quoted field"
    }
    return [lmap field [split $line ","] {string trim $field}]
}

# Read a CSV file whose header must be exactly the given column names.
# Every column holds a number except those named in words. Returns a list
# of rows, each a dict by column name.
proc records::csv {path header {words {}} {what "record"}} {
    set rows {}
    set lineNumber 0
    set seenHeader 0
    foreach line [split [records::text $path $what] "\n"] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {records::fields $line} fields]} {
            error "$what $path, line $lineNumber: $fields"
        }
        if {!$seenHeader} {
            if {$fields ne $header} {
                error "$what $path has the header '[join $fields ,]', not '[join $header ,]'"
            }
            set seenHeader 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$what $path, line $lineNumber: [llength $fields] fields where the header has [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields {
            if {$name ni $words && ![string is double -strict $value]} {
                error "$what $path, line $lineNumber: $name is '$value', not a number"
            }
            if {$value eq ""} {
                error "$what $path, line $lineNumber: $name is empty"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {!$seenHeader} {
        error "$what $path is empty"
    }
    if {[llength $rows] == 0} {
        error "$what $path has a header and no rows"
    }
    return $rows
}

# The values of one row of signoff's values.csv at one place (a corner, or
# "typical sample 3"), as a list. Fails when there are none.
proc records::row {values row where {path values.csv}} {
    set found {}
    foreach entry $values {
        if {[dict get $entry row] eq $row && [dict get $entry where] eq $where} {
            lappend found [dict get $entry value]
        }
    }
    if {[llength $found] == 0} {
        error "$path has no row $row at $where"
    }
    return $found
}

# Unit of a row of values.csv, the same at every place
proc records::unit {values row {path values.csv}} {
    set units {}
    foreach entry $values {
        if {[dict get $entry row] eq $row && [dict get $entry unit] ni $units} {
            lappend units [dict get $entry unit]
        }
    }
    if {[llength $units] != 1} {
        error "$path has [llength $units] units for row $row: '[join $units {', '}]'"
    }
    return [lindex $units 0]
}

# Read the "name = value" lines of a log into a dict of lists, one value a
# line. Every such line must hold a number, except for the names in words.
# Fails when a required name is missing.
proc records::figures {path required {words {}} {what "log"}} {
    set figures [dict create]
    set lineNumber 0
    foreach line [split [records::text $path $what] "\n"] {
        incr lineNumber
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.()]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$value eq "" || [llength $value] != 1} {
            error "$what $path, line $lineNumber: '[string trim $line]' does not hold one value"
        }
        if {$name ni $words && ![string is double -strict $value]} {
            error "$what $path, line $lineNumber: $name is '$value', not a number"
        }
        dict lappend figures $name $value
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "$what $path has no figure $name"
        }
    }
    return $figures
}

# One figure of a dict from records::figures, which must appear exactly once
proc records::one {figures name {path log}} {
    if {![dict exists $figures $name]} {
        error "$path has no figure $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "$path gives $name [llength $values] times"
    }
    return [lindex $values 0]
}
