# Tian loop-gain probe

source [file join [file dirname [info script]] netlist.tcl]

namespace eval tian {}

# Break net inside subcircuit at one pin of each listed instance (a list of
# {instance pin} pairs, the fingers of one device). The pins move to a new
# load-side net, and a probe (voltage source from the driver side to the
# load side, current source into the driver side) joins the two. Returns the
# edited netlist text.
proc tian::break_net {text subckt net breaks tag} {
    set out {}
    set inside 0
    set found {}
    set loadNet "${net}_${tag}_load"
    set pins [dict create]
    foreach pair $breaks {
        lassign $pair instance pin
        dict set pins [string tolower $instance] $pin
    }
    foreach line [netlist::join_lines $text] {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $tokens 1] $subckt]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            if {[llength $found] != [dict size $pins]} {
                error "subcircuit $subckt lacks instances of [join [dict keys $pins] {, }]"
            }
            lappend out "V${tag} $net $loadNet dc 0 ac 1"
            lappend out "I${tag} 0 $net dc 0 ac 0"
            set inside 0
        } elseif {$inside && [dict exists $pins $first]} {
            set pin [dict get $pins $first]
            set instance [lindex $tokens 0]
            set nodes [netlist::nodes $tokens]
            if {$pin < 1 || $pin > [llength $nodes]} {
                error "instance $instance in $subckt has no pin $pin"
            }
            set current [lindex $nodes [expr {$pin - 1}]]
            if {![string equal -nocase $current $net]} {
                error "pin $pin of $instance in $subckt is on net $current, not $net"
            }
            lset tokens $pin $loadNet
            set line [join $tokens " "]
            lappend found $first
        }
        lappend out $line
    }
    if {$found eq ""} {
        error "no subcircuit $subckt holding [join [dict keys $pins] {, }] was found in the netlist"
    }
    return [join $out "\n"]
}

# Complex arithmetic on {re im} pairs
proc tian::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc tian::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero in the loop-gain formula"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc tian::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc tian::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Loop gain from the two probe runs. v1, i1: driver-side voltage and probe
# current with the voltage injected; v2, i2: the same with the current
# injected. T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))
proc tian::loop_gain {v1 i1 v2 i2} {
    set k [tian::add [tian::mul {2 0} [tian::sub [tian::mul $i1 $v2] [tian::mul $v1 $i2]]] \
        [tian::add $v1 $i2]]
    return [tian::mul {-1 0} [tian::div {1 0} [tian::sub {1 0} [tian::div {1 0} $k]]]]
}

# Phase margin from a swept loop gain: frequencies and complex gains {re im}.
# The phase is unwrapped from the lowest frequency, where a negative-feedback
# loop starts near 0 degrees. Returns a dict with the crossover frequency,
# the phase margin and the DC loop gain in dB.
proc tian::margin {frequencies gains} {
    set pi [expr {acos(-1)}]
    set phase {}
    set magnitude {}
    set unwrapped 0.0
    set last {}
    foreach g $gains {
        lassign $g re im
        set p [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$last ne ""} {
            while {$p - $last > 180.0} { set p [expr {$p - 360.0}] }
            while {$p - $last < -180.0} { set p [expr {$p + 360.0}] }
        }
        set last $p
        lappend phase $p
        lappend magnitude [expr {hypot($re, $im)}]
    }
    set start [lindex $phase 0]
    if {abs($start) > 90.0} {
        error [format "loop gain starts at %.1f degrees, so the loop is not negative feedback at the lowest frequency" $start]
    }
    if {[lindex $magnitude 0] <= 1.0} {
        error [format "loop gain is %.3g at the lowest frequency, below unity" [lindex $magnitude 0]]
    }

    # first unity crossing, interpolated in log frequency
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set m0 [lindex $magnitude [expr {$i - 1}]]
        set m1 [lindex $magnitude $i]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set a [expr {log($m0) / (log($m0) - log($m1))}]
            set fc [expr {exp(log($f0) + $a * (log($f1) - log($f0)))}]
            set p0 [lindex $phase [expr {$i - 1}]]
            set p1 [lindex $phase $i]
            set pc [expr {$p0 + $a * ($p1 - $p0)}]
            return [dict create crossover $fc margin [expr {180.0 + $pc}] \
                dc_db [expr {20.0 * log10([lindex $magnitude 0])}]]
        }
    }
    error "loop gain never falls below unity up to [lindex $frequencies end] Hz"
}

# Run both probe analyses on a deck whose netlist was broken by break_net
# inside the instance at path, and return the margin dict. Control lines in
# checks run on the operating point first and can stop the run with quit.
proc tian::measure {work name body path net {tag tian} {sweep "dec 20 1 10g"} {checks {}}} {
    set loadNode "$path.${net}_${tag}_load"
    set probe "v.$path.v$tag"
    set injector "i.$path.i$tag"
    set first {}
    if {[llength $checks]} {
        set first [list "op" {*}$checks]
    }
    set deck [join [list "* loop $name" $body \
        ".control" \
        {*}$first \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "ac $sweep" \
        "wrdata loop_${name}_voltage.dat v($loadNode) i($probe)" \
        "alter $probe acmag=0" \
        "alter $injector acmag=1" \
        "ac $sweep" \
        "wrdata loop_${name}_current.dat v($loadNode) i($probe)" \
        ".endc" ".end"] "\n"]
    ngspice::run $work loop_$name $deck

    # The driver side sits 1 V above the load side in the first run
    set first [table::read [file join $work loop_${name}_voltage.dat] "probe data"]
    set second [table::read [file join $work loop_${name}_current.dat] "probe data"]
    if {[llength [dict get $first rows]] != [llength [dict get $second rows]]} {
        error "probe runs of loop $name differ in length"
    }
    set gains {}
    foreach row1 [dict get $first rows] row2 [dict get $second rows] {
        lassign $row1 f y1r y1i i1r i1i
        lassign $row2 f2 y2r y2i i2r i2i
        lappend gains [tian::loop_gain [list [expr {$y1r + 1.0}] $y1i] [list $i1r $i1i] \
            [list $y2r $y2i] [list $i2r $i2i]]
    }
    return [tian::margin [table::column $first 0] $gains]
}
