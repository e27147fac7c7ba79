# Loop-gain probe tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here table.tcl]
source [file join $here ngspice.tcl]
source [file join $here tian.tcl]
set cells [ngspice::read_file [file join $here .. tests cases loop_cells.spice]]
set flat [ngspice::read_file [file join $here .. tests cases flat_cells.spice]]

# Crossover and phase margin of dc / ((1 + s tau1) (1 + s tau2))
proc two_pole_margin {dc tau1 tau2} {
    set pi [expr {acos(-1)}]
    set low 1e3
    set high 1e10
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set w [expr {2 * $pi * $f}]
        set m [expr {$dc / hypot(1, $w * $tau1) / hypot(1, $w * $tau2)}]
        if {$m > 1} { set low $f } else { set high $f }
    }
    set w [expr {2 * $pi * $low}]
    set phase [expr {-(atan($w * $tau1) + atan($w * $tau2)) * 180 / $pi}]
    return [list $low [expr {180 + $phase}]]
}

# Closed form of the test loop: gm Ra / (1 + s Ra Ca) times gm Ry / (1 + s Ry Cy),
# with gm = 1 mS, Ra = 100 kOhm and Ca = 1 pF. Net y holds 10 kOhm and 2.5 pF
# on the driver side and the stage's 20 kOhm and 0.5 pF input load, so
# Ry = 6.67 kOhm and Cy = 3 pF with the loop closed.
proc loaded_loop {} {
    set ry [expr {1.0 / (1.0 / 10e3 + 1.0 / 20e3)}]
    set dc [expr {1e-3 * 100e3 * 1e-3 * $ry}]
    return [list $dc {*}[two_pole_margin $dc 1e-7 [expr {$ry * 3e-12}]]]
}

test tian-break {the load pin moves to a new net and the probe is added} -body {
    set edited [tian::break_net $cells loop y {{Xforward 1}} tian]
    list [regexp -line {^Xforward y_tian_load a stage$} $edited] \
        [regexp -line {^Vtian y y_tian_load dc 0 ac 1$} $edited] \
        [regexp -line {^Itian 0 y dc 0 ac 0$} $edited] \
        [regexp -line {^Xreturn a y inverter$} $edited]
} -result {1 1 1 1}

test tian-wrong-net {a pin on another net fails} -body {
    tian::break_net $cells loop y {{Xforward 2}} tian
} -returnCodes error -result "pin 2 of Xforward in loop is on net a, not y"

test tian-missing-instance {an instance that is not there fails} -body {
    tian::break_net $cells loop y {{XM1 2}} tian
} -returnCodes error -result "subcircuit loop lacks instances of xm1"

test tian-missing-subckt {a subcircuit that is not there fails} -body {
    tian::break_net $cells csa y {{Xforward 1}} tian
} -returnCodes error -result "no subcircuit csa holding xforward was found in the netlist"

test tian-find-break {the gates of every finger of the found device move to the load side} -body {
    set breaks {}
    foreach finger [netlist::find_device $flat csa sg13_lv_nmos {drain fold gate in source vss}] {
        lappend breaks [list [dict get $finger instance] [dict get $finger pins gate]]
    }
    set edited [tian::break_net $flat csa in $breaks tian]
    list [regexp -line {^X0 vss in_tian_load fold vss sg13_lv_nmos w=10u l=0.13u ng=25 ad=0 } $edited] \
        [regexp -line {^X8 fold in_tian_load vss vss sg13_lv_nmos } $edited] \
        [regexp -line {^X5 in vfb csa_out vss } $edited] \
        [regexp -line {^Vtian in in_tian_load dc 0 ac 1$} $edited]
} -result {1 1 1 1}

test tian-two-pole {a synthetic two-pole loop gives its closed-form margin} -body {
    set pi [expr {acos(-1)}]
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 20.0)}]
        set w [expr {2 * $pi * $f}]
        # 1000 / ((1 + j w 1e-7) (1 + j w 2.5e-8))
        set a [list 1.0 [expr {$w * 1e-7}]]
        set b [list 1.0 [expr {$w * 2.5e-8}]]
        lappend frequencies $f
        lappend gains [tian::div {1000.0 0.0} [tian::mul $a $b]]
    }
    set result [tian::margin $frequencies $gains]
    lassign [two_pole_margin 1000.0 1e-7 2.5e-8] fc pm
    list [expr {abs([dict get $result margin] - $pm) < 0.5}] \
        [expr {abs([dict get $result crossover] / $fc - 1) < 0.02}] \
        [format %.1f [dict get $result dc_db]]
} -result {1 1 60.0}

# A bilateral loop broken between x and y: gm = 1 mS from vy sinks current
# from x, Ga = 10 uS from x to ground, Gl = 10 uS from y to ground and the
# reverse path Gr = 100 uS from x to y. With the currents into the two-port,
# Y11 = Ga + Gr, Y12 = gm - Gr, Y21 = -Gr and Y22 = Gl + Gr, and the loop gain
# is T = (Y12 + Y21) / (Y11 + Y22) = (gm - 2 Gr) / (Ga + Gl + 2 Gr) = 40/11.
# With 1 V in the probe, vx = vy + 1 and Ga vx + (gm + Gl) vy = 0, and the
# probe carries i1 = Gl vy - Gr into y. With 1 A into x and the probe at
# 0 V, vx = vy = 1 / (Ga + gm + Gl) and i2 = Gl vy.
test tian-bilateral {a resistive loop with a reverse path gives its closed-form gain} -body {
    set gm 1e-3
    set ga 1e-5
    set gl 1e-5
    set gr 1e-4
    set total [expr {$ga + $gm + $gl}]
    set vy1 [expr {-$ga / $total}]
    set v1 [expr {($gm + $gl) / $total}]
    set i1 [expr {$gl * $vy1 - $gr}]
    set v2 [expr {1.0 / $total}]
    set i2 [expr {$gl * $v2}]
    lassign [tian::loop_gain [list $v1 0] [list $i1 0] [list $v2 0] [list $i2 0]] re im
    list [format %.6f $re] [format %.6f $im] [format %.6f [expr {40.0 / 11}]]
} -result {3.636364 0.000000 3.636364}

test tian-positive-feedback {a loop that starts near 180 degrees fails} -body {
    tian::margin {1 10 100} {{-10 0} {-5 -1} {-0.5 -0.5}}
} -returnCodes error -match glob -result "*not negative feedback*"

test tian-no-crossing {a loop that never falls to unity fails} -body {
    tian::margin {1 10 100} {{10 0} {9 -1} {8 -2}}
} -returnCodes error -match glob -result "*never falls below unity*"

# The load on the break draws current from the probe, so the current run,
# the direction of the injector and the sign of i(vtian) all reach the
# result. A reversed injector or a flipped i(vtian) reads 66.0 dB and 9.0 deg.
test tian-ngspice {ngspice probe runs on the loaded test loop give its closed-form gain and margin} -setup {
    set work [file join $here .. build tests tian_run]
    file delete -force $work
    file mkdir $work
} -body {
    set body [join [list [tian::break_net $cells loop y {{Xforward 1}} tian] "Xdut top loop"] "\n"]
    set result [tian::measure $work test $body xdut y tian "dec 20 1e3 1e10"]
    lassign [loaded_loop] dc fc pm
    list [expr {abs([dict get $result margin] - $pm) < 0.2}] \
        [expr {abs([dict get $result crossover] / $fc - 1) < 0.02}] \
        [expr {abs([dict get $result dc_db] - 20 * log10($dc)) < 0.01}] \
        [format %.1f [dict get $result dc_db]]
} -cleanup {
    file delete -force $work
} -result {1 1 1 56.5}

# The checks run on the operating point before the probe runs, and a check
# that quits stops the run before any probe data is written
test tian-check-passes {checks that hold leave the measured margin as it is} -setup {
    set work [file join $here .. build tests tian_check]
    file delete -force $work
    file mkdir $work
} -body {
    set body [join [list [tian::break_net $cells loop y {{Xforward 1}} tian] "Xdut top loop"] "\n"]
    set checks [list "if abs(v(xdut.y)) > 0.001" "  echo \"loop at rest off zero\"" "  quit 1" "end"]
    set result [tian::measure $work test $body xdut y tian "dec 20 1e3 1e10" $checks]
    lassign [loaded_loop] dc fc pm
    list [expr {abs([dict get $result margin] - $pm) < 0.2}] [format %.1f [dict get $result dc_db]]
} -cleanup {
    file delete -force $work
} -result {1 56.5}

test tian-check-stops {a check that quits fails the run and writes no probe data} -setup {
    set work [file join $here .. build tests tian_check]
    file delete -force $work
    file mkdir $work
} -body {
    set body [join [list [tian::break_net $cells loop y {{Xforward 1}} tian] "Xdut top loop"] "\n"]
    set checks [list "if abs(v(xdut.y)) < 1" "  echo \"loop at rest off zero\"" "  quit 1" "end"]
    set code [catch {tian::measure $work test $body xdut y tian "dec 20 1e3 1e10" $checks} message]
    list $code [string match "*exited with an error*" $message] \
        [expr {[string first "loop at rest off zero" [ngspice::read_file [file join $work loop_test.log]]] >= 0}] \
        [file exists [file join $work loop_test_voltage.dat]]
} -cleanup {
    file delete -force $work
} -result {1 1 1 0}

cleanupTests
