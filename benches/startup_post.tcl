# Start-up settling against the separately solved operating point

source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure settle.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]

set work [ngspice::workdir]

# operating point solved at full supply
set reference [table::values [file join $work startup_op.txt] {csa_out out bl} "operating point"]
set csaReference [dict get $reference csa_out]
set outReference [dict get $reference out]
set blReference [dict get $reference bl]
puts [format "operating point: csa_out %.4f V, out %.4f V, bl %.4f V" $csaReference $outReference $blReference]

# A failed operating point turns into a transient one and can rest in a wrong
# state, so the reference itself must show a working channel
foreach {label value} [list csa_out $csaReference out $outReference] {
    if {abs($value - $blReference) > 0.02} {
        error [format "operating point is not a working channel: %s sits %.1f mV from bl" \
            $label [expr {1e3 * ($value - $blReference)}]]
    }
}

set ramp [table::read [file join $work startup.dat] "start-up waveform"]
set times [table::column $ramp 0]
set csaSettle [settle::time $times [table::column $ramp 1] $csaReference 1e-3 csa_out]
set outSettle [settle::time $times [table::column $ramp 2] $outReference 1e-3 out]
puts [format "csa_out_settle_us = %.2f" [expr {$csaSettle * 1e6}]]
puts [format "out_settle_us = %.2f" [expr {$outSettle * 1e6}]]
puts [format "settle_us = %.2f" [expr {max($csaSettle, $outSettle) * 1e6}]]
