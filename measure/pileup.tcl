# Pulse trains at random arrival times

source [file join [file dirname [info script]] pulses.tcl]
source [file join [file dirname [info script]] table.tcl]

namespace eval pileup {}

# Settings shared by the model's trains and the transistor bench: 100 fC
# pulses of 5 ns with 1 ns edges after 2 us of rest, out measured for 400 ns
# after each arrival. The error control is tighter than the sign-off's,
# because at reltol=1e-4 the peaks read about 1 % high.
proc pileup::plan {} {
    return [dict create seed 12345 start 2e-6 charge 100e-15 width 5e-9 rise 1e-9 \
        tail 3e-6 rest 1e-6 window 400e-9 options "reltol=1e-5 trtol=1" max_step 200n]
}

# Park and Miller's minimal standard generator, kept here so that a train
# does not depend on the interpreter's own rand()
proc pileup::uniform {stateName} {
    upvar 1 $stateName state
    set state [expr {(16807 * $state) % 2147483647}]
    return [expr {double($state) / 2147483647.0}]
}

# Gaps of a Poisson process of unit mean rate, count of them from a seed.
# Trains at every rate scale the same gaps, so they differ by rate alone.
proc pileup::unit_gaps {count seed} {
    if {![string is integer -strict $count] || $count < 1} {
        error "pulse train needs a count of one or more, not '$count'"
    }
    if {![string is integer -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "pulse train seed '$seed' is not an integer from 1 to 2147483646"
    }
    set state $seed
    set gaps {}
    for {set k 0} {$k < $count} {incr k} {
        lappend gaps [expr {-log([pileup::uniform state])}]
    }
    return $gaps
}

# Arrival times of count pulses at a mean rate (Hz), the first gap taken
# from start
proc pileup::arrivals {rate count seed start} {
    if {![string is double -strict $rate] || $rate <= 0} {
        error "pulse train rate '$rate' is not a positive number"
    }
    set t $start
    set times {}
    foreach gap [pileup::unit_gaps $count $seed] {
        set t [expr {$t + $gap / $rate}]
        lappend times $t
    }
    return $times
}

# Detector current as PWL points {time amps}: each arrival a trapezoid with
# edges of rise seconds whose area is charge. Pulses closer than their
# width add up.
proc pileup::current {arrivals charge width rise} {
    if {$rise <= 0 || $width <= $rise} {
        error "detector pulse needs 0 < rise < width (rise $rise, width $width)"
    }
    set height [expr {$charge / $width}]
    set shapes {}
    set corners {0.0}
    foreach t $arrivals {
        set shape [list $t [expr {$t + $rise}] [expr {$t + $width}] [expr {$t + $width + $rise}]]
        lappend shapes $shape
        lappend corners {*}$shape
    }
    set points {}
    foreach t [lsort -real -unique $corners] {
        set sum 0.0
        foreach shape $shapes {
            lassign $shape t0 t1 t2 t3
            if {$t <= $t0 || $t >= $t3} {
                continue
            } elseif {$t < $t1} {
                set sum [expr {$sum + $height * ($t - $t0) / $rise}]
            } elseif {$t <= $t2} {
                set sum [expr {$sum + $height}]
            } else {
                set sum [expr {$sum + $height * ($t3 - $t) / $rise}]
            }
        }
        lappend points [list $t $sum]
    }
    return $points
}

# Deck line of a current source drawn from node, PWL over the points
proc pileup::source_line {name node points} {
    set words {}
    foreach point $points {
        lassign $point t i
        lappend words [format "%.9e %.6e" $t $i]
    }
    set lines [list "$name $node 0 dc 0 PWL("]
    for {set k 0} {$k < [llength $words]} {incr k 4} {
        lappend lines "+ [join [lrange $words $k [expr {$k + 3}]] { }]"
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

# Index of the first sample at or after t, by bisection
proc pileup::index_at {times t} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Pulses of a train: for each arrival, the depth of output below its rest
# (the mean over the window before the first arrival) within window seconds
# of it, and the time average of level from the first arrival to the last.
# output is the shaped signal less its reference. Returns a dict.
proc pileup::measure {times output level arrivals {rest 1e-6} {window 400e-9}} {
    if {[llength $times] != [llength $output] || [llength $times] != [llength $level]} {
        error "pile-up record has columns of unequal length"
    }
    if {[llength $arrivals] < 2} {
        error "pile-up measure needs two or more arrivals, not [llength $arrivals]"
    }
    set first [lindex $arrivals 0]
    set last [lindex $arrivals end]
    pulses::inside $times [expr {$first - $rest}] [expr {$last + $window}] "pulse train"
    set baseline [pulses::average $times $output [expr {$first - $rest}] $first]

    # one slice of the record a pulse, with a sample beyond each end
    set peaks {}
    foreach t $arrivals {
        set from [expr {max(0, [pileup::index_at $times $t] - 1)}]
        set to [expr {[pileup::index_at $times [expr {$t + $window}]] + 1}]
        lassign [pulses::minimum [lrange $times $from $to] [lrange $output $from $to] \
            $t [expr {$t + $window}]] peakTime peakValue
        lappend peaks [expr {$baseline - $peakValue}]
    }
    set mean [expr {[tcl::mathop::+ {*}$peaks] / double([llength $peaks])}]
    return [dict create baseline $baseline peaks $peaks peak_mean $mean \
        peak_min [tcl::mathfunc::min {*}$peaks] \
        level_mean [pulses::average $times $level $first $last]]
}

# Write the peaks of a train, one pulse a line
proc pileup::write_peaks {path arrivals peaks} {
    set channel [open $path w]
    puts $channel "arrival_s peak_mv"
    foreach t $arrivals peak $peaks {
        puts $channel [format "%.9e %.6f" $t [expr {$peak * 1e3}]]
    }
    close $channel
}

# Read the peaks of a train back as {arrivals peaks}, peaks in mV
proc pileup::read_peaks {path} {
    set data [table::read $path "peak list"]
    if {[dict get $data names] ne {arrival_s peak_mv}} {
        error "peak list $path has the header '[dict get $data names]', not 'arrival_s peak_mv'"
    }
    return [list [table::column $data 0] [table::column $data 1]]
}
