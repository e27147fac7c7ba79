# Netlist reading tests

package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here netlist.tcl]
set flat [ngspice::read_file [file join $here .. tests cases flat_cells.spice]]

test netlist-find-schematic {a schematic device is found by its model and nets} -body {
    set text ".subckt csa vdd vss in csa_out vfb
XMf csa_out vfb in vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XM1 fold in vss vss sg13_lv_nmos w=250u l=0.13u ng=25 m=1
.ends"
    netlist::find_device $text csa sg13_lv_nmos {drain fold gate in source vss}
} -result {{instance XM1 pins {drain 1 gate 2 source 3 bulk 4} length 0.13u bulk vss}}

test netlist-find-flat {the fingers of a renumbered device are found, one written across two lines with drain and source swapped} -body {
    lmap finger [netlist::find_device $flat csa sg13_lv_nmos {drain fold gate in source vss}] {
        list [dict get $finger instance] [dict get $finger pins drain]
    }
} -result {{X0 3} {X8 1}}

test netlist-find-spaced {parameters written with spaces round '=' do not hide the model} -body {
    dict get [lindex [netlist::find_device $flat csa SG13_LV_NMOS {drain xn gate fa source vss}] 0] instance
} -result M6

test netlist-find-none {a pattern that matches no device fails} -body {
    netlist::find_device $flat csa sg13_lv_nmos {drain fold gate in source vdd}
} -returnCodes error -result "subcircuit csa has no device sg13_lv_nmos (drain fold, gate in, source vdd)"

test netlist-find-wrong-model {the nets of a PMOS do not match an NMOS} -body {
    netlist::find_device $flat csa sg13_lv_nmos {drain csa_out gate g3 source fold}
} -returnCodes error -result "subcircuit csa has no device sg13_lv_nmos (drain csa_out, gate g3, source fold)"

test netlist-find-two {a pattern that matches two devices of different length fails and names them} -body {
    netlist::find_device $flat csa sg13_lv_pmos {drain fold gate pg source vdd}
} -returnCodes error -result "subcircuit csa has 3 devices sg13_lv_pmos (drain fold, gate pg, source vdd) that differ in length or bulk, so the pattern names more than one device: X1 (l=0.8u, bulk vdd), X2 (l=0.8u, bulk vdd), X9 (l=0.5u, bulk vdd)"

test netlist-find-other-subckt {a device in another subcircuit is not taken} -body {
    netlist::find_device $flat csa sg13_lv_nmos {drain ga gate vg source tail}
} -returnCodes error -match glob -result "subcircuit csa has no device *"

test netlist-find-missing-subckt {a subcircuit that is not there fails} -body {
    netlist::find_device $flat pz sg13_lv_nmos {gate in}
} -returnCodes error -result "no subcircuit pz was found in the netlist"

test netlist-find-bad-terminal {an unknown terminal name fails} -body {
    netlist::find_device $flat csa sg13_lv_nmos {collector fold}
} -returnCodes error -match glob -result "device pattern has terminal 'collector'*"

test netlist-rows {the rows of the loop list are read in order, comments skipped} -body {
    set rows [netlist::read_rows [file join $here .. tests cases loop_rows.txt] 8 "loop list"]
    list [llength $rows] [llength [lindex $rows 0]] [lindex $rows 0 0] [lindex $rows end 0]
} -result {2 8 csa shaper}

test netlist-rows-short {a row with too few fields fails} -body {
    netlist::read_rows [file join $here .. tests cases short_row.txt] 8 "loop list"
} -returnCodes error -match glob -result "loop list *short_row.txt: 'csa  csa  xchan.xcsa  gate  sg13_lv_nmos  fold  in' needs 8 fields"

test netlist-rows-missing {a list that is not there fails} -body {
    netlist::read_rows [file join $here .. tests cases no_such_list.txt] 8 "loop list"
} -returnCodes error -match glob -result "couldn't open *no_such_list.txt*"

cleanupTests
