# Disturbance of a waveform

source [file join [file dirname [info script]] settle.tcl]

namespace eval disturbance {}

# Disturbance of a waveform by an event at time start: its rest value (the
# average over the window before the event), the excursion of largest
# magnitude after the event with its sign and time, and the time from the
# event until the waveform stays within band of its rest value. Returns a
# dict with rest, peak, peak_time and settle.
proc disturbance::measure {times values start band {window 1e-6} {label waveform}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "$label needs two or more samples with one value each"
    }
    if {[lindex $times 0] > $start - $window || [lindex $times end] <= $start} {
        error [format "%s: event at %.6g s needs %.6g s of record before it and some after, and the record runs from %.6g to %.6g s" \
            $label $start $window [lindex $times 0] [lindex $times end]]
    }

    # rest value before the event
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $start - $window && $t < $start} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "$label has no sample in the window before the event"
    }
    set rest [expr {$sum / $count}]

    # largest excursion after the event, and the record from the event on
    set peak 0.0
    set peakTime $start
    set after {}
    set afterValues {}
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        lappend after $t
        lappend afterValues $v
        if {abs($v - $rest) > abs($peak)} {
            set peak [expr {$v - $rest}]
            set peakTime $t
        }
    }
    if {[llength $after] < 2} {
        error "$label has fewer than two samples after the event"
    }
    set settled [settle::time $after $afterValues $rest $band $label]
    return [dict create rest $rest peak $peak peak_time $peakTime settle [expr {$settled - $start}]]
}
