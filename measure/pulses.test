# Pulse measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] pulses.tcl]

# Sample a test pulse: the source falls by 5 mV at 10 us in 5 ns, which puts
# 1 fC through 200 fF, and out falls as a CR-RC pulse of peak A/e
# at tau = 90 ns after the middle of the edge. Samples are 7 ns apart, so
# the peak falls between two of them, with the edge's corners added as a
# simulator's breakpoints would be. The record runs to 14 us unless told.
proc crrc_record {amplitude tau {edge 10e-6} {length 14e-6}} {
    set times {}
    set source {}
    set output {}
    set grid {}
    for {set t 0.0} {$t < $length} {set t [expr {$t + 7e-9}]} {
        lappend grid $t
    }
    lappend grid [expr {$edge - 1e-12}] $edge [expr {$edge + 5e-9 - 1e-12}] [expr {$edge + 5e-9}]
    foreach t [lsort -real -unique $grid] {
        lappend times $t
        if {$t < $edge} {
            lappend source 0.9
        } elseif {$t < $edge + 5e-9} {
            lappend source [expr {0.9 - 0.005 * ($t - $edge) / 5e-9}]
        } else {
            lappend source 0.895
        }
        set s [expr {$t - $edge - 2.5e-9}]
        set v 0.45
        if {$s > 0} {
            set v [expr {0.45 - $amplitude * ($s / $tau) * exp(-$s / $tau)}]
        }
        lappend output $v
    }
    return [list $times $source $output]
}

test pulses-crrc-peak {a coarsely sampled CR-RC pulse gives its peak and peaking time} -body {
    lassign [crrc_record 0.0027183 90e-9] times source output
    set result [lindex [pulses::measure $times $source $output 200e-15] 0]
    list [format %.4f [expr {[dict get $result amplitude] * 1e3}]] \
        [format %.0f [expr {[dict get $result peaking] * 1e9}]] \
        [format %.3f [expr {[dict get $result baseline]}]]
} -result {1.0000 90 0.450}

test pulses-slow-peak {a 45 ns time constant is told from 90 ns} -body {
    lassign [crrc_record 0.0027183 45e-9] times source output
    set result [lindex [pulses::measure $times $source $output 200e-15] 0]
    format %.0f [expr {[dict get $result peaking] * 1e9}]
} -result 45

test pulses-charge {the step through the test capacitance gives the charge} -body {
    lassign [crrc_record 0.0027183 90e-9] times source output
    set result [lindex [pulses::measure $times $source $output 200e-15] 0]
    format %.3f [expr {[dict get $result charge] * 1e15}]
} -result 1.000

test pulses-average-ramp {the average of a ramp over a window inside the record is its middle value} -body {
    pulses::average {0 1e-6 2e-6 3e-6 4e-6} {0 1 2 3 4} 0.5e-6 3e-6
} -result 1.75

test pulses-average-early {a window that starts before the record fails} -body {
    pulses::average {1e-6 2e-6 3e-6} {0.45 0.45 0.45} 0 2e-6
} -returnCodes error -result "average: window from 0 to 2e-06 s is not inside the record from 1e-06 to 3e-06 s"

test pulses-average-late {a window that ends after the record fails} -body {
    pulses::average {0 1e-6 2e-6} {0.45 0.45 0.45} 1e-6 3e-6
} -returnCodes error -result "average: window from 1e-06 to 3e-06 s is not inside the record from 0 to 2e-06 s"

test pulses-early-edge {a pulse 1 us into the record leaves no room for its baseline and fails} -body {
    lassign [crrc_record 0.0027183 90e-9 1e-6 5e-6] times source output
    pulses::measure $times $source $output 200e-15
} -returnCodes error -result "pulse at 1.0025e-06 s: window from -1e-06 to 3e-06 s is not inside the record from 0 to 4.998e-06 s"

test pulses-short-record {a record that ends 1 us after the edge fails} -body {
    lassign [crrc_record 0.0027183 90e-9 10e-6 11e-6] times source output
    pulses::measure $times $source $output 200e-15
} -returnCodes error -result "pulse at 1.00025e-05 s: window from 8e-06 to 1.2e-05 s is not inside the record from 0 to 1.0997e-05 s"

test pulses-edges {rising ramps are not taken for pulses} -body {
    pulses::edges {0 1e-6 1.005e-6 2e-6 50e-6 51e-6 51.005e-6} {0.9 0.9 0.8 0.8 0.9 0.9 0.85}
} -result {{1e-6 1.005e-6} {51e-6 51.005e-6}}

test pulses-at {interpolation between samples and at a sample} -body {
    list [pulses::at {0 1 3} {0 2 6} 2] [pulses::at {0 1 3} {0 2 6} 1]
} -result {4 2}

test pulses-at-end {a time past the record fails} -body {
    pulses::at {0 1} {0 1} 2
} -returnCodes error -result "no sample at or after 2"

test pulses-minimum-window {a window with no sample fails} -body {
    pulses::minimum {0 1 2} {0 1 2} 5 6
} -returnCodes error -result "no sample between 5 and 6"

cleanupTests
