# Loop stability bench

source [file join [file dirname [info script]] table.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] tian.tcl]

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

    set body [join [list $header $cells $fixture "Vdd vdd 0 $vdd" "Vcal calsrc 0 dc 0.9"] "\n"]
    set result [tian::measure $work $name $body $path $net]
    puts [format "%s_pm_deg = %.2f" $name [dict get $result margin]]
    puts [format "%s_crossover_mhz = %.4g" $name [expr {[dict get $result crossover] / 1e6}]]
    puts [format "%s_dc_gain_db = %.2f" $name [dict get $result dc_db]]
}
