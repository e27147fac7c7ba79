# Channel bench: peaks, gain, INL and peaking time

source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure pulses.tcl]
source [file join [file dirname [info script]] .. measure inl.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]

set work [ngspice::workdir]
set ctest [dict get [table::values [file join $work channel_ctest.txt] ctest "Ctest file"] ctest]
set data [table::read [file join $work channel.dat] "channel waveform"]
set times [table::column $data 0]
set results [pulses::measure $times [table::column $data 1] [table::column $data 2] $ctest]

# Pulses up to 100 fC form the specified range, and 150 fC is the stretch point
if {[llength $results] != 9} {
    error "channel bench expects 9 test pulses and found [llength $results]"
}
set charges {}
set amplitudes {}
set index 0
puts "pulse  charge (fC)  peak (mV)  peaking (ns)"
foreach pulse $results {
    incr index
    set charge [expr {[dict get $pulse charge] * 1e15}]
    set amplitude [expr {[dict get $pulse amplitude] * 1e3}]
    set peaking [expr {[dict get $pulse peaking] * 1e9}]
    puts [format "%5d  %11.3f  %9.3f  %12.1f" $index $charge $amplitude $peaking]
    lappend charges $charge
    lappend amplitudes $amplitude
    if {$index <= 8} {
        puts [format "peaking_ns = %.2f" $peaking]
    }
}

set range [inl::fit [lrange $charges 0 7] [lrange $amplitudes 0 7]]
set stretch [inl::fit $charges $amplitudes]
puts [format "gain_mv_fc = %.4f" [dict get $range slope]]
puts [format "offset_mv = %.4f" [dict get $range intercept]]
puts [format "inl_pct = %.3f" [dict get $range inl_pct]]
puts [format "worst_charge_fc = %.2f" [dict get $range worst_x]]
puts [format "inl150_pct = %.3f" [dict get $stretch inl_pct]]
