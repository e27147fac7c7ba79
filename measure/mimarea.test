# MIM area tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] mimarea.tcl]
set cases [file join [file dirname [info script]] .. tests cases]

proc areas {name} {
    mimarea::areas [ngspice::read_file [file join $::cases $name]]
}

proc rounded {areas} {
    dict map {block area} $areas {format %.1f $area}
}

# 100 + 100 um2 in one, 12 um2 in two, none in none
test mimarea-known {plates of known size add up by block} -body {
    rounded [areas mim_cells.spice]
} -result {one 200.0 two 12.0 none 0.0}

test mimarea-channel {the named blocks add up, in either order} -body {
    set areas [areas mim_cells.spice]
    lassign [mimarea::channel $areas {two one}] rows total
    lassign [mimarea::channel $areas {one two}] rows2 total2
    list [format %.1f $total] [format %.1f $total2]
} -result {212.0 212.0}

test mimarea-multiplier {a multiplier counts every copy} -body {
    rounded [mimarea::areas ".subckt m a b\nXC a b cap_cmim w=2u l=5u m=3\n.ends"]
} -result {m 30.0}

test mimarea-value {SPICE suffixes scale their numbers} -body {
    list [mimarea::value 18.25u] [mimarea::value 2meg] [mimarea::value 1.5e-6]
} -result {1.825e-5 2000000.0 1.5e-6}

test mimarea-garbled {a size that is no number fails} -body {
    areas mim_cells_garbled.spice
} -returnCodes error -result "'10x' is not a SPICE number"

test mimarea-no-width {a plate without its width fails} -body {
    mimarea::areas ".subckt m a b\nXC a b cap_cmim l=5u\n.ends"
} -returnCodes error -match glob -result "MIM instance without w:*"

test mimarea-missing-block {a block that no netlist defines fails} -body {
    mimarea::channel [areas mim_cells.spice] {one three}
} -returnCodes error -result "no netlist defines the subcircuit three"

test mimarea-missing-file {a missing netlist fails} -body {
    areas no_such_cells.spice
} -returnCodes error -match glob -result "*does not exist"

cleanupTests
