# Supply meters in the channel top

source [file join [file dirname [info script]] netlist.tcl]

namespace eval supply {}

# Ports of a subcircuit in a netlist, lower case
proc supply::ports {text subckt} {
    foreach line [netlist::join_lines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] eq ".subckt" &&
                [string equal -nocase [lindex $tokens 1] $subckt]} {
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first "=" $token] >= 0} {
                    break
                }
                lappend ports [string tolower $token]
            }
            return $ports
        }
    }
    error "no subcircuit $subckt was found in the netlist"
}

# Give each listed block of the subcircuit top its own supply net, fed from
# vdd through a 0 V source named vsupply_BLOCK, so that the source's current
# is the block's supply current. The cells' netlist gives each block's
# ports. A block without a vdd port is returned in unpowered. Fails when a
# block has no instance or more than one, when its vdd port is not on vdd,
# and when anything else in the top is on vdd, because then the meters
# would not add up to the supply current.
proc supply::meter {text top cells blocks} {
    set powered {}
    set unpowered {}
    set positions [dict create]
    foreach block $blocks {
        set index [lsearch -exact [supply::ports $cells $block] vdd]
        if {$index < 0} {
            lappend unpowered $block
        } else {
            dict set positions $block $index
        }
    }

    set out {}
    set inside 0
    set seen 0
    set found [dict create]
    foreach line [netlist::join_lines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $tokens 1] $top]} {
            set inside 1
            set seen 1
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || $first eq "" || [string index $first 0] in {* . $ ;}} {
            lappend out $line
            continue
        }

        set nodes [string tolower [netlist::nodes $tokens]]
        set cell [string tolower [lindex $tokens [expr {[llength $nodes] + 1}]]]
        if {[string index $first 0] eq "x" && $cell in $blocks} {
            if {[dict exists $found $cell]} {
                error "block $cell has more than one instance in $top: [dict get $found $cell] and [lindex $tokens 0]"
            }
            dict set found $cell [lindex $tokens 0]
            if {[dict exists $positions $cell]} {
                set index [dict get $positions $cell]
                if {[lindex $nodes $index] ne "vdd"} {
                    error "instance [lindex $tokens 0] of $cell has '[lindex $nodes $index]' on its vdd port, not vdd"
                }
                lset tokens [expr {$index + 1}] vdd_$cell
                lappend out [join $tokens " "] "Vsupply_$cell vdd vdd_$cell 0"
                lappend powered $cell
                continue
            }
        } elseif {"vdd" in $nodes} {
            error "[lindex $tokens 0] in $top is on vdd but is none of the metered blocks"
        }
        lappend out $line
    }
    if {!$seen} {
        error "no subcircuit $top was found in the channel netlist"
    }
    foreach block $blocks {
        if {![dict exists $found $block]} {
            error "block $block has no instance in $top"
        }
    }
    return [dict create text [join $out "\n"] powered $powered unpowered $unpowered]
}
