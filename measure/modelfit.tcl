# Fits of the behavioural model's parameters

namespace eval modelfit {}

# Complex helpers on {re im} pairs
proc modelfit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc modelfit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# Check that lists are numbers of equal length, with at least a minimum count
proc modelfit::numbers {what minimum args} {
    set length [llength [lindex $args 0]]
    foreach values $args {
        if {[llength $values] != $length} {
            error "$what: lists of unequal length ([llength $values] against $length)"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$what: '$value' is not a number"
            }
        }
    }
    if {$length < $minimum} {
        error "$what: $length points, at least $minimum needed"
    }
}

# Sort points by their first list
proc modelfit::sorted {xs args} {
    set order [lsort -real -indices $xs]
    set result {}
    foreach values [list $xs {*}$args] {
        set column {}
        foreach index $order {
            lappend column [lindex $values $index]
        }
        lappend result $column
    }
    return $result
}

# Minimum of a function of one variable on [low, high] by golden section;
# fails when the minimum sits on an end, because the range then hides it
proc modelfit::golden {function low high {tolerance 1e-6}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    while {($b - $a) > $tolerance * (abs($a) + abs($b))} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    set best [expr {($a + $b) / 2.0}]
    set span [expr {$high - $low}]
    if {$best - $low < 1e-3 * $span || $high - $best < 1e-3 * $span} {
        error "minimum at the end of the range \[$low, $high\]"
    }
    return $best
}

# Weak-inversion law of the feedback MOS, I_sat (1 - exp(-V/Ut)) for V >= 0
# and I_sat Ut_rev/Ut (1 - exp(-V/Ut_rev)) below, which has the same slope
# at zero. Isat follows from Ut by least squares.
proc modelfit::forward_residual {volts amps ut} {
    set top 0.0
    set bottom 0.0
    foreach v $volts i $amps {
        set f [expr {1.0 - exp(-$v / $ut)}]
        set top [expr {$top + $i * $f}]
        set bottom [expr {$bottom + $f * $f}]
    }
    set isat [expr {$top / $bottom}]
    set sum 0.0
    foreach v $volts i $amps {
        set sum [expr {$sum + ($i - $isat * (1.0 - exp(-$v / $ut))) ** 2}]
    }
    return [list $sum $isat]
}

proc modelfit::reverse_residual {volts amps isat ut utRev} {
    set sum 0.0
    foreach v $volts i $amps {
        set sum [expr {$sum + ($i - $isat * $utRev / $ut * (1.0 - exp(-$v / $utRev))) ** 2}]
    }
    return $sum
}

proc modelfit::mf_law {volts amps} {
    modelfit::numbers "feedback law" 10 $volts $amps
    set forwardV {}
    set forwardI {}
    set reverseV {}
    set reverseI {}
    foreach v $volts i $amps {
        if {$v >= 0} {
            lappend forwardV $v
            lappend forwardI $i
        } else {
            lappend reverseV $v
            lappend reverseI $i
        }
    }
    if {[llength $forwardV] < 5 || [llength $reverseV] < 5} {
        error "feedback law: [llength $forwardV] points in the signal direction and\
            [llength $reverseV] against it, at least 5 each needed"
    }
    if {[tcl::mathfunc::max {*}$forwardV] < 0.05} {
        error "feedback law: the points in the signal direction end below 50 mV, short of saturation"
    }

    set ut [modelfit::golden [list apply {{v i ut} {
        lindex [modelfit::forward_residual $v $i $ut] 0
    }} $forwardV $forwardI] 0.005 0.2]
    set isat [lindex [modelfit::forward_residual $forwardV $forwardI $ut] 1]
    if {$isat <= 0} {
        error "feedback law: saturation current $isat is not positive"
    }
    set utRev [modelfit::golden [list apply {{v i isat ut utRev} {
        modelfit::reverse_residual $v $i $isat $ut $utRev
    }} $reverseV $reverseI $isat $ut] 0.005 0.2]
    return [dict create isat $isat ut $ut ut_rev $utRev]
}

# Value of a complex transfer at frequency f, linear in log frequency
proc modelfit::interpolate_complex {frequencies re im f} {
    modelfit::numbers "complex transfer" 2 $frequencies $re $im
    lassign [modelfit::sorted $frequencies $re $im] frequencies re im
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f0 [lindex $frequencies [expr {$index - 1}]]
        set f1 [lindex $frequencies $index]
        if {$f >= $f0 && $f <= $f1} {
            set t [expr {log($f / $f0) / log($f1 / $f0)}]
            set previous [expr {$index - 1}]
            return [list \
                [expr {[lindex $re $previous] + $t * ([lindex $re $index] - [lindex $re $previous])}] \
                [expr {[lindex $im $previous] + $t * ([lindex $im $index] - [lindex $im $previous])}]]
        }
    }
    error "frequency $f is outside the sweep"
}

# Open-loop gain at the lowest frequency and the frequency where it falls
# through one
proc modelfit::open_loop {frequencies re im} {
    modelfit::numbers "open-loop sweep" 3 $frequencies $re $im
    lassign [modelfit::sorted $frequencies $re $im] frequencies re im
    set magnitudes {}
    foreach a $re b $im {
        lappend magnitudes [expr {hypot($a, $b)}]
    }
    set a0 [lindex $magnitudes 0]
    if {$a0 <= 1.0} {
        error "open-loop gain [format %.3g $a0] at [lindex $frequencies 0] Hz is not above one"
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            set t [expr {log($m0) / (log($m0) - log($m1))}]
            set unity [expr {$f0 * ($f1 / $f0) ** $t}]
            return [dict create a0 $a0 a0_db [expr {20.0 * log10($a0)}] unity $unity]
        }
    }
    error "open-loop gain does not fall through one inside the sweep"
}

# Feedback admittance from the closed-loop transfer from the test source to
# the CSA output, H = -A s Ct / (s (Ct + Cin) + Yf (1 + A)), where the open-loop
# ratio G = v(out)/v(in) = -A. cnode is the capacitance of in to ground,
# which only enters the small correction for finite A.
proc modelfit::feedback {f ctest h_re h_im open cnode} {
    modelfit::numbers "feedback admittance" 1 [list $f $ctest $h_re $h_im $cnode]
    set w [expr {2.0 * acos(-1.0) * $f}]
    lassign $open g_re g_im
    set a [list [expr {-$g_re}] [expr {-$g_im}]]
    set sct [list 0.0 [expr {$w * $ctest}]]
    set numerator [modelfit::cdiv [modelfit::cmul $a $sct] [list $h_re $h_im]]
    set numerator [list [expr {-[lindex $numerator 0]}] \
        [expr {-[lindex $numerator 1] - $w * ($ctest + $cnode)}]]
    set yf [modelfit::cdiv $numerator [list [expr {1.0 + [lindex $a 0]}] [lindex $a 1]]]
    lassign $yf g b
    if {$g <= 0 || $b <= 0} {
        error "feedback admittance [format {%.3g %+.3gj} $g $b] S is not a capacitor beside a resistor"
    }
    return [dict create cf [expr {$b / $w}] rf [expr {1.0 / $g}]]
}

# Time between 10 % and 90 % of a step that starts at t0, the top taken as
# the record's maximum after t0
proc modelfit::rise_time {times values t0} {
    modelfit::numbers "rise record" 10 $times $values
    set base {}
    set top {}
    foreach t $times v $values {
        if {$t <= $t0} {
            set base $v
        } elseif {$top eq "" || $v > $top} {
            set top $v
        }
    }
    if {$base eq "" || $top eq ""} {
        error "rise record does not span the step at $t0 s"
    }
    set height [expr {$top - $base}]
    if {$height < 1e-3} {
        error "rise record holds no step (height [format %.3g $height] V)"
    }
    set crossings {}
    foreach level {0.1 0.9} {
        set target [expr {$base + $level * $height}]
        set found {}
        set previousT {}
        foreach t $times v $values {
            if {$t > $t0 && $previousT ne "" && $previousV < $target && $v >= $target} {
                set found [expr {$previousT + ($target - $previousV) / ($v - $previousV) * ($t - $previousT)}]
                break
            }
            set previousT $t
            set previousV $v
        }
        if {$found eq ""} {
            error "rise record never crosses [expr {int($level * 100)}] %"
        }
        lappend crossings $found
    }
    return [expr {[lindex $crossings 1] - [lindex $crossings 0]}]
}


# Current of the pole-zero MOS, copies of the feedback MOS's law, with its
# source lifted by rise above rest (law holds isat, ut, ut_rev and the
# thermal voltage vt)
proc modelfit::law_current {law copies v rise} {
    dict with law {}
    set source [expr {exp(min(-$rise / $vt, 40.0))}]
    if {$v >= 0} {
        return [expr {$source * $copies * $isat * (1.0 - exp(-$v / $ut))}]
    }
    return [expr {$source * $copies * $isat * $ut_rev / $ut * (1.0 - exp(min(-$v / $ut_rev, 40.0)))}]
}

# Response of the pole-zero network and shaper to a drive record, for
# rsh = 1. With w the voltage across C0 and the shaper input a virtual
# ground, i = (V - w) / r0 and C0 dw/dt = i - Ipz(w), where the MOS's
# source sits V - w above rest. Two first-order sections of tau_rc and
# tau_lag then carry -rsh i to the output. Each record interval is cut
# into steps of at most dt, with exponential Euler steps.
proc modelfit::shaper_response {times drive c0 law copies r0 tauRc tauLag {dt 0.25e-9}} {
    set w 0.0
    set i 0.0
    set y1 0.0
    set y2 0.0
    set out {0.0}
    set tauCr [expr {$r0 * $c0}]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times [expr {$k - 1}]]
        set span [expr {[lindex $times $k] - $t0}]
        set v0 [lindex $drive [expr {$k - 1}]]
        set dv [expr {[lindex $drive $k] - $v0}]
        set steps [expr {max(1, int(ceil($span / $dt)))}]
        set h [expr {$span / $steps}]
        set decayCr [expr {exp(-$h / $tauCr)}]
        set decayRc [expr {exp(-$h / $tauRc)}]
        set decayLag [expr {exp(-$h / $tauLag)}]
        for {set n 1} {$n <= $steps} {incr n} {
            set vMid [expr {$v0 + $dv * ($n - 0.5) / $steps}]
            set vEnd [expr {$v0 + $dv * double($n) / $steps}]
            set force [expr {$vMid - $r0 * [modelfit::law_current $law $copies $w [expr {$vMid - $w}]]}]
            set w [expr {$w * $decayCr + (1.0 - $decayCr) * $force}]
            set iNew [expr {($vEnd - $w) / $r0}]
            set y1New [expr {$y1 * $decayRc - (1.0 - $decayRc) * ($i + $iNew) / 2.0}]
            set y2 [expr {$y2 * $decayLag + (1.0 - $decayLag) * ($y1 + $y1New) / 2.0}]
            set y1 $y1New
            set i $iNew
        }
        lappend out $y2
    }
    return $out
}

# Least-squares scale of a unit response and the rms of what is left
proc modelfit::scale_fit {unit target} {
    set top 0.0
    set bottom 0.0
    foreach u $unit y $target {
        set top [expr {$top + $u * $y}]
        set bottom [expr {$bottom + $u * $u}]
    }
    if {$bottom == 0.0} {
        error "scale fit: the unit response is zero"
    }
    set scale [expr {$top / $bottom}]
    set sum 0.0
    foreach u $unit y $target {
        set sum [expr {$sum + ($y - $scale * $u) ** 2}]
    }
    return [list $scale [expr {sqrt($sum / [llength $target])}]]
}

# Nelder-Mead simplex minimum of a function of a point (a list), a fixed
# number of iterations from a start point and relative step
proc modelfit::simplex {function start step iterations} {
    set size [llength $start]
    set points [list $start]
    for {set j 0} {$j < $size} {incr j} {
        set point $start
        lset point $j [expr {[lindex $start $j] + $step}]
        lappend points $point
    }
    set values {}
    foreach point $points {
        lappend values [{*}$function $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $values]
        set sortedPoints {}
        set sortedValues {}
        foreach index $order {
            lappend sortedPoints [lindex $points $index]
            lappend sortedValues [lindex $values $index]
        }
        set points $sortedPoints
        set values $sortedValues
        set worst [lindex $points end]
        set centre {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach point [lrange $points 0 end-1] {
                set sum [expr {$sum + [lindex $point $j]}]
            }
            lappend centre [expr {$sum / $size}]
        }
        set reflected {}
        foreach c $centre x $worst {
            lappend reflected [expr {2.0 * $c - $x}]
        }
        set fr [{*}$function $reflected]
        if {$fr < [lindex $values 0]} {
            set expanded {}
            foreach c $centre x $worst {
                lappend expanded [expr {3.0 * $c - 2.0 * $x}]
            }
            set fe [{*}$function $expanded]
            if {$fe < $fr} {
                lset points end $expanded
                lset values end $fe
            } else {
                lset points end $reflected
                lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $fr
        } else {
            set contracted {}
            foreach c $centre x $worst {
                lappend contracted [expr {($c + $x) / 2.0}]
            }
            set fc [{*}$function $contracted]
            if {$fc < [lindex $values end]} {
                lset points end $contracted
                lset values end $fc
            } else {
                set best [lindex $points 0]
                for {set k 1} {$k <= $size} {incr k} {
                    set shrunk {}
                    foreach b $best x [lindex $points $k] {
                        lappend shrunk [expr {($b + $x) / 2.0}]
                    }
                    lset points $k $shrunk
                    lset values $k [{*}$function $shrunk]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    return [list [lindex $points $best] [lindex $values $best]]
}

# Shaper fit: r0, tau_rc and tau_lag by simplex in their logarithms, rsh
# by least squares. The two low-pass time constants enter alike, so the
# larger is reported as tau_rc.
proc modelfit::shaper {times drive output c0 law copies start} {
    modelfit::numbers "shaper record" 20 $times $drive $output
    if {[tcl::mathfunc::max {*}[lmap v $output {expr {abs($v)}}]] < 1e-3} {
        error "shaper record: the output moves by less than 1 mV"
    }
    set function [list apply {{times drive output c0 law copies point} {
        lassign $point r0 tauRc tauLag
        set unit [modelfit::shaper_response $times $drive $c0 $law $copies \
            [expr {exp($r0)}] [expr {exp($tauRc)}] [expr {exp($tauLag)}]]
        lindex [modelfit::scale_fit $unit $output] 1
    }} $times $drive $output $c0 $law $copies]
    set logStart [lmap value $start {expr {log($value)}}]
    lassign [modelfit::simplex $function $logStart 0.2 80] best rms
    lassign [lmap value $best {expr {exp($value)}}] r0 tauA tauB
    set unit [modelfit::shaper_response $times $drive $c0 $law $copies $r0 $tauA $tauB]
    set rsh [lindex [modelfit::scale_fit $unit $output] 0]
    if {$r0 <= 0 || $rsh <= 0} {
        error "shaper fit: r0 [format %.4g $r0] or rsh [format %.4g $rsh] is not positive"
    }
    return [dict create r0 $r0 rsh $rsh tau_rc [expr {max($tauA, $tauB)}] \
        tau_lag [expr {min($tauA, $tauB)}] rms $rms]
}

# Pole-zero network seen from its drive at frequency f: Z = Rs + R0 + 1/(jwC0 + g)
# with the shaper input a virtual ground, where Rs is the source resistance
# and g the small-signal conductance of the pole-zero MOS
proc modelfit::pz_branch {f y_re y_im rs g} {
    modelfit::numbers "pole-zero admittance" 1 [list $f $y_re $y_im $rs $g]
    set w [expr {2.0 * acos(-1.0) * $f}]
    lassign [modelfit::cdiv {1.0 0.0} [list $y_re $y_im]] z_re z_im
    if {$z_im >= 0} {
        error "pole-zero admittance at $f Hz is not capacitive"
    }
    # Take 1/(jwC0 + g) apart from R0: its real part g/(g^2 + w^2 C0^2) is
    # small, so two passes on C0 settle it
    set c0 [expr {-1.0 / ($w * $z_im)}]
    for {set pass 0} {$pass < 3} {incr pass} {
        lassign [modelfit::cdiv {1.0 0.0} [list $g [expr {$w * $c0}]]] p_re p_im
        set c0 [expr {-1.0 / ($w * $z_im) * (-$p_im * $w * $c0)}]
    }
    lassign [modelfit::cdiv {1.0 0.0} [list $g [expr {$w * $c0}]]] p_re p_im
    set r0 [expr {$z_re - $rs - $p_re}]
    if {$r0 <= 0} {
        error "pole-zero admittance at $f Hz leaves no R0"
    }
    return [dict create c0 $c0 r0 $r0]
}

proc modelfit::pz_capacitance {f y_re y_im rs g} {
    dict get [modelfit::pz_branch $f $y_re $y_im $rs $g] c0
}

proc modelfit::pz_resistance {f y_re y_im rs g} {
    dict get [modelfit::pz_branch $f $y_re $y_im $rs $g] r0
}

# Height of a pulse that falls from rest after t0: the mean over the last
# 100 ns before t0 less the least value after it
proc modelfit::pulse_height {times values t0} {
    modelfit::numbers "pulse record" 10 $times $values
    set rest {}
    set least {}
    foreach t $times v $values {
        if {$t > $t0 - 100e-9 && $t <= $t0} {
            lappend rest $v
        } elseif {$t > $t0 && ($least eq "" || $v < $least)} {
            set least $v
        }
    }
    if {[llength $rest] < 2 || $least eq ""} {
        error "pulse record does not hold 100 ns of rest before $t0 s and the pulse after it"
    }
    set height [expr {[tcl::mathop::+ {*}$rest] / [llength $rest] - $least}]
    if {$height <= 0} {
        error "pulse record holds no pulse below its rest"
    }
    return $height
}

# Load of the CSA output in the behavioural channel at angular frequency w:
# Cf and the feedback MOS to a held input, and the pole-zero branch into the
# shaper's virtual ground
proc modelfit::csa_load {load w} {
    dict with load {}
    set branch [modelfit::cdiv {1.0 0.0} [list $gpz [expr {$w * $c0}]]]
    set branch [list [expr {[lindex $branch 0] + $r0}] [lindex $branch 1]]
    lassign [modelfit::cdiv {1.0 0.0} $branch] b_re b_im
    return [list [expr {$gf + $b_re}] [expr {$w * $cf + $b_im}]]
}

# Transconductance amplifier gm into rout || cout from the open-loop ratio
# G = v(out)/v(in) with in held, A = -G = gm / (1/rout + jw cout + Yload).
# 1/A is linear in 1/gm, 1/(gm rout) and cout/gm, so the fit is linear
# least squares over the points up to fmax, each weighted by 1/|1/A|.
proc modelfit::amplifier {frequencies re im fmax load} {
    modelfit::numbers "open-loop sweep" 3 $frequencies $re $im
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    set used 0
    foreach f $frequencies g_re $re g_im $im {
        if {$f > $fmax} {
            continue
        }
        incr used
        set w [expr {2.0 * acos(-1.0) * $f}]
        lassign [modelfit::cdiv {1.0 0.0} [list [expr {-$g_re}] [expr {-$g_im}]]] b_re b_im
        lassign [modelfit::csa_load $load $w] l_re l_im
        set weight [expr {1.0 / hypot($b_re, $b_im)}]
        foreach row [list [list $l_re 1.0 0.0 $b_re] [list $l_im 0.0 $w $b_im]] {
            set row [lmap value $row {expr {$value * $weight}}]
            for {set j 0} {$j < 3} {incr j} {
                for {set k 0} {$k < 3} {incr k} {
                    lset matrix $j $k [expr {[lindex $matrix $j $k] + [lindex $row $j] * [lindex $row $k]}]
                }
                lset vector $j [expr {[lindex $vector $j] + [lindex $row $j] * [lindex $row 3]}]
            }
        }
    }
    if {$used < 3} {
        error "open-loop sweep: $used points below [format %.3g $fmax] Hz, at least 3 needed"
    }
    lassign [modelfit::solve3 $matrix $vector] p q r
    if {$p <= 0 || $q <= 0 || $r <= 0} {
        error "open-loop fit gives no positive gm, rout and cout ([format {%.3g %.3g %.3g} $p $q $r])"
    }
    return [dict create gm [expr {1.0 / $p}] rout [expr {$p / $q}] cout [expr {$r / $p}]]
}

proc modelfit::det3 {m} {
    lassign $m a b c
    expr {[lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
        - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
        + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}
}

# Solve a 3 by 3 linear system by Cramer's rule
proc modelfit::solve3 {matrix vector} {
    set d [modelfit::det3 $matrix]
    if {$d == 0.0} {
        error "singular system"
    }
    set result {}
    for {set k 0} {$k < 3} {incr k} {
        set m $matrix
        for {set j 0} {$j < 3} {incr j} {
            lset m $j $k [lindex $vector $j]
        }
        lappend result [expr {[modelfit::det3 $m] / $d}]
    }
    return $result
}

# Edge of the linear swing on one side of rest: the output where the local
# gain of a sweep that walks away from rest first falls below a share of the
# open-loop gain
proc modelfit::swing_edge {inputs outputs a0 {share 0.01}} {
    modelfit::numbers "swing sweep" 3 $inputs $outputs
    for {set index 1} {$index < [llength $inputs]} {incr index} {
        set previous [expr {$index - 1}]
        set dx [expr {[lindex $inputs $index] - [lindex $inputs $previous]}]
        if {$dx == 0.0} {
            error "swing sweep: two points at the same input"
        }
        set gain [expr {abs(([lindex $outputs $index] - [lindex $outputs $previous]) / $dx)}]
        if {$gain < $share * $a0} {
            return [lindex $outputs $previous]
        }
    }
    error "swing sweep: the gain never falls below [expr {$share * 100}] % of the open-loop gain"
}
