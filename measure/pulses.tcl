# Pulse measurements on sampled waveforms

namespace eval pulses {}

# Falling edges of the test pulse source: runs of samples that fall faster
# than the slope limit (V/s). Returns a list of {start end} times.
proc pulses::edges {times values {slope -1e5}} {
    set edges {}
    set start {}
    set previousTime {}
    set previousValue {}
    foreach t $times v $values {
        if {$previousTime ne "" && $t > $previousTime} {
            set rate [expr {($v - $previousValue) / ($t - $previousTime)}]
            if {$rate < $slope} {
                if {$start eq ""} {
                    set start $previousTime
                }
                set end $t
            } elseif {$start ne ""} {
                lappend edges [list $start $end]
                set start {}
            }
        }
        set previousTime $t
        set previousValue $v
    }
    if {$start ne ""} {
        lappend edges [list $start $end]
    }
    return $edges
}

# Time integral of a sampled signal from t0 to t1 (trapezoids, ends clipped)
proc pulses::integral {times values t0 t1} {
    set sum 0.0
    set last {}
    foreach t $times v $values {
        if {$last ne ""} {
            lassign $last ta va
            set a [expr {max($ta, $t0)}]
            set b [expr {min($t, $t1)}]
            if {$b > $a && $t > $ta} {
                set fa [expr {$va + ($v - $va) * ($a - $ta) / ($t - $ta)}]
                set fb [expr {$va + ($v - $va) * ($b - $ta) / ($t - $ta)}]
                set sum [expr {$sum + 0.5 * ($fa + $fb) * ($b - $a)}]
            }
        }
        set last [list $t $v]
    }
    return $sum
}

# Fail unless the window from t0 to t1 lies inside the record, because the
# integral clips at the ends of the record and would read short
proc pulses::inside {times t0 t1 what} {
    if {[llength $times] < 2} {
        error "$what needs a record of two or more samples"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 < $first || $t1 > $last} {
        error [format "%s: window from %.6g to %.6g s is not inside the record from %.6g to %.6g s" \
            $what $t0 $t1 $first $last]
    }
}

# Time average from t0 to t1
proc pulses::average {times values t0 t1} {
    if {$t1 <= $t0} {
        error "average over an empty window from $t0 to $t1"
    }
    pulses::inside $times $t0 $t1 average
    return [expr {[pulses::integral $times $values $t0 $t1] / ($t1 - $t0)}]
}

# Minimum in a window, refined by a parabola through the lowest sample and
# its neighbours. Returns {time value}.
proc pulses::minimum {times values t0 t1} {
    set best -1
    set n [llength $times]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {$best < 0 || [lindex $values $i] < [lindex $values $best]} {
            set best $i
        }
    }
    if {$best < 0} {
        error "no sample between $t0 and $t1"
    }
    set tb [lindex $times $best]
    set vb [lindex $values $best]
    if {$best == 0 || $best == $n - 1} {
        return [list $tb $vb]
    }
    set h0 [expr {[lindex $times [expr {$best - 1}]] - $tb}]
    set h2 [expr {[lindex $times [expr {$best + 1}]] - $tb}]
    set d0 [expr {[lindex $values [expr {$best - 1}]] - $vb}]
    set d2 [expr {[lindex $values [expr {$best + 1}]] - $vb}]
    if {$h0 >= 0 || $h2 <= 0} {
        return [list $tb $vb]
    }
    set a [expr {($d2 / $h2 - $d0 / $h0) / ($h2 - $h0)}]
    set b [expr {$d2 / $h2 - $a * $h2}]
    if {$a <= 0} {
        return [list $tb $vb]
    }
    set shift [expr {-$b / (2.0 * $a)}]
    if {$shift < $h0 || $shift > $h2} {
        return [list $tb $vb]
    }
    return [list [expr {$tb + $shift}] [expr {$vb - $b * $b / (4.0 * $a)}]]
}

# Value of a sampled signal at time t, by linear interpolation
proc pulses::at {times values t} {
    set last {}
    foreach time $times value $values {
        if {$time >= $t} {
            if {$last eq "" || $time == $t} {
                return $value
            }
            lassign $last t0 v0
            return [expr {$v0 + ($value - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set last [list $time $value]
    }
    error "no sample at or after $t"
}

# Measure every test pulse: the charge that the step of the source puts
# through the test capacitance, the baseline before it, the amplitude of the
# falling output and its peaking time from the middle of the edge. Returns a
# list of dicts.
proc pulses::measure {times source output capacitance {window 2e-6}} {
    set results {}
    foreach edge [pulses::edges $times $source] {
        lassign $edge start end
        set middle [expr {0.5 * ($start + $end)}]
        set step [expr {[pulses::at $times $source $start] - [pulses::at $times $source $end]}]
        pulses::inside $times [expr {$start - $window}] [expr {$start + $window}] \
            [format "pulse at %.6g s" $middle]
        set baseline [pulses::average $times $output [expr {$start - $window}] [expr {$start - 2e-8}]]
        lassign [pulses::minimum $times $output $start [expr {$start + $window}]] peakTime peakValue
        lappend results [dict create time $middle charge [expr {$capacitance * $step}] \
            baseline $baseline amplitude [expr {$baseline - $peakValue}] \
            peaking [expr {$peakTime - $middle}]]
    }
    return $results
}
