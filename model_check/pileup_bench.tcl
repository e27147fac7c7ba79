# Pile-up bench: the transistor channel under a random pulse train

source [file join [file dirname [info script]] .. measure ngspice.tcl]
source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure pileup.tcl]

if {[llength $argv] != 2} {
    error "usage: tclsh model_check/pileup_bench.tcl RATE_KHZ PULSES"
}
lassign $argv rateKhz count
set inputs [ngspice::bench_inputs]
dict with inputs {}
set plan [pileup::plan]
set rate [expr {$rateKhz * 1e3}]

# Draw the train and its detector current
set arrivals [pileup::arrivals $rate $count [dict get $plan seed] [dict get $plan start]]
set points [pileup::current $arrivals [dict get $plan charge] [dict get $plan width] [dict get $plan rise]]
set stop [expr {[lindex $arrivals end] + [dict get $plan tail]}]
puts [format "pileup: %d pulses of %g fC at %g kHz, %.3f ms" $count \
    [expr {[dict get $plan charge] * 1e15}] $rateKhz [expr {$stop * 1e3}]]

# Run the channel with the source beside the detector, from a working rest
set deck [list "* channel pile-up at $rateKhz kHz" $header $netlist $fixture "Vdd vdd 0 $vdd" \
    "Vcal calsrc 0 dc 1.0" [pileup::source_line Idet in $points] \
    ".option [dict get $plan options]" ".control" "set num_threads=1" "op" \
    "if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02" \
    "  echo \"operating point is not a working channel\"" "  quit 1" "end" \
    "save v(out) v(bl) v(xchan.csa_out) v(in)" \
    [format "tran 1n %.9e 0 %s" $stop [dict get $plan max_step]] \
    "set wr_singlescale" "set wr_vecnames" \
    "wrdata pileup.dat v(out) v(bl) v(xchan.csa_out) v(in)" ".endc" ".end"]
ngspice::run $work pileup [join $deck "\n"]

# Measure every pulse of out less bl
set data [table::read [file join $work pileup.dat] "pile-up record"]
set times [table::column $data 0]
set output [lmap o [table::column $data 1] b [table::column $data 2] {expr {$o - $b}}]
set result [pileup::measure $times $output [table::column $data 3] $arrivals \
    [dict get $plan rest] [dict get $plan window]]
set inMean [pulses::average $times [table::column $data 4] [lindex $arrivals 0] [lindex $arrivals end]]
pileup::write_peaks [file join $work peaks.txt] $arrivals [dict get $result peaks]

puts [format "rate_khz = %g" $rateKhz]
puts [format "mean_input_na = %.4f" [expr {$rate * [dict get $plan charge] * 1e9}]]
puts [format "pulses = %d" [llength $arrivals]]
puts [format "peak_mean_mv = %.4f" [expr {[dict get $result peak_mean] * 1e3}]]
puts [format "peak_min_mv = %.4f" [expr {[dict get $result peak_min] * 1e3}]]
puts [format "csa_out_mean_mv = %.3f" [expr {[dict get $result level_mean] * 1e3}]]
puts [format "in_mean_mv = %.3f" [expr {$inMean * 1e3}]]
