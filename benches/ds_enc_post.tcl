# ENC at each detector capacitance of the sweep

source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure enc.tcl]
source [file join [file dirname [info script]] .. measure pulses.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]

set work [ngspice::workdir]

# Take the points in the order that the deck ran them
set points [llength [glob -nocomplain -directory $work enc_noise_*.dat]]
if {$points < 2} {
    error "ENC sweep in $work holds $points noise files, not a sweep"
}

puts "point  detector (pF)  noise (uV)  peak (mV/fC)  ENC (e-)"
for {set point 1} {$point <= $points} {incr point} {
    set capacitors [table::values [file join $work enc_capacitors_$point.txt] {cdet ctest} \
        "capacitance file"]
    set detector [dict get $capacitors cdet]

    lassign [enc::read_spectrum [file join $work enc_noise_$point.dat]] frequencies densities
    set rms [enc::rms $frequencies $densities]

    set pulse [table::read [file join $work enc_pulse_$point.dat] "pulse waveform"]
    set results [pulses::measure [table::column $pulse 0] [table::column $pulse 1] \
        [table::column $pulse 2] [dict get $capacitors ctest]]
    if {[llength $results] != 1} {
        error "ENC point $point expects one test pulse and found [llength $results]"
    }
    set charge [dict get [lindex $results 0] charge]
    set amplitude [dict get [lindex $results 0] amplitude]
    set electrons [enc::electrons $rms $amplitude $charge]

    # name each figure after the capacitance that the noise run saw
    set label [format %g [expr {round($detector * 1e13) / 10.0}]]
    puts [format "%5d  %13.3f  %10.3f  %12.4f  %8.1f" $point [expr {$detector * 1e12}] \
        [expr {$rms * 1e6}] [expr {$amplitude / $charge * 1e-12}] $electrons]
    puts [format "enc_%spf_e = %.1f" [string map {. p} $label] $electrons]
}
