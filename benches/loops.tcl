# Loop stability bench

source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure ngspice.tcl]
source [file join [file dirname [info script]] .. measure tian.tcl]

# Read the loop list: name, subcircuit, instance path, break terminal, model,
# drain, gate and source nets
proc read_loops {path} {
    set loops [netlist::read_rows $path 8 "loop list"]
    foreach line $loops {
        if {[lindex $line 3] ni {drain gate source}} {
            error "loop list $path: '$line' breaks at '[lindex $line 3]', not at a drain, gate or source"
        }
    }
    return $loops
}

set inputs [ngspice::bench_inputs]
dict with inputs {}

# Stop a probe run whose channel does not rest in a working state
set checks [list \
    "if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02" \
    "  echo \"operating point is not a working channel\"" "  quit 1" "end"]

foreach loop [read_loops [file join $root benches loops.txt]] {
    lassign $loop name subckt path terminal model drain gate source

    # find the device by its nets, then break the net on its terminal
    set terminals [dict create drain $drain gate $gate source $source]
    set net [dict get $terminals $terminal]
    set breaks {}
    foreach finger [netlist::find_device $netlist $subckt $model $terminals] {
        lappend breaks [list [dict get $finger instance] [dict get $finger pins $terminal]]
    }
    puts "loop $name: net $net broken at the $terminal of [llength $breaks] finger(s) ($model $drain $gate $source) in $subckt"
    set cells [tian::break_net $netlist $subckt $net $breaks tian]

    # Skip the plain Newton start, which ngspice gives up for gmin stepping
    # on this channel anyway. With a probe in the netlist it can stop on a
    # singular matrix first, and ngspice::run takes that warning for a
    # failed run (fvf_p with ss transistors and low-resistance passives).
    set body [join [list $header ".options noopiter" $cells $fixture "Vdd vdd 0 $vdd" \
        "Vcal calsrc 0 dc 0.9"] "\n"]
    if {[catch {tian::measure $work $name $body $path $net tian "dec 20 1 10g" $checks} result]} {
        set log [file join $work loop_$name.log]
        if {[file exists $log] && [string first "operating point is not a working channel" \
                [ngspice::read_file $log]] >= 0} {
            error "loop $name: operating point is not a working channel (log $log)"
        }
        error $result
    }
    puts [format "%s_pm_deg = %.2f" $name [dict get $result margin]]
    puts [format "%s_crossover_mhz = %.4g" $name [expr {[dict get $result crossover] / 1e6}]]
    puts [format "%s_dc_gain_db = %.2f" $name [dict get $result dc_db]]
}
