# Charge sweeps and their INL

source [file join [file dirname [info script]] inl.tcl]

namespace eval linearity {}

# count charges from low to high, equally spaced in their logarithm
proc linearity::log_charges {count low high} {
    if {![string is integer -strict $count] || $count < 2} {
        error "charge sweep needs two or more points, not '$count'"
    }
    if {$low <= 0 || $high <= $low} {
        error "charge sweep needs 0 < low < high (low $low, high $high)"
    }
    set charges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend charges [expr {$low * ($high / $low) ** (double($k) / ($count - 1))}]
    }
    return $charges
}

# Points whose charge lies from low to high, with a relative tolerance for
# delivered charges a hair off their names
proc linearity::within {charges low high} {
    set indices {}
    set index 0
    foreach charge $charges {
        if {$charge >= $low * (1 - 1e-3) && $charge <= $high * (1 + 1e-3)} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

# Best straight line through the points from low to high and the INL of
# every point against it, signed, in percent of the fitted output at full.
# Returns a dict with slope, intercept, fullscale and inl (a list).
proc linearity::residuals {charges peaks low high full} {
    if {[llength $charges] != [llength $peaks]} {
        error "INL needs as many peaks as charges ([llength $charges] charges,\
            [llength $peaks] peaks)"
    }
    set used [linearity::within $charges $low $high]
    set fit [inl::fit [lmap index $used {lindex $charges $index}] \
        [lmap index $used {lindex $peaks $index}]]
    set slope [dict get $fit slope]
    set intercept [dict get $fit intercept]
    set fullScale [expr {$intercept + $slope * $full}]
    if {$fullScale <= 0} {
        error "INL fit gives a full scale of [format %.4g $fullScale] at $full"
    }
    set inl {}
    foreach charge $charges peak $peaks {
        lappend inl [expr {100.0 * ($peak - $intercept - $slope * $charge) / $fullScale}]
    }
    return [dict create slope $slope intercept $intercept fullscale $fullScale inl $inl]
}

# Largest |INL| among the points from low to high, and its charge
proc linearity::worst {charges inl low high} {
    set used [linearity::within $charges $low $high]
    if {$used eq ""} {
        error "no point of the sweep lies from $low to $high"
    }
    set worst -1.0
    set where {}
    foreach index $used {
        set value [expr {abs([lindex $inl $index])}]
        if {$value > $worst} {
            set worst $value
            set where [lindex $charges $index]
        }
    }
    return [list $worst $where]
}

# Value at x of a table sorted by its first list, by linear interpolation.
# The end segments reach a hair beyond the table, as linearity::within does.
proc linearity::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolation needs two or more points of equal count"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] <= [lindex $xs [expr {$k - 1}]]} {
            error "interpolation table is not in rising order at [lindex $xs $k]"
        }
    }
    set last [expr {[llength $xs] - 1}]
    for {set k 1} {$k <= $last} {incr k} {
        set x0 [lindex $xs [expr {$k - 1}]]
        set x1 [lindex $xs $k]
        set low [expr {$k == 1 ? $x0 - 1e-3 * abs($x0) : $x0}]
        set high [expr {$k == $last ? $x1 + 1e-3 * abs($x1) : $x1}]
        if {$x >= $low && $x <= $high} {
            set y0 [lindex $ys [expr {$k - 1}]]
            return [expr {$y0 + ([lindex $ys $k] - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "$x lies outside the table from [lindex $xs 0] to [lindex $xs end]"
}

# Pulse table of the channel bench's post log: rows of pulse number, charge
# (fC), peak (mV) and peaking time (ns). Returns a list of {charge peak}.
proc linearity::channel_pulses {path count} {
    if {![file exists $path]} {
        error "channel post log $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set header 0
    set lineNumber 0
    foreach line [split $text "\n"] {
        incr lineNumber
        if {[regexp {^\s*pulse\s+charge} $line]} {
            incr header
            continue
        }
        if {![regexp {^\s*\d+\s} $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "channel post log $path, line $lineNumber: [llength $line] fields where a pulse row has 4"
        }
        lassign $line number charge peak peaking
        foreach value [list $charge $peak $peaking] {
            if {![string is double -strict $value]} {
                error "channel post log $path, line $lineNumber: '$value' is not a number"
            }
        }
        if {$number != [llength $rows] + 1} {
            error "channel post log $path, line $lineNumber: pulse $number out of order"
        }
        lappend rows [list $charge $peak]
    }
    if {$header != 1} {
        error "channel post log $path has $header pulse table headers, not one"
    }
    if {[llength $rows] != $count} {
        error "channel post log $path holds [llength $rows] pulses, not $count"
    }
    return $rows
}
