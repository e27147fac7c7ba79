# Supply meter tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] supply.tcl]
set cases [file join [file dirname [info script]] .. tests cases]

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test supply-ports {ports of a subcircuit are read across a continuation line} -body {
    supply::ports [case supply_cells.spice] net
} -result {a b vss}

test supply-meter {each powered block gets its own supply net and meter, at its own vdd port} -body {
    set result [supply::meter [case supply_top.sp] top [case supply_cells.spice] {amp net ref}]
    set lines {}
    foreach line [split [dict get $result text] "\n"] {
        if {[regexp {^(Xamp|Xref|Vsupply)} $line]} {
            lappend lines $line
        }
    }
    list $lines [dict get $result powered] [dict get $result unpowered]
} -result {{{Xamp in mid vdd_amp vss amp} {Vsupply_amp vdd vdd_amp 0} {Xref vdd_ref vss r ref} {Vsupply_ref vdd vdd_ref 0}} {amp ref} net}

test supply-meter-outside {lines outside the top are left as they are} -body {
    set result [supply::meter [case supply_top.sp] top [case supply_cells.spice] {amp net ref}]
    lindex [split [dict get $result text] "\n"] end-1
} -result {Xtop vdd 0 in out top}

test supply-swapped {a block with vss on its vdd port fails} -body {
    supply::meter [case supply_top_swapped.sp] top [case supply_cells.spice] {amp net ref}
} -returnCodes error -result "instance Xamp of amp has 'vss' on its vdd port, not vdd"

test supply-extra {another element on vdd fails, because the meters would miss its current} -body {
    supply::meter [case supply_top_extra.sp] top [case supply_cells.spice] {amp net ref}
} -returnCodes error -result "Rleak in top is on vdd but is none of the metered blocks"

test supply-twice {a block with two instances fails} -body {
    supply::meter [case supply_top_twice.sp] top [case supply_cells.spice] {amp net ref}
} -returnCodes error -result "block ref has more than one instance in top: Xref and Xref2"

test supply-missing-instance {a listed block without an instance fails} -body {
    supply::meter [case supply_top.sp] top "[case supply_cells.spice]\n.subckt spare vdd vss\n.ends spare" {amp net ref spare}
} -returnCodes error -result "block spare has no instance in top"

test supply-missing-cell {a listed block without a subcircuit fails} -body {
    supply::meter [case supply_top.sp] top [case supply_cells.spice] {amp net ref spare}
} -returnCodes error -result "no subcircuit spare was found in the netlist"

test supply-missing-top {a netlist without the top fails} -body {
    supply::meter [case supply_cells.spice] top [case supply_cells.spice] {amp}
} -returnCodes error -result "no subcircuit top was found in the channel netlist"

cleanupTests
