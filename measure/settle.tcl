# Settling time

namespace eval settle {}

# Last time at which a waveform lies farther than tolerance from its
# reference. Fails when the last sample is still outside the band, because
# then the waveform never settled within the record.
proc settle::time {times values reference tolerance {label waveform}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "$label needs two or more samples with one value each"
    }
    set last [expr {abs([lindex $values end] - $reference)}]
    if {$last > $tolerance} {
        error [format "%s never settled: %.4g V from its operating point %.4g V at the end of the record (%.4g s)" \
            $label [expr {[lindex $values end] - $reference}] $reference [lindex $times end]]
    }
    set settled [lindex $times 0]
    foreach t $times v $values {
        if {abs($v - $reference) > $tolerance} {
            set settled $t
        }
    }
    return $settled
}
