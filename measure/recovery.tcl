# Overload recovery measures

source [file join [file dirname [info script]] pulses.tcl]
source [file join [file dirname [info script]] disturbance.tcl]

namespace eval recovery {}

# Start of the one falling edge of the injection source
proc recovery::event {times injection} {
    set edges [pulses::edges $times $injection]
    if {[llength $edges] != 1} {
        error "injection source has [llength $edges] falling edges, not one"
    }
    return [lindex $edges 0 0]
}

# Recovery of csa_out and out from the overload, in the record before end:
# each one's rest value, its largest excursion and the time from the
# overload until it stays within band of its rest. Returns a dict with the
# overload time and a dict for each of csa_out and out.
proc recovery::overload {times injection csa out band {end Inf} {window 2e-6}} {
    set count 0
    foreach t $times {
        if {$t >= $end} {
            break
        }
        incr count
    }
    set last [expr {$count - 1}]
    set times [lrange $times 0 $last]
    set start [recovery::event $times [lrange $injection 0 $last]]
    return [dict create start $start \
        csa_out [disturbance::measure $times [lrange $csa 0 $last] $start $band $window csa_out] \
        out [disturbance::measure $times [lrange $out 0 $last] $start $band $window out]]
}

# Peaks of the reference pulse and of the one that follows it, through the
# test capacitance. Returns a dict with each one's time and amplitude, the
# reference's charge, and the follower's amplitude as a share of the
# reference's in percent.
proc recovery::follow {times calibration out capacitance} {
    set results [pulses::measure $times $calibration $out $capacitance]
    if {[llength $results] != 2} {
        error "overload bench expects a reference and a following test pulse and found [llength $results]"
    }
    lassign $results reference follower
    set amplitude [dict get $reference amplitude]
    if {!($amplitude > 0)} {
        error [format "reference pulse at %.6g s has an amplitude of %.4g V" \
            [dict get $reference time] $amplitude]
    }
    return [dict create reference_time [dict get $reference time] reference $amplitude \
        reference_charge [dict get $reference charge] \
        follow_time [dict get $follower time] follow [dict get $follower amplitude] \
        ratio_pct [expr {100.0 * [dict get $follower amplitude] / $amplitude}]]
}
