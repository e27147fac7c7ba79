# MIM area of the channel from its netlists

source [file join [file dirname [info script]] .. measure ngspice.tcl]
source [file join [file dirname [info script]] .. measure netlist.tcl]
source [file join [file dirname [info script]] .. measure mimarea.tcl]

# The kit's layout rules recommend at most this much MIM on a whole chip
# (MIM.gR)
set chipLimit 174800.0
set blocks {sarpik csa csa_ref pz shaper baseline bias}

# leaf netlists as the benches simulate them, and the channel top
set text [ngspice::read_file [ngspice::env SIGNOFF_NETLIST]]
append text "\n" [ngspice::read_file top/sarpik.sp]
lassign [mimarea::channel [mimarea::areas $text] $blocks] rows total

foreach {block area} $rows {
    if {$block eq "sarpik"} {
        set block top
    }
    puts [format "cap_cmim_%s_um2 = %.0f" $block $area]
}
puts [format "cap_cmim_um2 = %.0f" $total]
puts [format "cap_cmim_pf = %.2f" [expr {$total * 1.5e-3}]]
puts [format "channels_per_chip = %d" [expr {int($chipLimit / $total)}]]
