# Recovery from ten times full scale

source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure recovery.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]

set work [ngspice::workdir]

# csa_out and out are back within 1 mV, and a peak within 1 % is normal
set band 1e-3
set normal 1.0

set capacitors [table::values [file join $work overload_capacitors.txt] {ctest cdet cinj} \
    "capacitance file"]
set ctest [dict get $capacitors ctest]

# Read a record and check its columns
proc record {path} {
    set data [table::read $path "overload waveform"]
    set names [lrange [dict get $data names] 0 end]
    if {$names ne {time v(calsrc) v(injsrc) v(out) v(xchan.csa_out)}} {
        error "overload waveform $path has columns '$names', not time v(calsrc) v(injsrc) v(out) v(xchan.csa_out)"
    }
    return $data
}

# overload and the pulse after recovery
set data [record [file join $work overload.dat]]
set times [table::column $data 0]
set injection [table::column $data 2]
set late [recovery::follow $times [table::column $data 1] [table::column $data 3] $ctest]

# Recovery is measured up to the following pulse, which the record must
# show settled before it
set end [expr {[dict get $late follow_time] - 10e-9}]
set result [recovery::overload $times $injection [table::column $data 4] [table::column $data 3] \
    $band $end]
set start [dict get $result start]
set step [expr {[pulses::at $times $injection [expr {$start - 1e-6}]] - [lindex $injection end]}]

# pulse while csa_out is still on its way back
set early [record [file join $work overload_early.dat]]
set earlyStart [recovery::event [table::column $early 0] [table::column $early 2]]
set soon [recovery::follow [table::column $early 0] [table::column $early 1] [table::column $early 3] $ctest]

puts [format "overload_pc = %.4f" [expr {[dict get $capacitors cinj] * $step * 1e12}]]
puts [format "band_mv = %.3f" [expr {$band * 1e3}]]
foreach name {csa_out out} {
    set measured [dict get $result $name]
    puts [format "%s_rest_v = %.4f" $name [dict get $measured rest]]
    puts [format "%s_excursion_mv = %.1f" $name [expr {[dict get $measured peak] * 1e3}]]
    puts [format "%s_recovery_us = %.3f" $name [expr {[dict get $measured settle] * 1e6}]]
}
puts [format "reference_fc = %.3f" [expr {[dict get $late reference_charge] * 1e15}]]
puts [format "reference_mv = %.4f" [expr {[dict get $late reference] * 1e3}]]
puts [format "normal_band_pct = %.2f" $normal]
foreach {label measured overload} [list late $late $start early $soon $earlyStart] {
    puts [format "%s_after_us = %.2f" $label [expr {([dict get $measured follow_time] - $overload) * 1e6}]]
    puts [format "%s_peak_mv = %.4f" $label [expr {[dict get $measured follow] * 1e3}]]
    puts [format "%s_ratio_pct = %.2f" $label [dict get $measured ratio_pct]]
}
