# Pile-up and charge sweep measurement tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] pileup.tcl]
source [file join [file dirname [info script]] linearity.tcl]
set cases [file join [file dirname [info script]] .. tests cases]

# Record of CR-RC pulses of peak amplitudes[k] at tau = 60 ns after each
# arrival, on 0.45 V, sampled every 7 ns from 0 to length. level ramps from
# 0.5 V at the first arrival to 0.6 V at the last.
proc train_record {arrivals amplitudes {length 10e-6}} {
    set tau 60e-9
    set times {}
    set output {}
    set level {}
    set first [lindex $arrivals 0]
    set last [lindex $arrivals end]
    for {set t 0.0} {$t < $length} {set t [expr {$t + 7e-9}]} {
        lappend times $t
        set v 0.45
        foreach a $arrivals amplitude $amplitudes {
            set s [expr {$t - $a}]
            if {$s > 0} {
                set v [expr {$v - $amplitude * ($s / $tau) * exp(1.0 - $s / $tau)}]
            }
        }
        lappend output $v
        lappend level [expr {0.5 + 0.1 * min(1.0, max(0.0, ($t - $first) / ($last - $first)))}]
    }
    return [list $times $output $level]
}

# Area under PWL points
proc pwl_area {points} {
    set area 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] t0 i0
        lassign [lindex $points $k] t1 i1
        set area [expr {$area + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return $area
}

test pileup-gaps-mean {exponential gaps of unit rate average one} -body {
    set gaps [pileup::unit_gaps 20000 12345]
    format %.2f [expr {[tcl::mathop::+ {*}$gaps] / 20000.0}]
} -result 1.00

test pileup-gaps-seed {a seed repeats its gaps and another seed does not} -body {
    list [expr {[pileup::unit_gaps 5 12345] eq [pileup::unit_gaps 5 12345]}] \
        [expr {[pileup::unit_gaps 5 12345] eq [pileup::unit_gaps 5 12346]}]
} -result {1 0}

test pileup-gaps-seed-zero {a seed of zero, which the generator never leaves, fails} -body {
    pileup::unit_gaps 5 0
} -returnCodes error -result "pulse train seed '0' is not an integer from 1 to 2147483646"

test pileup-arrivals-rate {doubling the rate halves every gap} -body {
    set slow [pileup::arrivals 10e3 4 12345 2e-6]
    set fast [pileup::arrivals 20e3 4 12345 2e-6]
    lmap s $slow f $fast {format %.6f [expr {($s - 2e-6) / ($f - 2e-6)}]}
} -result {2.000000 2.000000 2.000000 2.000000}

test pileup-current-area {a 5 ns pulse with 1 ns edges carries its charge in 20 uA} -body {
    set points [pileup::current {1e-6} 100e-15 5e-9 1e-9]
    list [format %.4f [expr {[pwl_area $points] * 1e15}]] \
        [format %.2f [expr {[tcl::mathfunc::max {*}[lmap p $points {lindex $p 1}]] * 1e6}]]
} -result {100.0000 20.00}

test pileup-current-overlap {pulses 2 ns apart add up and keep their charge} -body {
    set points [pileup::current {1e-6 1.002e-6} 100e-15 5e-9 1e-9]
    set times [lmap p $points {lindex $p 0}]
    list [format %.4f [expr {[pwl_area $points] * 1e15}]] \
        [format %.2f [expr {[tcl::mathfunc::max {*}[lmap p $points {lindex $p 1}]] * 1e6}]] \
        [expr {$times eq [lsort -real -unique $times]}]
} -result {200.0000 40.00 1}

test pileup-current-shape {an edge as long as the pulse fails} -body {
    pileup::current {1e-6} 100e-15 1e-9 1e-9
} -returnCodes error -result "detector pulse needs 0 < rise < width (rise 1e-9, width 1e-9)"

test pileup-source-line {the source line holds every point} -body {
    set line [pileup::source_line Idet in [pileup::current {1e-6 2e-6} 100e-15 5e-9 1e-9]]
    set numbers [lsearch -all -inline -regexp [string map {PWL( {}} $line] {^[-0-9.]+e[-+][0-9]+$}]
    list [lindex [split $line "\n"] 0] [llength $numbers] [lindex $numbers 0] [lindex $numbers 4] \
        [lindex [split $line "\n"] end]
} -result {{Idet in 0 dc 0 PWL(} 18 0.000000000e+00 1.001000000e-06 {+ )}}

test pileup-measure-peaks {pulses of 50 and 100 mV are measured below the rest} -body {
    set arrivals {3e-6 6e-6}
    lassign [train_record $arrivals {0.05 0.1}] times output level
    set result [pileup::measure $times $output $level $arrivals]
    list [lmap p [dict get $result peaks] {format %.1f [expr {$p * 1e3}]}] \
        [format %.1f [expr {[dict get $result peak_mean] * 1e3}]] \
        [format %.4f [dict get $result baseline]] \
        [format %.4f [dict get $result level_mean]]
} -result {{50.0 100.0} 75.0 0.4500 0.5500}

test pileup-measure-least-rising {the least peak is found when it comes first} -body {
    set arrivals {3e-6 6e-6}
    lassign [train_record $arrivals {0.05 0.1}] times output level
    format %.1f [expr {[dict get [pileup::measure $times $output $level $arrivals] peak_min] * 1e3}]
} -result 50.0

test pileup-measure-least-falling {the least peak is found when it comes last} -body {
    set arrivals {3e-6 6e-6}
    lassign [train_record $arrivals {0.1 0.05}] times output level
    format %.1f [expr {[dict get [pileup::measure $times $output $level $arrivals] peak_min] * 1e3}]
} -result 50.0

test pileup-measure-short {a record that ends inside the last pulse's window fails} -body {
    set arrivals {3e-6 6e-6}
    lassign [train_record $arrivals {0.05 0.1} 6.2e-6] times output level
    pileup::measure $times $output $level $arrivals
} -returnCodes error -match glob -result "pulse train: window from * is not inside the record*"

test pileup-measure-no-rest {a record that starts at the first arrival has no rest and fails} -body {
    set arrivals {3e-6 6e-6}
    lassign [train_record $arrivals {0.05 0.1}] times output level
    set from [pileup::index_at $times 3e-6]
    pileup::measure [lrange $times $from end] [lrange $output $from end] [lrange $level $from end] $arrivals
} -returnCodes error -match glob -result "pulse train: window from * is not inside the record*"

test pileup-measure-unequal {columns of unequal length fail} -body {
    pileup::measure {0 1 2} {0 1 2} {0 1} {0.5 1.5}
} -returnCodes error -result "pile-up record has columns of unequal length"

test pileup-peaks-read {a peak list is read back} -body {
    lassign [pileup::read_peaks [file join $cases model_check_peaks.txt]] arrivals peaks
    list [llength $arrivals] [lindex $peaks 2]
} -result {3 79.973642}

test pileup-peaks-garbled {a peak that is not a number fails} -body {
    pileup::read_peaks [file join $cases model_check_peaks_garbled.txt]
} -returnCodes error -match glob -result "peak list *model_check_peaks_garbled.txt, line 3: '97.8694O1' is not a number"

test pileup-peaks-header {a list with another header fails} -body {
    pileup::read_peaks [file join $cases model_check_peaks_header.txt]
} -returnCodes error -match glob -result "peak list *model_check_peaks_header.txt has the header 'time peak', not 'arrival_s peak_mv'"

test pileup-peaks-missing {a missing list fails} -body {
    pileup::read_peaks [file join $cases no_such_peaks.txt]
} -returnCodes error -match glob -result "peak list *no_such_peaks.txt does not exist"

test linearity-log-charges {200 charges from 0.5 to 150 fC end there and grow by a fixed ratio} -body {
    set charges [linearity::log_charges 200 0.5 150]
    list [llength $charges] [format %.4f [lindex $charges 0]] [format %.4f [lindex $charges end]] \
        [format %.6f [expr {[lindex $charges 1] / [lindex $charges 0]}]] \
        [format %.6f [expr {[lindex $charges end] / [lindex $charges end-1]}]]
} -result {200 0.5000 150.0000 1.029077 1.029077}

test linearity-bump {a 0.5 mV bump in the middle of three points leaves 0.6645 % of full scale} -body {
    set fit [linearity::residuals {1 50.5 100} {1 51.5 100} 1 100 100]
    list [format %.4f [dict get $fit slope]] [format %.4f [dict get $fit fullscale]] \
        [lmap value [dict get $fit inl] {format %.4f $value}]
} -result {1.0000 100.3333 {-0.3322 0.6645 -0.3322}}

test linearity-range {points outside the fit range keep their INL against the line} -body {
    set fit [linearity::residuals {0.5 1 50 100 150} {0.6 1 50 100 151.5} 1 100 100]
    lmap value [dict get $fit inl] {format %.3f $value}
} -result {0.100 0.000 0.000 0.000 1.500}

test linearity-worst-rising {the larger |INL| is found when it comes last} -body {
    linearity::worst {1 2 3} {0.1 -0.05 -0.3} 1 100
} -result {0.3 3}

test linearity-worst-falling {the larger |INL| is found when it comes first} -body {
    linearity::worst {1 2 3} {-0.3 -0.05 0.1} 1 100
} -result {0.3 1}

test linearity-worst-range {a point beyond the range is left out} -body {
    linearity::worst {1 2 150} {0.1 -0.05 -0.3} 1 100
} -result {0.1 1}

test linearity-worst-empty {a range that holds no point fails} -body {
    linearity::worst {1 2 3} {0.1 0.2 0.3} 10 100
} -returnCodes error -result "no point of the sweep lies from 10 to 100"

test linearity-interpolate {a value between two points lies on their line} -body {
    format %.3f [linearity::interpolate {1 2 4} {10 20 60} 3]
} -result 40.000

test linearity-interpolate-outside {a charge beyond the sweep fails} -body {
    linearity::interpolate {1 2 4} {10 20 60} 5
} -returnCodes error -result "5 lies outside the table from 1 to 4"

test linearity-interpolate-hair {a charge 0.05 % beyond the last point is taken on the last segment} -body {
    format %.3f [linearity::interpolate {1 2 4} {10 20 60} 4.002]
} -result 60.040

test linearity-interpolate-order {a table out of order fails} -body {
    linearity::interpolate {1 4 2} {10 60 20} 3
} -returnCodes error -result "interpolation table is not in rising order at 2"

test linearity-channel {the channel bench's pulse table is read} -body {
    set pulses [linearity::channel_pulses [file join $cases model_check_post.log] 9]
    list [llength $pulses] [lindex $pulses 0] [lindex $pulses end]
} -result {9 {1.000 0.979} {150.000 146.334}}

test linearity-channel-inl {the channel bench's INL up to 100 fC is found again, and 150 fC lies 0.36 % under its line} -body {
    set pulses [linearity::channel_pulses [file join $cases model_check_post.log] 9]
    set charges [lmap pulse $pulses {lindex $pulse 0}]
    set fit [linearity::residuals $charges [lmap pulse $pulses {lindex $pulse 1}] 1 100 100]
    list [format %.3f [lindex [linearity::worst $charges [dict get $fit inl] 1 100] 0]] \
        [format %.3f [lindex [linearity::worst $charges [dict get $fit inl] 1 150] 0]]
} -result {0.033 0.362}

test linearity-channel-garbled {a peak that is not a number fails with its line} -body {
    linearity::channel_pulses [file join $cases model_check_post_garbled.log] 9
} -returnCodes error -match glob -result "channel post log *model_check_post_garbled.log, line 10: '19.5x65' is not a number"

test linearity-channel-short {a table short of a pulse fails} -body {
    linearity::channel_pulses [file join $cases model_check_post_short.log] 9
} -returnCodes error -match glob -result "channel post log *model_check_post_short.log holds 8 pulses, not 9"

test linearity-channel-missing {a missing post log fails} -body {
    linearity::channel_pulses [file join $cases no_such_post.log] 9
} -returnCodes error -match glob -result "channel post log *no_such_post.log does not exist"

cleanupTests
