# MIM capacitor area of netlists

namespace eval mimarea {
    variable models {cap_cmim cap_rfcmim}
}

# Number of a SPICE value with an optional scale suffix
proc mimarea::value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# MIM area in um2 of each subcircuit of a netlist text: a dict from
# subcircuit name to the sum of m w l over its MIM instances. Every
# subcircuit appears, with 0 where it holds no MIM.
proc mimarea::areas {text} {
    variable models
    set areas [dict create]
    set subckt {}
    foreach line [netlist::join_lines $text] {
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "*"} {
            continue
        }
        switch -- [lindex $tokens 0] {
            .subckt {
                set subckt [lindex $tokens 1]
                if {![dict exists $areas $subckt]} {
                    dict set areas $subckt 0.0
                }
                continue
            }
            .ends {
                set subckt {}
                continue
            }
        }
        set model {}
        set parameters [dict create m 1]
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([a-z_]+)=(.*)$} $token -> key text]} {
                dict set parameters $key $text
            } elseif {[dict size $parameters] == 1} {
                set model $token
            }
        }
        if {$model ni $models} {
            continue
        }
        if {$subckt eq ""} {
            error "MIM instance outside a subcircuit: '$line'"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "MIM instance without $key: '$line'"
            }
        }
        set area [expr {[mimarea::value [dict get $parameters m]]
            * [mimarea::value [dict get $parameters w]] * 1e6
            * [mimarea::value [dict get $parameters l]] * 1e6}]
        dict set areas $subckt [expr {[dict get $areas $subckt] + $area}]
    }
    return $areas
}

# MIM area of the named blocks and their sum; fails on a block that no
# netlist defines
proc mimarea::channel {areas blocks} {
    set total 0.0
    set rows {}
    foreach block $blocks {
        if {![dict exists $areas $block]} {
            error "no netlist defines the subcircuit $block"
        }
        lappend rows $block [dict get $areas $block]
        set total [expr {$total + [dict get $areas $block]}]
    }
    return [list $rows $total]
}
