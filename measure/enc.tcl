# Equivalent noise charge

source [file join [file dirname [info script]] table.tcl]

namespace eval enc {
    variable electron 1.602176634e-19
}

# Integrate a noise density (V/sqrt(Hz)) over frequency and return the rms
# voltage. The integral is taken in log frequency, where the trapezoid rule
# follows the power-law segments of a noise spectrum closely.
proc enc::rms {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise spectrum needs two or more points with one density each"
    }
    set sum 0.0
    set previous {}
    foreach f $frequencies s $densities {
        if {$f <= 0} {
            error "noise spectrum has a frequency of $f Hz"
        }
        if {$s < 0 || $s != $s} {
            error "noise spectrum has a density of $s at $f Hz"
        }
        set u [expr {log($f)}]
        set g [expr {$s * $s * $f}]
        if {$previous ne ""} {
            lassign $previous u0 g0
            if {$u <= $u0} {
                error "noise spectrum frequencies do not rise at $f Hz"
            }
            set sum [expr {$sum + 0.5 * ($g + $g0) * ($u - $u0)}]
        }
        set previous [list $u $g]
    }
    if {!($sum > 0 && $sum < Inf)} {
        error "noise spectrum integrates to $sum V^2, not a positive finite power"
    }
    return [expr {sqrt($sum)}]
}

# ENC in electrons from the rms output noise and the output peak for a known
# charge (volts and coulombs). The peak is the output's excursion in the
# direction that the charge drives it (a fall from bl for electrons), so both
# must be positive.
proc enc::electrons {rms peak charge} {
    variable electron
    foreach {name value} [list "rms noise" $rms peak $peak charge $charge] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "$name is '$value', not a positive finite number"
        }
    }
    set peakPerElectron [expr {$peak / ($charge / $electron)}]
    return [expr {$rms / $peakPerElectron}]
}

# Read a wrdata noise file and return the frequencies and the densities of
# the named column
proc enc::read_spectrum {path {column onoise_spectrum}} {
    set data [table::read $path "noise file"]
    set names [dict get $data names]
    if {[lindex $names 0] ne "frequency"} {
        error "noise file $path must start with a frequency column, not '[lindex $names 0]'"
    }
    set index [lsearch -exact $names $column]
    if {$index < 1} {
        error "noise file $path has no $column column, only '[join $names { }]'"
    }
    return [list [table::column $data 0] [table::column $data $index]]
}
