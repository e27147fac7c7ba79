# Supply rejection at out against bl, small-signal and step

source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure rejection.tcl]
source [file join [file dirname [info script]] .. measure disturbance.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]

set work [ngspice::workdir]

# A step is settled within 0.1 mV of out - bl, a tenth of a femtocoulomb
set band 1e-4

# transfer from vdd in dB at the listed frequencies and at its worst
set ac [table::read [file join $work psrr_ac.dat] "supply transfer"]
if {[lrange [dict get $ac names] 0 end] ne {frequency out_bl_db bl_db}} {
    error "supply transfer file has columns '[lrange [dict get $ac names] 0 end]', not frequency out_bl_db bl_db"
}
set frequencies [table::column $ac 0]
foreach {column name} {1 out_bl 2 bl} {
    set gains [table::column $ac $column]
    foreach {label f} {1khz 1e3 10khz 1e4 100khz 1e5 1mhz 1e6 10mhz 1e7} {
        puts [format "%s_%s_db = %.2f" $name $label [rejection::at $frequencies $gains $f]]
    }
    lassign [rejection::worst $frequencies $gains] f gain
    puts [format "%s_worst_db = %.2f" $name $gain]
    puts [format "%s_worst_khz = %.4g" $name [expr {$f * 1e-3}]]
    lassign [rejection::worst_in $frequencies $gains 1e3 20e6] f gain
    puts [format "%s_band_db = %.2f" $name $gain]
    puts [format "%s_band_khz = %.4g" $name [expr {$f * 1e-3}]]
}

# step on vdd, taken from the supply itself
set record [table::read [file join $work psrr_step.dat] "supply step waveform"]
if {[lrange [dict get $record names] 0 end] ne {time v(vdd) out_bl v(bl)}} {
    error "supply step file has columns '[lrange [dict get $record names] 0 end]', not time v(vdd) out_bl v(bl)"
}
set times [table::column $record 0]
set supply [table::column $record 1]
set low [lindex $supply 0]
set high [lindex $supply end]
if {abs($high - $low) < 1e-4} {
    error [format "supply moves by %.3g V over the record, which is no step" [expr {$high - $low}]]
}
set start {}
foreach t $times v $supply {
    if {abs($v - $low) > 0.01 * abs($high - $low)} {
        set start $t
        break
    }
}
set response [disturbance::measure $times [table::column $record 2] $start $band 1e-6 "out - bl"]
set final [lindex [table::column $record 2] end]
puts [format "step_mv = %.3f" [expr {($high - $low) * 1e3}]]
puts [format "step_band_mv = %.3f" [expr {$band * 1e3}]]
puts [format "step_peak_mv = %.4f" [expr {abs([dict get $response peak]) * 1e3}]]
puts [format "step_peak_signed_mv = %.4f" [expr {[dict get $response peak] * 1e3}]]
puts [format "step_peak_ns = %.1f" [expr {([dict get $response peak_time] - $start) * 1e9}]]
puts [format "step_settle_ns = %.1f" [expr {[dict get $response settle] * 1e9}]]
puts [format "step_shift_mv = %.4f" [expr {($final - [dict get $response rest]) * 1e3}]]
