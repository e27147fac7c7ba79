# Operating-point margin bench

source [file join [file dirname [info script]] .. measure ngspice.tcl]
source [file join [file dirname [info script]] .. measure netlist.tcl]

set inputs [ngspice::bench_inputs]
dict with inputs {}

# Match every listed device by its nets
set queries {}
set index 0
foreach device [netlist::read_rows [file join $root benches op.txt] 8 "device list"] {
    lassign [string tolower $device] name subckt path drain gate source bulk model
    set terminals [dict create drain $drain gate $gate source $source bulk $bulk]
    set matches {}
    foreach finger [netlist::find_device $netlist $subckt $model $terminals] {
        lappend matches [string tolower [dict get $finger instance]]
    }
    puts "device $name: [join $matches { }] in $subckt"
    foreach instance $matches {
        lappend queries [list $index $name $instance "@n.$path.$instance.n$model"]
        incr index
    }
}

# Solve the operating point and read vds and vdss of every match
set lines [list "* operating point" $header $netlist $fixture "Vdd vdd 0 $vdd" \
    "Vcal calsrc 0 dc 0.9" ".control" "set num_threads=1" "op" \
    "if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02" \
    "  echo \"operating point is not a working channel\"" "  quit 1" "end" \
    "print v(in) v(xchan.csa_out) v(bl)"]
foreach query $queries {
    lassign $query index name instance vector
    lappend lines "let vds_$index = $vector\[vds\]" "let vdss_$index = $vector\[vdss\]" \
        "print vds_$index vdss_$index"
}
lappend lines ".endc" ".end"

# Report a channel at rest in a wrong state as such, not as a failed run
set log [file join $work op.log]
if {[catch {ngspice::run $work op [join $lines "\n"]} message]} {
    if {[file exists $log] && [string first "operating point is not a working channel" \
            [ngspice::read_file $log]] >= 0} {
        error "operating point is not a working channel (log $log)"
    }
    error $message
}
set text [ngspice::read_file $log]
set values [dict create]
foreach line [split $text "\n"] {
    if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value]} {
        dict set values $key $value
    }
}
foreach key {v(in) v(xchan.csa_out) v(bl)} {
    if {![dict exists $values $key]} {
        error "ngspice printed no $key (log $log)"
    }
}

# Margin to saturation in mV, least over matches. PSP prints vds and vdss
# in each device's own sense (source to drain for PMOS), so magnitudes are
# compared.
set margins [dict create]
foreach query $queries {
    lassign $query index name instance vector
    foreach key [list vds_$index vdss_$index] {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "ngspice gave no number for $key of $instance ($name, log $log)"
        }
    }
    set margin [expr {1000.0 * (abs([dict get $values vds_$index]) \
        - abs([dict get $values vdss_$index]))}]
    if {![dict exists $margins $name] || $margin < [dict get $margins $name]} {
        dict set margins $name $margin
    }
}

puts [format "csa_out_v = %.4f" [dict get $values v(xchan.csa_out)]]
puts [format "bl_v = %.4f" [dict get $values v(bl)]]
dict for {name margin} $margins {
    puts [format "%s_margin_mv = %.1f" $name $margin]
}
set least {}
foreach name {m1 m1c m2 m3 m4 m5} {
    if {![dict exists $margins $name]} {
        error "device list has no $name"
    }
    lappend least [dict get $margins $name]
}
puts [format "csa_min_margin_mv = %.1f" [tcl::mathfunc::min {*}$least]]
