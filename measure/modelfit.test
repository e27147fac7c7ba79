# Model fit tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here modelfit.tcl]
set cases [file join $here .. tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Points of the feedback law at unequal spacing
proc law_points {isat ut utRev} {
    set volts {}
    set amps {}
    foreach v {-0.09 -0.071 -0.05 -0.033 -0.02 -0.011 -0.004 0.0 0.003 0.008 0.015 0.027
               0.04 0.061 0.09 0.13 0.18 0.24 0.29} {
        lappend volts $v
        if {$v >= 0} {
            lappend amps [expr {$isat * (1.0 - exp(-$v / $ut))}]
        } else {
            lappend amps [expr {$isat * $utRev / $ut * (1.0 - exp(-$v / $utRev))}]
        }
    }
    return [list $volts $amps]
}

puts "modelfit: feedback law"

test mf-law-known {a known law comes back} -body {
    lassign [law_points 2.5e-9 0.03 0.025] volts amps
    set law [modelfit::mf_law $volts $amps]
    list [near [dict get $law isat] 2.5e-9 0.01] [near [dict get $law ut] 0.03 0.01] \
        [near [dict get $law ut_rev] 0.025 0.01]
} -result {1 1 1}

test mf-law-reversed-order {points in falling order give the same law} -body {
    lassign [law_points 2.5e-9 0.03 0.025] volts amps
    set law [modelfit::mf_law [lreverse $volts] [lreverse $amps]]
    list [near [dict get $law isat] 2.5e-9 0.01] [near [dict get $law ut_rev] 0.025 0.01]
} -result {1 1}

test mf-law-factor-two {twice the current gives twice the saturation current} -body {
    lassign [law_points 5e-9 0.03 0.025] volts amps
    near [dict get [modelfit::mf_law $volts $amps] isat] 5e-9 0.01
} -result 1

test mf-law-one-sided {a sweep with no points against the signal fails} -body {
    lassign [law_points 2.5e-9 0.03 0.025] volts amps
    modelfit::mf_law [lrange $volts 7 end] [lrange $amps 7 end]
} -returnCodes error -match glob -result {*at least 5 each*}

test mf-law-garbled {a point that is not a number fails} -body {
    lassign [law_points 2.5e-9 0.03 0.025] volts amps
    lset amps 3 nan?
    modelfit::mf_law $volts $amps
} -returnCodes error -match glob -result {*not a number*}

test mf-law-record-missing {a missing sweep record fails} -body {
    table::read [file join $cases no_such_sweep.dat] "feedback sweep"
} -returnCodes error -match glob -result {*does not exist*}

test mf-law-record-garbled {a garbled sweep record fails} -body {
    table::read [file join $cases garbled_sweep.dat] "feedback sweep"
} -returnCodes error -match glob -result {*not a number*}

puts "modelfit: open loop and feedback"

# Single-pole amplifier a0 / (1 + j f / fp), as v(out)/v(in) = -A
proc single_pole {a0 fp frequencies} {
    set re {}
    set im {}
    foreach f $frequencies {
        lassign [modelfit::cdiv [list [expr {-$a0}] 0.0] [list 1.0 [expr {$f / $fp}]]] r i
        lappend re $r
        lappend im $i
    }
    return [list $re $im]
}

test open-loop-known {DC gain and unity-gain frequency of a single pole} -body {
    set frequencies {}
    for {set k 0} {$k <= 180} {incr k} {
        lappend frequencies [expr {10.0 ** ($k / 20.0)}]
    }
    lassign [single_pole 1e4 2e4 $frequencies] re im
    set loop [modelfit::open_loop [lreverse $frequencies] [lreverse $re] [lreverse $im]]
    list [near [dict get $loop a0_db] 80.0 0.001] [near [dict get $loop unity] 2e8 0.01]
} -result {1 1}

test feedback-known {Cf and Rf come back from the closed loop} -body {
    set cf 0.5e-12
    set rf 12e6
    set ctest 0.2e-12
    set cnode 5e-12
    set w [expr {2.0 * acos(-1.0) * 1e5}]
    lassign [single_pole 1e4 2e4 {1e5}] re im
    set a [list [expr {-[lindex $re 0]}] [expr {-[lindex $im 0]}]]
    set yf [list [expr {1.0 / $rf}] [expr {$w * $cf}]]
    set denominator [modelfit::cmul $yf [list [expr {1.0 + [lindex $a 0]}] [lindex $a 1]]]
    set denominator [list [lindex $denominator 0] [expr {[lindex $denominator 1] + $w * ($ctest + $cnode)}]]
    set numerator [modelfit::cmul $a [list 0.0 [expr {-$w * $ctest}]]]
    lassign [modelfit::cdiv $numerator $denominator] h_re h_im
    set result [modelfit::feedback 1e5 $ctest $h_re $h_im [list [lindex $re 0] [lindex $im 0]] $cnode]
    list [near [dict get $result cf] $cf 1e-6] [near [dict get $result rf] $rf 1e-6]
} -result {1 1}

test amplifier-known {gm, rout and cout come back from a loaded open loop} -body {
    set load [dict create cf 0.5e-12 gf 1e-7 c0 4e-12 gpz 5e-7 r0 15e3]
    set re {}
    set im {}
    set frequencies {}
    foreach f {1 10 100 1e3 1e4 1e5 1e6 3e6 1e7 3e7 1e8} {
        set w [expr {2.0 * acos(-1.0) * $f}]
        lassign [modelfit::csa_load $load $w] l_re l_im
        set y [list [expr {1.0 / 1e6 + $l_re}] [expr {$w * 2.5e-12 + $l_im}]]
        lassign [modelfit::cdiv [list -15e-3 0.0] $y] r i
        lappend frequencies $f
        lappend re $r
        lappend im $i
    }
    set fit [modelfit::amplifier $frequencies $re $im 50e6 $load]
    list [near [dict get $fit gm] 15e-3 1e-6] [near [dict get $fit rout] 1e6 1e-6] \
        [near [dict get $fit cout] 2.5e-12 1e-6]
} -result {1 1 1}

puts "modelfit: records"

test rise-known {10-90 % time of a known exponential} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 600} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {$t < 100e-9 ? 0.4 : 0.4 + 0.01 * (1.0 - exp(-($t - 100e-9) / 10e-9))}]
    }
    near [modelfit::rise_time $times $values 100e-9] [expr {10e-9 * log(9.0)}] 0.02
} -result 1

test rise-flat {a record with no step fails} -body {
    modelfit::rise_time {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9} \
        {0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4} 2e-9
} -returnCodes error -match glob -result {*no step*}

test pulse-height-known {height of a known falling pulse} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 5e-9}]
        set x [expr {($t - 1e-6) / 60e-9}]
        lappend times $t
        lappend values [expr {$t <= 1e-6 ? 0.45 : 0.45 - 0.05 * $x * exp(1.0 - $x)}]
    }
    near [modelfit::pulse_height $times $values 1e-6] 0.05 0.001
} -result 1

test pulse-height-rising {a pulse that rises from rest fails} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend times $t
        lappend values [expr {$t <= 1e-6 ? 0.45 : 0.46}]
    }
    modelfit::pulse_height $times $values 1e-6
} -returnCodes error -match glob -result {*no pulse*}

test swing-edge-known {the edge of a sweep that saturates at a known level} -body {
    set inputs {}
    set outputs {}
    for {set k 0} {$k <= 400} {incr k} {
        set x [expr {-$k * 1e-6}]
        lappend inputs $x
        lappend outputs [expr {0.45 + 0.5 * tanh(-$x * 1e4 / 0.5)}]
    }
    set edge [modelfit::swing_edge $inputs $outputs 1e4]
    expr {abs($edge - (0.45 + 0.5 * sqrt(0.99))) < 0.005}
} -result 1

test swing-edge-never {a sweep that keeps its gain fails} -body {
    modelfit::swing_edge {0 -1e-6 -2e-6 -3e-6} {0.45 0.46 0.47 0.48} 1e4
} -returnCodes error -match glob -result {*never falls*}

puts "modelfit: shaper"

test shaper-known {a known pole-zero network and shaper come back} -body {
    set law [dict create isat 2.6e-9 ut 0.03 ut_rev 0.026 vt 0.0259]
    set times {0.0}
    set drive {0.0}
    for {set k 1} {$k <= 300} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend drive [expr {$t < 5e-9 ? 0.05 * $t / 5e-9 : 0.05}]
    }
    set unit [modelfit::shaper_response $times $drive 4e-12 $law 8 15e3 60e-9 12e-9]
    set output [lmap u $unit {expr {21e3 * $u}}]
    set fit [modelfit::shaper $times $drive $output 4e-12 $law 8 {12e3 50e-9 6e-9}]
    list [near [dict get $fit rsh] 21e3 0.02] [near [dict get $fit tau_rc] 60e-9 0.03] \
        [near [dict get $fit tau_lag] 12e-9 0.05] [near [dict get $fit r0] 15e3 0.03]
} -result {1 1 1 1}

test shaper-flat {a record whose output does not move fails} -body {
    modelfit::shaper [lrepeat 30 0.0] [lrepeat 30 0.0] [lrepeat 30 0.0] 4e-12 \
        [dict create isat 2.6e-9 ut 0.03 ut_rev 0.026 vt 0.0259] 8 {15e3 60e-9 5e-9}
} -returnCodes error -match glob -result {*less than 1 mV*}

test pz-branch-known {C0 and R0 from the admittance of the pole-zero branch} -body {
    set w [expr {2.0 * acos(-1.0) * 1e6}]
    set branch [modelfit::cdiv {1.0 0.0} [list 5e-7 [expr {$w * 4e-12}]]]
    set z [list [expr {[lindex $branch 0] + 15e3 + 50.0}] [lindex $branch 1]]
    lassign [modelfit::cdiv {1.0 0.0} $z] y_re y_im
    set result [modelfit::pz_branch 1e6 $y_re $y_im 50.0 5e-7]
    list [near [dict get $result c0] 4e-12 1e-4] [near [dict get $result r0] 15e3 1e-4]
} -result {1 1}

cleanupTests
