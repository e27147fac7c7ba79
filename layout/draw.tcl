# Drawing primitives of the layout scripts

# Every coordinate is in um

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Via stack between two metals at a point; via5 (TopVia1) needs its own
# pad sizes
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n == 5} {
            rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        } else {
            rect via$n [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        }
    }
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Generated cells by name, with the sizes each was drawn for
set celldefs [dict create]

# Place one kit MOS centred at x y. Narrow devices get their gate contacts
# further out, so that their short source and drain strips can be extended
# to the minimum metal area.
proc device {name type w l nf x y} {
    set narrow [expr {$w < 1.0}]
    set gtp [expr {$narrow ? 0.9 : 0.36}]
    # The generator leaves no room for the widened diffusion ends of a
    # finger under 0.3 um, so its guard ring is moved out
    set extra {}
    if {$w < 0.3} {
        set extra {diff_tap_space 0.45}
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 1 \
        conn_gates 1 gate_to_polycont $gtp doports 0 {*}$extra

    # Stop on a cell name that another size already took: Magic names a
    # generated cell by a short hash of its parameters, and a second size
    # with the same hash silently redraws the first one's cell
    set sizes [list $type $w $l $nf $gtp $extra]
    set def [instance list celldef $name]
    if {[dict exists $::celldefs $def] && [dict get $::celldefs $def] ne $sizes} {
        error "$name: cell $def already holds [dict get $::celldefs $def], not $sizes"
    }
    dict set ::celldefs $def $sizes
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set pitch [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}]
    set weff [expr {max($w, 0.3)}]
    dict set ::devices $name [dict create x $x y $y w $w nf $nf pitch $pitch \
        bar [expr {$weff / 2.0 + $gtp}] rx [expr {($x2 - $x1) / 2.0 - 0.38}] \
        ry [expr {($y2 - $y1) / 2.0 - 0.38}] half [expr {$narrow ? 0.6 : $w / 2.0 - 0.15}]]
    if {$narrow} {
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [strip $name $i]
            vwire metal2 $sx [expr {$y - 0.6}] [expr {$y + 0.6}] 0.2
            vwire metal1 $sx [expr {$y - 0.2}] [expr {$y + 0.2}] 0.3
        }
        if {$nf == 1} {
            set bar [dict get $::devices $name bar]
            hwire metal2 [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$y + $bar}] 0.29
            hwire metal2 [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$y - $bar}] 0.29
        }
    }
}

proc get {name key} {
    return [dict get $::devices $name $key]
}

# Centre of source or drain strip i, counted from the left
proc strip {name i} {
    set d [dict get $::devices $name]
    return [expr {[dict get $d x] + ($i - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

proc strips {name parity} {
    set list {}
    for {set i $parity} {$i <= [get $name nf]} {incr i 2} {
        lappend list $i
    }
    return $list
}

# Centre x of a device that abuts the right side of another, sharing the
# guard ring side; the rings stay 0.5 um apart because their contacts do not line up
proc right_of {name type w l nf} {
    set pitch [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}]
    set rx [expr {$nf * $pitch / 2.0 + 0.59}]
    return [expr {[get $name x] + [get $name rx] + $rx + 0.64}]
}

# Metal3 band across a device between y offsets lo and hi from its centre,
# with via2 on the listed strips
proc band {name lo hi list {x1 {}} {x2 {}}} {
    set y [get $name y]
    set left [expr {[get $name x] - [get $name rx] - 0.1}]
    set right [expr {[get $name x] + [get $name rx] + 0.1}]
    if {$x1 ne ""} { set left $x1 }
    if {$x2 ne ""} { set right $x2 }
    rect metal3 $left [expr {$y + $lo}] $right [expr {$y + $hi}]
    foreach i $list {
        set sx [strip $name $i]
        rect via2 [expr {$sx - 0.1}] [expr {$y + $lo}] [expr {$sx + 0.1}] [expr {$y + $hi}]
    }
}

# Via from a gate contact bar (Metal2) to Metal3 at x, top or bottom
proc gate {name side x {to 3}} {
    set y [expr {[get $name y] + ($side eq "top" ? 1 : -1) * [get $name bar]}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    if {$to > 3} {
        stack 3 $to $x $y
    }
    return $y
}

proc bar_y {name side} {
    return [expr {[get $name y] + ($side eq "top" ? 1 : -1) * [get $name bar]}]
}

# Tie a guard ring's left or right side to a Metal3 band that crosses it
proc ring_tie {name side y} {
    set x [expr {[get $name x] + ($side eq "right" ? 1 : -1) * ([get $name rx] - 0.08)}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Metal1 between the facing sides of two guard rings
proc ring_bridge {left right y} {
    rect metal1 [expr {[get $left x] + [get $left rx] - 0.1}] [expr {$y - 0.25}] \
        [expr {[get $right x] - [get $right rx] + 0.1}] [expr {$y + 0.25}]
}

# Metal4 vertical with a via3 at each end that lands on Metal3
proc drop {x y1 y2 {width 0.42}} {
    vwire metal4 $x [expr {min($y1, $y2) - 0.21}] [expr {max($y1, $y2) + 0.21}] $width
    stack 3 4 $x $y1
    stack 3 4 $x $y2
}

# Place one kit passive (MIM, rppd, rhigh) centred at x y
proc passive {name kind x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$args doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Read the device sizes of a schematic netlist, so that the drawing follows
# every resize of the sheet
proc read_sizes {path} {
    set ::netlist [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^(X\S+)\s} $line -> instance]} {
            set values [dict create]
            foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $line] {
                dict set values $key $value
            }
            dict set ::netlist $instance $values
        }
    }
    close $channel
}

# Per-finger width, length and finger count; a device drawn in parts gets
# ng/parts fingers
proc size {instance {parts 1}} {
    set values [dict get $::netlist $instance]
    set ng [dict get $values ng]
    if {$ng % $parts != 0} {
        error "$instance has $ng fingers, which do not split into $parts parts"
    }
    set nf [expr {$ng / $parts}]
    set w [expr {round(double([dict get $values w]) / $ng * 200.0) / 200.0}]
    return [list $w [dict get $values l] $nf]
}

proc param {instance key} {
    return [dict get $::netlist $instance $key]
}

# Row of the halves of two matched devices, each half ng/2 fingers, from x
# to the right
proc pair_row {type x y halves} {
    set previous {}
    foreach {name instance} $halves {
        set sz [size $instance 2]
        if {$previous ne ""} {
            set x [right_of $previous $type {*}$sz]
        }
        device $name $type {*}$sz $x $y
        set previous $name
    }
}
