# Netlist reading

namespace eval netlist {}

# Join SPICE continuation lines so that each element stands on one line
proc netlist::join_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines] > 0} {
            set last [lindex $lines end]
            lset lines end "$last [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Node list of an instance line: the tokens after the name and before the
# model or subcircuit name, which is the last token without '='
proc netlist::nodes {tokens} {
    set body [lrange $tokens 1 end]
    set end [llength $body]
    for {set i 0} {$i < [llength $body]} {incr i} {
        if {[string first "=" [lindex $body $i]] >= 0} {
            set end $i
            break
        }
    }
    return [lrange $body 0 [expr {$end - 2}]]
}

# Find a MOS inside a subcircuit by its model and the nets on its terminals
# (a dict of drain, gate, source and optionally bulk). An extracted netlist
# writes one line for each finger, so every match on the same nets, bulk and
# length is taken as a finger of one device; matches that differ in length
# or bulk are more than one device, and fail. Returns a list of dicts with
# the instance and its pin numbers.
proc netlist::find_device {text subckt model terminals} {
    set positions {drain 1 gate 2 source 3 bulk 4}
    foreach terminal [dict keys $terminals] {
        if {![dict exists $positions $terminal]} {
            error "device pattern has terminal '$terminal', not one of drain, gate, source, bulk"
        }
    }
    set described {}
    dict for {terminal net} $terminals {
        lappend described "$terminal $net"
    }
    set pattern "$model ([join $described {, }])"

    set inside 0
    set seen 0
    set matches {}
    foreach line [netlist::join_lines $text] {
        # take "w = 1u" as one parameter
        regsub -all {\s*=\s*} $line "=" line
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $tokens 1] $subckt]} {
            set inside 1
            set seen 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] in {* . $ ;}} {
            continue
        }
        set nodes [netlist::nodes $tokens]
        set name [lindex $tokens [expr {[llength $nodes] + 1}]]
        if {[llength $nodes] != 4 || ![string equal -nocase $name $model]} {
            continue
        }
        set length ""
        foreach token $tokens {
            if {[regexp -nocase {^l=(\S+)$} $token -> length]} {
                break
            }
        }

        # try drain and source as written, then swapped
        foreach order {{drain 1 gate 2 source 3 bulk 4} {drain 3 gate 2 source 1 bulk 4}} {
            set match 1
            dict for {terminal net} $terminals {
                set pin [dict get $order $terminal]
                if {![string equal -nocase [lindex $nodes [expr {$pin - 1}]] $net]} {
                    set match 0
                    break
                }
            }
            if {$match} {
                lappend matches [dict create instance [lindex $tokens 0] pins $order \
                    length $length bulk [lindex $nodes 3]]
                break
            }
        }
    }
    if {!$seen} {
        error "no subcircuit $subckt was found in the netlist"
    }
    if {[llength $matches] == 0} {
        error "subcircuit $subckt has no device $pattern"
    }
    set first [lindex $matches 0]
    foreach match $matches {
        if {[dict get $match length] ne [dict get $first length] ||
                ![string equal -nocase [dict get $match bulk] [dict get $first bulk]]} {
            set names {}
            foreach other $matches {
                lappend names "[dict get $other instance] (l=[dict get $other length], bulk [dict get $other bulk])"
            }
            error "subcircuit $subckt has [llength $matches] devices $pattern that differ in length or bulk, so the pattern names more than one device: [join $names {, }]"
        }
    }
    return $matches
}

# Read a list of whitespace-separated rows, each with the given number of
# fields; blank lines and lines starting with '#' are skipped
proc netlist::read_rows {path fields what} {
    set channel [open $path r]
    set rows {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != $fields} {
            close $channel
            error "$what $path: '$line' needs $fields fields"
        }
        lappend rows $line
    }
    close $channel
    if {$rows eq ""} {
        error "$what $path names no entry"
    }
    return $rows
}
