# INL fit tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] inl.tcl]
set cases [file join [file dirname [info script]] .. tests cases]

proc read_points {path} {
    set channel [open $path r]
    set xs {}
    set ys {}
    while {[gets $channel line] >= 0} {
        if {[string index [string trim $line] 0] in {"#" ""}} continue
        lappend xs [lindex $line 0]
        lappend ys [lindex $line 1]
    }
    close $channel
    return [list $xs $ys]
}

test inl-symmetric {a bump d at the centre of five equal steps leaves 0.8 d against 4 + d/5} -body {
    set fit [inl::fit {0 1 2 3 4} {0 1 2.1 3 4}]
    list [format %.6f [dict get $fit slope]] [format %.4f [dict get $fit inl_pct]] [dict get $fit worst_x]
} -result {1.000000 1.9900 2}

test inl-ascending {unequal charges in rising order find the 50 fC bulge} -body {
    lassign [read_points [file join $cases inl_points.txt]] xs ys
    set fit [inl::fit $xs $ys]
    list [dict get $fit worst_x] [format %.3f [dict get $fit inl_pct]]
} -result {50 0.675}

test inl-descending {the same points in falling order give the same answer} -body {
    lassign [read_points [file join $cases inl_points.txt]] xs ys
    set fit [inl::fit [lreverse $xs] [lreverse $ys]]
    list [dict get $fit worst_x] [format %.3f [dict get $fit inl_pct]]
} -result {50 0.675}

test inl-worst-first {the worst point is found when it comes first} -body {
    set fit [inl::fit {100 1 2 5 10 20 50 75} {101.5 1 2 5 10 20 50 75}]
    list [dict get $fit worst_x] [format %.3f [dict get $fit inl_pct]]
} -result {100 0.632}

test inl-falling-gain {a falling output keeps a positive full scale} -body {
    set fit [inl::fit {1 50 100} {-1 -50 -100}]
    list [format %.3f [dict get $fit slope]] [format %.3f [dict get $fit fullscale]]
} -result {-1.000 100.000}

test inl-too-few {two points are not enough for an INL} -body {
    inl::fit {1 2} {1 2}
} -returnCodes error -result "INL fit needs at least three points, not 2"

test inl-unequal-lists {a missing output fails} -body {
    inl::fit {1 2 3} {1 2}
} -returnCodes error -match glob -result "INL fit needs as many outputs as charges*"

cleanupTests
