# ENC integrator tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] enc.tcl]
set cases [file join [file dirname [info script]] .. tests cases]

test enc-white-crrc {white noise through CR-RC matches e A / sqrt(8 tau)} -body {
    lassign [enc::read_spectrum [file join $cases white_crrc_noise.dat]] f s
    set rms [enc::rms $f $s]
    set expected [expr {10e-9 * 2.0 / sqrt(8 * 90e-9)}]
    expr {abs($rms / $expected - 1) < 0.005}
} -result 1

test enc-electrons {1 mV per fC and 23.57 uV rms give 147.1 e-} -body {
    set rms [expr {10e-9 * 2.0 / sqrt(8 * 90e-9)}]
    format %.1f [enc::electrons $rms 1e-3 1e-15]
} -result 147.1

test enc-electrons-peak-sign {a peak that rises against the charge fails} -body {
    enc::electrons 23.57e-6 -1e-3 1e-15
} -returnCodes error -result "peak is '-1e-3', not a positive finite number"

test enc-electrons-charge-sign {a negative charge fails} -body {
    enc::electrons 23.57e-6 1e-3 -1e-15
} -returnCodes error -result "charge is '-1e-15', not a positive finite number"

test enc-electrons-zero {a zero peak fails} -body {
    enc::electrons 23.57e-6 0 1e-15
} -returnCodes error -result "peak is '0', not a positive finite number"

test enc-electrons-garbled {a peak that is not a number fails} -body {
    enc::electrons 23.57e-6 {} 1e-15
} -returnCodes error -result "peak is '', not a positive finite number"

test enc-zero-spectrum {an all-zero spectrum fails rather than giving no noise} -body {
    lassign [enc::read_spectrum [file join $cases zero_noise.dat]] f s
    enc::rms $f $s
} -returnCodes error -result "noise spectrum integrates to 0.0 V^2, not a positive finite power"

test enc-infinite-spectrum {a density whose square overflows fails} -body {
    enc::rms {1e3 1e4} {1e-8 1e200}
} -returnCodes error -result "noise spectrum integrates to Inf V^2, not a positive finite power"

test enc-column {the onoise_spectrum column is taken, not the one beside the frequency} -body {
    enc::read_spectrum [file join $cases two_noise.dat]
} -result {{1.00000000e+02 1.00000000e+03 1.00000000e+04} {1.00000000e-08 2.00000000e-08 3.00000000e-08}}

test enc-wrong-column {a file without the expected density column fails} -body {
    enc::read_spectrum [file join $cases input_noise.dat]
} -returnCodes error -match glob -result "noise file *input_noise.dat has no onoise_spectrum column, only 'frequency inoise_spectrum'"

test enc-named-column {a column named by the caller is taken} -body {
    lindex [enc::read_spectrum [file join $cases input_noise.dat] inoise_spectrum] 1
} -result {2.26194671e-13 2.53795829e-13 2.84761677e-13}

test enc-no-frequency {a file that does not start with frequency fails} -body {
    enc::read_spectrum [file join $cases no_frequency_noise.dat]
} -returnCodes error -match glob -result "noise file *no_frequency_noise.dat must start with a frequency column, not 'time'"

test enc-factor-two {doubling the density doubles the ENC} -body {
    lassign [enc::read_spectrum [file join $cases white_crrc_noise.dat]] f s
    set doubled {}
    foreach value $s { lappend doubled [expr {2 * $value}] }
    expr {abs([enc::rms $f $doubled] / [enc::rms $f $s] - 2) < 1e-9}
} -result 1

test enc-missing {a missing noise file fails} -body {
    enc::read_spectrum [file join $cases no_such_noise.dat]
} -returnCodes error -match glob -result "noise file *no_such_noise.dat does not exist"

test enc-garbled {a garbled number fails with its line} -body {
    enc::read_spectrum [file join $cases garbled_noise.dat]
} -returnCodes error -match glob -result "*line 4: '2.8476x677e-13' is not a number"

test enc-truncated {a short row fails} -body {
    enc::read_spectrum [file join $cases truncated_noise.dat]
} -returnCodes error -match glob -result "*line 3: 1 columns where the header has 2"

test enc-falling-frequency {frequencies out of order fail} -body {
    enc::rms {1e3 1e4 5e3} {1e-9 1e-9 1e-9}
} -returnCodes error -match glob -result "*do not rise*"

cleanupTests
