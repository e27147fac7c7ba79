# ENC from the output noise and the peak of a known charge

source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure enc.tcl]
source [file join [file dirname [info script]] .. measure pulses.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]

set work [ngspice::workdir]

# detector and test capacitances as simulated
set capacitors [table::values [file join $work enc_capacitors.txt] {cdet ctest} "capacitance file"]
set detector [dict get $capacitors cdet]

# output noise integrated over the analysed band
lassign [enc::read_spectrum [file join $work enc_noise.dat]] frequencies densities
set rms [enc::rms $frequencies $densities]

# peak of the test charge
set pulse [table::read [file join $work enc_pulse.dat] "pulse waveform"]
set results [pulses::measure [table::column $pulse 0] [table::column $pulse 1] \
    [table::column $pulse 2] [dict get $capacitors ctest]]
if {[llength $results] != 1} {
    error "ENC bench expects one test pulse and found [llength $results]"
}
set charge [dict get [lindex $results 0] charge]
set amplitude [dict get [lindex $results 0] amplitude]

puts [format "noise integrated from %.3g Hz to %.3g Hz" [lindex $frequencies 0] [lindex $frequencies end]]
puts [format "detector capacitance assumed: %.3g pF" [expr {$detector * 1e12}]]
puts [format "detector_pf = %.3f" [expr {$detector * 1e12}]]
puts [format "noise_uv = %.3f" [expr {$rms * 1e6}]]
puts [format "test_charge_fc = %.4f" [expr {$charge * 1e15}]]
puts [format "test_peak_mv = %.4f" [expr {$amplitude * 1e3}]]
puts [format "enc_e = %.1f" [enc::electrons $rms $amplitude $charge]]
