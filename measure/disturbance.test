# Disturbance measure tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] disturbance.tcl]

# Sample an exponential return to 0.45 V from an excursion of size step
# (V) at 5 us with a 100 ns time constant, 1 ns apart from 3 us to 8 us. It
# stays within 0.1 mV from 100 ln(step / 0.1 mV) ns after the step.
proc decay {step} {
    set times {}
    set values {}
    for {set i 3000} {$i <= 8000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        if {$t < 5e-6} {
            lappend values 0.45
        } else {
            lappend values [expr {0.45 + $step * exp(-($t - 5e-6) / 100e-9)}]
        }
    }
    return [list $times $values]
}

test disturbance-rise {a 2 mV rise settles in 100 ln(20) ns} -body {
    lassign [decay 2e-3] times values
    set result [disturbance::measure $times $values 5e-6 1e-4]
    list [format %.4f [expr {[dict get $result peak] * 1e3}]] \
        [format %.0f [expr {[dict get $result settle] * 1e9}]] \
        [format %.4f [dict get $result rest]]
} -result {2.0000 299 0.4500}

test disturbance-fall {a fall keeps its sign} -body {
    lassign [decay -2e-3] times values
    set result [disturbance::measure $times $values 5e-6 1e-4]
    list [format %.4f [expr {[dict get $result peak] * 1e3}]] \
        [format %.0f [expr {[dict get $result settle] * 1e9}]]
} -result {-2.0000 299}

test disturbance-double {twice the excursion settles 100 ln(2) ns later} -body {
    lassign [decay 4e-3] times values
    format %.0f [expr {[dict get [disturbance::measure $times $values 5e-6 1e-4] settle] * 1e9}]
} -result 368

test disturbance-larger-last {the larger of two lobes is taken when it comes last} -body {
    set result [disturbance::measure {1 1.5 2 3 4 5 6} {0.45 0.45 0.45 0.449 0.452 0.45 0.45} 2 5e-4 1]
    list [format %.4f [expr {[dict get $result peak] * 1e3}]] [dict get $result peak_time] \
        [dict get $result settle]
} -result {2.0000 4 2}

test disturbance-larger-first {the larger of two lobes is taken when it comes first} -body {
    set result [disturbance::measure {1 1.5 2 3 4 5 6} {0.45 0.45 0.45 0.448 0.451 0.45 0.45} 2 5e-4 1]
    list [format %.4f [expr {[dict get $result peak] * 1e3}]] [dict get $result peak_time] \
        [dict get $result settle]
} -result {-2.0000 3 2}

test disturbance-never {a response that ends outside the band fails} -body {
    disturbance::measure {1 1.5 2 3 4} {0.45 0.45 0.45 0.452 0.452} 2 5e-4 1 {out - bl}
} -returnCodes error -match glob -result "out - bl never settled*"

test disturbance-early {a step without rest before it fails} -body {
    disturbance::measure {1.5 2 3 4} {0.45 0.45 0.45 0.45} 2 5e-4 1
} -returnCodes error -match glob -result "waveform: event at 2 s needs 1 s of record before it*"

cleanupTests
