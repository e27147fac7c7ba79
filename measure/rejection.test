# Supply rejection measure tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] rejection.tcl]

test rejection-at-log {a transfer is interpolated in log frequency} -body {
    format %.3f [rejection::at {1e3 1e4 1e5} {-60 -40 -20} 3.16227766e3]
} -result -50.000

test rejection-at-point {a listed frequency gives its own value} -body {
    rejection::at {1e3 1e4 1e5} {-60 -40 -20} 1e4
} -result -40

test rejection-at-outside {a frequency outside the band fails} -body {
    rejection::at {1e3 1e4 1e5} {-60 -40 -20} 1e6
} -returnCodes error -result "1e+06 Hz lies outside the analysed band from 1000 to 100000 Hz"

test rejection-at-falling {frequencies out of order fail} -body {
    rejection::at {1e3 1e5 1e4} {-60 -40 -20} 5e4
} -returnCodes error -result "transfer frequencies do not rise at 1e4 Hz"

test rejection-at-garbled {a value that is not a number fails} -body {
    rejection::at {1e3 1e4 1e5} {-60 -4x0 -20} 5e4
} -returnCodes error -result "transfer has '-4x0' at 1e4 Hz"

test rejection-worst-last {the higher of two peaks is taken when it comes last} -body {
    rejection::worst {1e3 1e4 1e5} {-12 -40 -10}
} -result {1e5 -10}

test rejection-worst-first {the higher of two peaks is taken when it comes first} -body {
    rejection::worst {1e3 1e4 1e5} {-10 -40 -12}
} -result {1e3 -10}

test rejection-worst-garbled {a value that is not a number fails} -body {
    rejection::worst {1e3 1e4 1e5} {-12 {} -10}
} -returnCodes error -result "transfer has '' at 1e4 Hz"

test rejection-band-inside {a peak inside the band is found, one outside it is not} -body {
    rejection::worst_in {1e2 1e3 1e4 1e5 1e6} {0 -40 -30 -50 -5} 1e3 1e5
} -result {1e4 -30}

test rejection-band-other-order {the higher of two peaks in the band is taken when it comes first} -body {
    rejection::worst_in {1e2 1e3 1e4 1e5 1e6} {-50 -30 -40 -32 -5} 5e2 5e4
} -result {1e3 -30}

test rejection-band-edge {a transfer rising to the band's edge gives the edge's interpolated value} -body {
    lassign [rejection::worst_in {1e3 1e4 1e5} {-60 -40 -20} 1e3 3.16227766e4] f value
    list $f [format %.3f $value]
} -result {3.16227766e4 -30.000}

test rejection-band-uncovered {a band beyond the analysis fails} -body {
    rejection::worst_in {1e3 1e4 1e5} {-60 -40 -20} 1e3 1e6
} -returnCodes error -result "1e+06 Hz lies outside the analysed band from 1000 to 100000 Hz"

test rejection-band-empty {a band whose ends are swapped fails} -body {
    rejection::worst_in {1e3 1e4 1e5} {-60 -40 -20} 1e5 1e3
} -returnCodes error -result "band from 1e5 to 1e3 Hz is empty"

cleanupTests
