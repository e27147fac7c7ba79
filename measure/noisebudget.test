# Noise budget tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] noisebudget.tcl]
set cases [file join [file dirname [info script]] .. tests cases]

proc budget {name} {
    set record [noisebudget::read [file join $::cases $name]]
    set powers [noisebudget::devices [dict get $record entries]]
    noisebudget::check [dict get $record total] $powers
    return [list $record $powers]
}

proc rounded {rows} {
    return [lmap row $rows {list [lindex $row 0] [format %.2f [lindex $row 1]]}]
}

# 3 uV in M1 and 3.2 and 2.4 uV in Rsh add up to 5 uV, so the split is 36
# and 64 %, and the device totals of 9 uV and 1 mV must be left out
test noisebudget-known-split {a known record splits 36 to 64 by block} -body {
    lassign [budget noise_budget_split.txt] record powers
    rounded [noisebudget::shares $powers noisebudget::block_of]
} -result {{shaper 64.00} {csa 36.00}}

test noisebudget-known-devices {the devices carry their own generators only} -body {
    lassign [budget noise_budget_split.txt] record powers
    rounded [noisebudget::shares $powers noisebudget::device_of]
} -result {{{shaper RSH} 64.00} {{csa M1} 36.00}}

test noisebudget-known-flicker {the flicker share is that of the 1/f generator} -body {
    lassign [budget noise_budget_split.txt] record powers
    format %.2f [noisebudget::flicker [dict get $record entries] $powers]
} -result 23.04

test noisebudget-known-total {the generators add up to the total in quadrature} -body {
    set record [noisebudget::read [file join $cases noise_budget_split.txt]]
    format %.3e [noisebudget::check [dict get $record total] \
        [noisebudget::devices [dict get $record entries]]]
} -result 5.000e-06

test noisebudget-order {the record in the other order gives the same budget} -body {
    lassign [budget noise_budget_split_reversed.txt] record powers
    rounded [noisebudget::shares $powers noisebudget::block_of]
} -result {{shaper 64.00} {csa 36.00}}

test noisebudget-unequal-both-orders {the larger share leads whichever comes first} -body {
    set first [noisebudget::shares {a 1.0 b 4.0} noisebudget::block_of]
    set second [noisebudget::shares {b 4.0 a 1.0} noisebudget::block_of]
    list [rounded $first] [rounded $second]
} -result {{{bench 100.00}} {{bench 100.00}}}

test noisebudget-unequal-devices {unequal devices sort largest first in both orders} -body {
    set first [noisebudget::shares {n.xchan.xcsa.xm1.m 1.0 n.xchan.xcsa.xm2.m 4.0} noisebudget::device_of]
    set second [noisebudget::shares {n.xchan.xcsa.xm2.m 4.0 n.xchan.xcsa.xm1.m 1.0} noisebudget::device_of]
    list [rounded $first] [rounded $second]
} -result {{{{csa M2} 80.00} {{csa M1} 20.00}} {{{csa M2} 80.00} {{csa M1} 20.00}}}

test noisebudget-place {device entries map to their block and name} -body {
    list [noisebudget::place n.xchan.xcsa.xm1.nsg13_lv_nmos] \
        [noisebudget::place r.xchan.xctest.r1] [noisebudget::place rbias] \
        [noisebudget::place n.xchan.xshaper.xrsh.nr1]
} -result {{csa M1} {top CTEST} {bench RBIAS} {shaper RSH}}

test noisebudget-slices {the slices of one device add up under its name} -body {
    rounded [noisebudget::shares {n.xchan.xcsa.xm2_1.m 1.0 n.xchan.xcsa.xm2_10.m 1.0 n.xchan.xcsa.xm1.m 3.0} \
        noisebudget::device_of]
} -result {{{csa M1} 60.00} {{csa M2} 40.00}}

test noisebudget-missing {a missing record fails} -body {
    budget no_such_budget.txt
} -returnCodes error -match glob -result "*does not exist"

test noisebudget-garbled {a value with a unit after it fails} -body {
    budget noise_budget_garbled.txt
} -returnCodes error -match glob -result "*is not 'name = value'"

test noisebudget-cut {a record with a generator cut out fails the sum} -body {
    budget noise_budget_cut.txt
} -returnCodes error -match glob -result "generators add up to *"

test noisebudget-no-total {a record without onoise_total fails} -body {
    budget noise_budget_no_total.txt
} -returnCodes error -match glob -result "*has no onoise_total"

test noisebudget-empty-power {a budget without power fails} -body {
    noisebudget::shares {a 0.0} noisebudget::block_of
} -returnCodes error -result "noise budget has no power to share"

cleanupTests
