# Settling time tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] settle.tcl]

# Sample an exponential approach from 0.2 V above the reference with a 10 us
# time constant, 0.1 us apart. It enters the 1 mV band at 10 ln(200) us.
proc approach {sign} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-7}]
        lappend times $t
        lappend values [expr {0.45 + $sign * 0.2 * exp(-$t / 10e-6)}]
    }
    return [list $times $values]
}

test settle-above {an approach from above settles at 10 ln(200) us} -body {
    lassign [approach 1] times values
    format %.1f [expr {[settle::time $times $values 0.45 1e-3] * 1e6}]
} -result 52.9

test settle-below {an approach from below gives the same time} -body {
    lassign [approach -1] times values
    format %.1f [expr {[settle::time $times $values 0.45 1e-3] * 1e6}]
} -result 52.9

test settle-last-excursion {a late excursion moves the settling time} -body {
    settle::time {0 1 2 3 4} {0.5 0.45 0.47 0.45 0.4505} 0.45 1e-3
} -result 2

test settle-never {a record that ends outside the band fails} -body {
    settle::time {0 1 2} {0.9 0.9 0.9} 0.45 1e-3 csa_out
} -returnCodes error -match glob -result "csa_out never settled*"

cleanupTests
