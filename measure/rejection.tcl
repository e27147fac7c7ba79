# Supply rejection measures

namespace eval rejection {}

# Value of a sampled transfer at frequency f, interpolated linearly in log
# frequency. Fails outside the analysed band.
proc rejection::at {frequencies values f} {
    rejection::check $frequencies $values
    set lastFrequency {}
    foreach frequency $frequencies value $values {
        if {$frequency == $f} {
            return $value
        }
        if {$lastFrequency ne "" && $frequency > $f && $lastFrequency < $f} {
            set share [expr {log($f / $lastFrequency) / log($frequency / $lastFrequency)}]
            return [expr {$lastValue + $share * ($value - $lastValue)}]
        }
        set lastFrequency $frequency
        set lastValue $value
    }
    error [format "%.6g Hz lies outside the analysed band from %.6g to %.6g Hz" \
        $f [lindex $frequencies 0] [lindex $frequencies end]]
}

# Fail unless a transfer has rising positive frequencies and a number at each
proc rejection::check {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 2} {
        error "transfer needs two or more frequencies with one value each"
    }
    set lastFrequency {}
    foreach frequency $frequencies value $values {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "transfer has a frequency of '$frequency' Hz"
        }
        if {![string is double -strict $value]} {
            error "transfer has '$value' at $frequency Hz"
        }
        if {$lastFrequency ne "" && $frequency <= $lastFrequency} {
            error "transfer frequencies do not rise at $frequency Hz"
        }
        set lastFrequency $frequency
    }
}

# Highest value of a transfer over the band. Returns {frequency value}.
proc rejection::worst {frequencies values} {
    rejection::check $frequencies $values
    set best {}
    foreach frequency $frequencies value $values {
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $frequency $value]
        }
    }
    return $best
}

# Highest value of a transfer from low to high, the band's edges included by
# interpolation. Fails unless the analysed band covers it. Returns
# {frequency value}.
proc rejection::worst_in {frequencies values low high} {
    if {!($low < $high)} {
        error "band from $low to $high Hz is empty"
    }
    set best [list $low [rejection::at $frequencies $values $low]]
    set edge [rejection::at $frequencies $values $high]
    if {$edge > [lindex $best 1]} {
        set best [list $high $edge]
    }
    foreach frequency $frequencies value $values {
        if {$frequency > $low && $frequency < $high && $value > [lindex $best 1]} {
            set best [list $frequency $value]
        }
    }
    return $best
}
