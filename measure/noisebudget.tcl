# Noise budget by block and device

source [file join [file dirname [info script]] records.tcl]

namespace eval noisebudget {
    variable prefix onoise_total_
}

# Read what ngspice prints with 'print all' in the noise2 plot. Returns a dict
# with total (onoise_total, V rms) and entries (a list of name and V rms
# pairs, one for each onoise_total_ line, in file order). Input-referred
# entries are skipped.
proc noisebudget::read {path} {
    variable prefix
    set text [records::text $path "noise totals file"]

    set total {}
    set entries {}
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S.*?)\s+=\s+(\S+)$} $line -> name value]} {
            error "noise totals file $path, line $lineNumber: '$line' is not 'name = value'"
        }
        if {![string is double -strict $value] || !($value >= 0 && $value < Inf)} {
            error "noise totals file $path, line $lineNumber: $name is '$value', not a finite rms voltage"
        }
        if {[string match inoise_total* $name]} {
            continue
        }
        if {$name eq "onoise_total"} {
            if {$total ne "" && $total != $value} {
                error "noise totals file $path gives onoise_total twice, as $total and $value"
            }
            set total $value
        } elseif {[string match $prefix* $name]} {
            lappend entries [string range $name [string length $prefix] end] $value
        } else {
            error "noise totals file $path, line $lineNumber: '$name' is no output noise total"
        }
    }
    if {$total eq ""} {
        error "noise totals file $path has no onoise_total"
    }
    if {!($total > 0)} {
        error "noise totals file $path gives onoise_total = $total, no noise at all"
    }
    if {[llength $entries] == 0} {
        error "noise totals file $path has no generator entries"
    }
    return [dict create total $total entries $entries]
}

# Noise power (V^2) of each device from its generator entries. An entry whose
# name and an underscore begin another entry is a device's own total, which
# the kit's OSDI devices get wrong, so only its generators count. A
# generator's power goes to the longest device total that prefixes it; an
# entry with neither parent nor generators is a device of one generator.
proc noisebudget::devices {entries} {
    set names [lsort -unique [dict keys $entries]]
    set parents {}
    foreach name $names {
        foreach other $names {
            if {[string match [string map {* \\* ? \\? [ \\[ ] \\]} $name]_* $other]} {
                lappend parents $name
                break
            }
        }
    }

    set powers [dict create]
    foreach {name value} $entries {
        if {$name in $parents} {
            continue
        }
        set device $name
        foreach parent $parents {
            if {[string first ${parent}_ $name] == 0
                && ($device eq $name || [string length $parent] > [string length $device])} {
                set device $parent
            }
        }
        dict set powers $device [expr {[noisebudget::get $powers $device] + $value * $value}]
    }
    return $powers
}

proc noisebudget::get {sums key} {
    if {[dict exists $sums $key]} {
        return [dict get $sums $key]
    }
    return 0.0
}

# Check that the devices add up in quadrature to the total within tolerance,
# so that a cut or doubled record fails
proc noisebudget::check {total powers {tolerance 0.01}} {
    set sum 0.0
    dict for {device power} $powers {
        set sum [expr {$sum + $power}]
    }
    set rms [expr {sqrt($sum)}]
    if {abs($rms - $total) > $tolerance * $total} {
        error [format "generators add up to %.4g V rms where onoise_total is %.4g V rms" $rms $total]
    }
    return $rms
}

# Block and device label of a device entry such as
# n.xchan.xcsa.xm1.nsg13_lv_nmos (csa, M1). The slices of one device
# (xm2_1 to xm2_11) share its label. Devices of the channel top are in block
# top, and those outside the channel in block bench.
proc noisebudget::place {device} {
    set path [split $device .]
    if {[llength $path] > 1 && [string length [lindex $path 0]] == 1} {
        set path [lrange $path 1 end]
    }
    if {[lindex $path 0] ne "xchan" || [llength $path] < 3} {
        return [list bench [string toupper [lindex $path 0]]]
    }
    set strip {name {
        string toupper [regsub {_[0-9]+$} [regsub {^x} $name {}] {}]
    }}
    if {[llength $path] == 3} {
        return [list top [apply $strip [lindex $path 1]]]
    }
    return [list [regsub {^x} [lindex $path 1] {}] [apply $strip [lindex $path 2]]]
}

# Share in percent of each group of the total power, largest first, where
# group maps a device to its key; ties go by name
proc noisebudget::shares {powers group} {
    set sums [dict create]
    set sum 0.0
    dict for {device power} $powers {
        set key [{*}$group $device]
        dict set sums $key [expr {[noisebudget::get $sums $key] + $power}]
        set sum [expr {$sum + $power}]
    }
    if {!($sum > 0)} {
        error "noise budget has no power to share"
    }
    set rows {}
    dict for {key power} $sums {
        lappend rows [list $key [expr {100.0 * $power / $sum}]]
    }
    return [lsort -real -decreasing -index 1 [lsort -index 0 $rows]]
}

proc noisebudget::block_of {device} {
    return [lindex [noisebudget::place $device] 0]
}

proc noisebudget::device_of {device} {
    return [join [noisebudget::place $device] " "]
}

# Share in percent of the flicker generators in the total power
proc noisebudget::flicker {entries powers} {
    set sum 0.0
    dict for {device power} $powers {
        set sum [expr {$sum + $power}]
    }
    set flicker 0.0
    foreach {name value} $entries {
        if {[regexp {_flicker$|_1overf$|1/f noise$} $name]} {
            set flicker [expr {$flicker + $value * $value}]
        }
    }
    return [expr {100.0 * $flicker / $sum}]
}
