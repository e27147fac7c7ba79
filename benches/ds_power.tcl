# Idle supply current of each block

source [file join [file dirname [info script]] .. measure ngspice.tcl]
source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure supply.tcl]

set inputs [ngspice::bench_inputs]
dict with inputs {}
set blocks {csa csa_ref pz shaper baseline bias}

# Meter each block's vdd in a copy of the channel top
set metered [supply::meter $fixture sarpik $netlist $blocks]
set powered [dict get $metered powered]
foreach block [dict get $metered unpowered] {
    puts "block $block has no vdd port"
}

# Take idle current from a transient after a checked operating point,
# because a failed operating point turns silently into a transient one
set lines [list "* supply current of each block" $header $netlist [dict get $metered text] \
    "Vdd vdd 0 $vdd" "Vcal calsrc 0 dc 0.9" ".control" "set num_threads=1" "op" \
    "if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02" \
    "  echo \"operating point is not a working channel\"" "  quit 1" "end"]
set saved [list i(vdd)]
foreach block $powered {
    lappend saved "i(v.xchan.vsupply_$block)"
}
lappend lines "save [join $saved { }]" "tran 10n 20u 0 100n" \
    "let supply = -i(vdd)" "meas tran total_a avg supply from=10u to=20u"
foreach block $powered {
    lappend lines "let drawn_$block = i(v.xchan.vsupply_$block)" \
        "meas tran ${block}_a avg drawn_$block from=10u to=20u"
}
lappend lines "print total_a [join [lmap block $powered {string cat $block _a}] { }]" ".endc" ".end"

set log [ngspice::run $work power_blocks [join $lines "\n"]]
set values [table::values $log [concat total_a [lmap block $powered {string cat $block _a}]] \
    "ngspice log"]

# The meters must add up to the supply's own current
set total [dict get $values total_a]
set sum 0.0
foreach block $powered {
    set sum [expr {$sum + [dict get $values ${block}_a]}]
}
if {!($total > 0) || abs($sum - $total) > 1e-3 * $total} {
    error [format "block currents add up to %.6g A, but the supply gives %.6g A (log %s)" $sum $total $log]
}

foreach block $blocks {
    if {$block in $powered} {
        puts [format "%s_ua = %.2f" $block [expr {[dict get $values ${block}_a] * 1e6}]]
    } else {
        puts "${block}_vdd_ports = 0"
    }
}
puts [format "total_ua = %.2f" [expr {$total * 1e6}]]
puts [format "vdd_v = %.3f" $vdd]
puts [format "p_mw = %.4f" [expr {$total * $vdd * 1e3}]]
