# Best-fit line and integral nonlinearity

namespace eval inl {}

# Fit y = a + b x by least squares over the pairs, in any order, and return a
# dict with the intercept, the slope, the full scale (fitted output at the
# largest |x|), the INL as a percentage of that full scale, and the x of the
# worst point
proc inl::fit {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "INL fit needs as many outputs as charges ($n charges, [llength $ys] outputs)"
    }
    if {$n < 3} {
        error "INL fit needs at least three points, not $n"
    }

    # mean and spread
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "INL fit needs at least two different charges"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]

    # full scale at the largest charge
    set xFull [lindex $xs 0]
    foreach x $xs {
        if {abs($x) > abs($xFull)} {
            set xFull $x
        }
    }
    set fullScale [expr {abs($intercept + $slope * $xFull)}]
    if {$fullScale == 0} {
        error "INL fit has a full scale of zero"
    }

    # worst residual
    set worst -1.0
    set worstX {}
    foreach x $xs y $ys {
        set residual [expr {abs($y - $intercept - $slope * $x)}]
        if {$residual > $worst} {
            set worst $residual
            set worstX $x
        }
    }
    return [dict create intercept $intercept slope $slope fullscale $fullScale \
        inl_pct [expr {100.0 * $worst / $fullScale}] worst_x $worstX]
}
