# Overload recovery measure tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] recovery.tcl]

# Sample an overload record 5 ns apart from 0 to 120 us. The injection
# source falls by 0.5 V at 10 us in 5 ns (or rises, when told). csa_out
# jumps from 0.45 V to 1.1 V and falls back at 6.5 mV/us, so it is within
# 1 mV from 99.846 us after the overload. out falls to 0.1 V with the edge
# and returns with a 100 ns time constant, so it is within 1 mV from
# 5 + 100 ln(350) ns, 590.8 ns, after it.
proc overload_record {{sense -1}} {
    set times {}
    set injection {}
    set csa {}
    set out {}
    for {set i 0} {$i <= 24000} {incr i} {
        set t [expr {$i * 5e-9}]
        lappend times $t
        set s [expr {$t - 10e-6}]
        if {$s <= 0} {
            lappend injection 1.1
            lappend csa 0.45
            lappend out 0.45
            continue
        }
        lappend injection [expr {1.1 + $sense * 0.5 * min($s / 5e-9, 1.0)}]
        lappend csa [expr {0.45 + max(0.65 - 6.5e3 * $s, 0.0)}]
        lappend out [expr {0.45 - 0.35 * exp(-max($s - 5e-9, 0.0) / 100e-9)}]
    }
    return [list $times $injection $csa $out]
}

# Sample two 10 fC steps of the calibration source through 200 fF, at 5 us
# and 30 us, each giving a CR-RC pulse of the given peak with a 90 ns time
# constant, 3 ns apart from 0 to 40 us
proc pulse_record {first second} {
    set times {}
    set source {}
    set out {}
    for {set i 0} {$i <= 13333} {incr i} {
        set t [expr {$i * 3e-9}]
        lappend times $t
        set v 0.9
        set y 0.45
        foreach edge {5e-6 30e-6} peak [list $first $second] {
            set s [expr {$t - $edge}]
            if {$s > 0} {
                set v [expr {$v - 0.05 * min($s / 3e-9, 1.0)}]
                set u [expr {$s - 1.5e-9}]
                if {$u > 0} {
                    set y [expr {$y - $peak * exp(1) * ($u / 90e-9) * exp(-$u / 90e-9)}]
                }
            }
        }
        lappend source $v
        lappend out $y
    }
    return [list $times $source $out]
}

test recovery-times {csa_out is back 99.846 us and out 590.8 ns after the overload} -body {
    lassign [overload_record] times injection csa out
    set result [recovery::overload $times $injection $csa $out 1e-3]
    list [format %.2f [expr {[dict get $result start] * 1e6}]] \
        [format %.3f [expr {[dict get $result csa_out settle] * 1e6}]] \
        [format %.0f [expr {[dict get $result out settle] * 1e9}]] \
        [format %.0f [expr {[dict get $result csa_out peak] * 1e3}]] \
        [format %.0f [expr {[dict get $result out peak] * 1e3}]]
} -result {10.00 99.845 590 650 -350}

test recovery-wide-band {a band of 2 mV brings csa_out back 0.15 us sooner} -body {
    lassign [overload_record] times injection csa out
    format %.3f [expr {[dict get [recovery::overload $times $injection $csa $out 2e-3] csa_out settle] * 1e6}]
} -result 99.690

test recovery-end {a disturbance after the end of the window is left out} -body {
    lassign [overload_record] times injection csa out
    lset csa end 0.47
    set result [recovery::overload $times $injection $csa $out 1e-3 119e-6]
    format %.3f [expr {[dict get $result csa_out settle] * 1e6}]
} -result 99.845

test recovery-end-early {a window that ends before csa_out is back fails} -body {
    lassign [overload_record] times injection csa out
    recovery::overload $times $injection $csa $out 1e-3 60e-6
} -returnCodes error -match glob -result "csa_out never settled*"

test recovery-rising {a rising injection source is no overload of electrons, and fails} -body {
    lassign [overload_record 1] times injection csa out
    recovery::overload $times $injection $csa $out 1e-3
} -returnCodes error -result "injection source has 0 falling edges, not one"

test recovery-two-edges {a source with two falls fails} -body {
    recovery::event {0 1e-6 1.005e-6 2e-6 3e-6 3.005e-6} {1.1 1.1 0.9 0.9 0.9 0.7}
} -returnCodes error -result "injection source has 2 falling edges, not one"

test recovery-short {a record that ends before csa_out is back fails} -body {
    lassign [overload_record] times injection csa out
    recovery::overload [lrange $times 0 10000] [lrange $injection 0 10000] \
        [lrange $csa 0 10000] [lrange $out 0 10000] 1e-3
} -returnCodes error -match glob -result "csa_out never settled*"

test recovery-follow-half {a follower of half the reference's peak gives 50 %} -body {
    lassign [pulse_record 10e-3 5e-3] times source out
    set result [recovery::follow $times $source $out 200e-15]
    list [format %.3f [expr {[dict get $result reference] * 1e3}]] \
        [format %.3f [expr {[dict get $result follow] * 1e3}]] \
        [format %.1f [dict get $result ratio_pct]]
} -result {10.000 5.000 50.0}

test recovery-follow-double {the larger pulse coming second gives 200 %, not 50 %} -body {
    lassign [pulse_record 5e-3 10e-3] times source out
    format %.1f [dict get [recovery::follow $times $source $out 200e-15] ratio_pct]
} -result 200.0

test recovery-follow-missing {a record with one test pulse fails} -body {
    lassign [pulse_record 10e-3 5e-3] times source out
    recovery::follow [lrange $times 0 7000] [lrange $source 0 7000] [lrange $out 0 7000] 200e-15
} -returnCodes error -result "overload bench expects a reference and a following test pulse and found 1"

cleanupTests
