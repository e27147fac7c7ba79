# Datasheet generator

set here [file dirname [info script]]
source [file join $here .. measure table.tcl]
source [file join $here .. measure pulses.tcl]
source [file join $here .. measure enc.tcl]
source [file join $here .. measure records.tcl]

namespace eval datasheet {
    variable options [dict create \
        -signoff build/signoff/sarpik \
        -runs build/datasheet \
        -records doc/model_check \
        -gds build/layout/csa.gds \
        -template datasheet/sarpik.rst.in \
        -out doc/datasheet.rst \
        -figures doc/datasheet \
        -work build/datasheet/plots \
        -limits signoff/sarpik.limits.toml \
        -config signoff/sarpik.toml]
    variable made {}
    variable blocks {csa csa_ref pz shaper baseline bias}
    variable modelNames {cf_pf a0_db gm_ms rout_mohm cout_pf csa_floor_v csa_ceiling_v mf_isat_na
        mf_ut_mv mf_ut_rev_mv c0_pf r0_kohm rsh_kohm tau_cr_ns tau_rc_ns tau_lag_ns
        shaper_floor_v bl_v model_gain_mv_fc transistor_peak_mv model_peak_mv peak_err_pct}
    variable recordCorners {typical slow}
    variable encCorners {typical slow_hot}
    variable budgetCorners {typical slow_hot}
    variable signoffRun "signoff run signoff/sarpik.toml"
}

# Readers, plots and fields of the document
source [file join $here rst.tcl]
source [file join $here inputs.tcl]
source [file join $here plots.tcl]
source [file join $here fields.tcl]

proc datasheet::option {name} {
    variable options
    return [dict get $options $name]
}

proc datasheet::say {message} {
    puts "datasheet: $message"
}


proc datasheet::main {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join [dict keys $options] { }]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key; options: [join [dict keys $options] { }]"
        }
        dict set options $key $value
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir [datasheet::option -work]

    set data [datasheet::gather]

    # full scale is the largest charge of the channel bench's specified range,
    # the pulses whose peaking time it lists
    set full {}
    foreach pulse [dict get $data channel typical pulses] {
        if {[dict exists $pulse exact]} {
            set full [dict get $pulse charge]
        }
    }
    dict set data full_scale $full

    set figures [datasheet::figures $data]
    set template [records::text [datasheet::option -template] "datasheet template"]
    set text [rst::fill $template [datasheet::fields $data $figures]]

    variable made
    file mkdir [datasheet::option -figures]
    foreach png $made {
        file copy -force $png [datasheet::option -figures]
        datasheet::say "wrote [file join [datasheet::option -figures] [file tail $png]]"
    }
    set path [datasheet::option -out]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    datasheet::say "wrote $path"
}

# Run only as a script, so that the tests can source the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}

