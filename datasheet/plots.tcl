# Datasheet plots

# Plots with gnuplot, one PNG a figure
proc datasheet::write_data {name blocks} {
    set path [file join [datasheet::option -work] $name.dat]
    set channel [open $path w]
    set first 1
    foreach block $blocks {
        if {!$first} {
            puts $channel "\n"
        }
        set first 0
        foreach row $block {
            puts $channel [join $row " "]
        }
    }
    close $channel
    return $path
}

# Each PNG is made in the work folder and copied beside the document only
# when the whole document has been made
proc datasheet::plot {name body} {
    variable made
    set png [file join [datasheet::option -work] $name.png]
    set script [file join [datasheet::option -work] $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo noenhanced size 640,420 font 'DejaVu Sans,9'"
    puts $channel "set output '$png'"
    puts $channel "set grid"
    puts $channel "set key top right"
    puts $channel $body
    close $channel
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    lappend made $png
    return [datasheet::relative [file join [datasheet::option -figures] $name.png] \
        [file dirname [datasheet::option -out]]]
}


# Figures
proc datasheet::figures {data} {
    variable cornerNames
    variable encCorners
    variable recordCorners
    set figures [dict create]
    set styles {typical 1 slow 2 slow_hot 3 fast 4}

    # pulses up to full scale at typical
    set full [dict get $data full_scale]
    set shapes [datasheet::pulse_shapes [dict get $data channel typical] [expr {$full * 1.001}]]
    set path [datasheet::write_data pulses_typical [lmap shape $shapes {dict get $shape rows}]]
    set plots {}
    set index 0
    foreach shape $shapes {
        lappend plots [format "'%s' index %d with lines lw 1.5 title '%s fC'" $path $index \
            [format %.0f [dict get $shape charge]]]
        incr index
    }
    dict set figures pulses_typical [datasheet::plot pulses_typical [join [list \
        "set xlabel 'time from the test edge (ns)'" "set ylabel 'out - baseline (mV)'" \
        "set key bottom right" "plot [join $plots {, }]"] "\n"]]

    # full-scale pulse at each corner
    set blocks {}
    set plots {}
    set index 0
    foreach corner $cornerNames {
        set channel [dict get $data channel $corner]
        set shape {}
        foreach candidate [datasheet::pulse_shapes $channel [expr {$full * 1.001}]] {
            if {abs([dict get $candidate charge] - $full) < 0.01 * $full} {
                set shape $candidate
            }
        }
        if {$shape eq ""} {
            error "channel bench at $corner has no pulse of [format %.0f $full] fC"
        }
        lappend blocks [dict get $shape rows]
        lappend plots [format "'%%s' index %d with lines lw 1.5 dt %d title '%s'" $index \
            [dict get $styles $corner] $corner]
        incr index
    }
    set path [datasheet::write_data pulses_corners $blocks]
    dict set figures pulses_corners [datasheet::plot pulses_corners [join [list \
        "set xlabel 'time from the test edge (ns)'" "set ylabel 'out - baseline (mV)'" \
        "set key bottom right" "plot [join [lmap plot $plots {format $plot $path}] {, }]"] "\n"]]

    # peaking time against charge at each corner
    set blocks {}
    foreach corner $cornerNames {
        set rows {}
        foreach pulse [dict get $data channel $corner pulses] {
            if {[dict exists $pulse exact]} {
                lappend rows [list [dict get $pulse charge] [dict get $pulse exact]]
            }
        }
        lappend blocks $rows
    }
    set path [datasheet::write_data peaking $blocks]
    set plots {}
    set index 0
    foreach corner $cornerNames {
        lappend plots [format "'%s' index %d with linespoints pt 7 ps 0.8 title '%s'" $path $index $corner]
        incr index
    }
    dict set figures peaking [datasheet::plot peaking [join [list \
        "set logscale x" "set xlabel 'charge (fC)'" "set ylabel 'peaking time (ns)'" \
        "set key outside right" "plot [join $plots {, }]"] "\n"]]

    # INL, model sweep and transistor points
    set blocks {}
    foreach corner $recordCorners {
        foreach kind {sweep points} {
            lappend blocks [lmap row [dict get $data records $corner $kind] {
                list [dict get $row charge_fc] [dict get $row inl_pct]}]
        }
    }
    set path [datasheet::write_data inl $blocks]
    set plots {}
    set index 0
    foreach corner $recordCorners {
        lappend plots [format "'%s' index %d with lines lw 1.5 lc %d title 'model, %s'" \
            $path $index [dict get $styles $corner] $corner]
        lappend plots [format "'%s' index %d with points pt 7 ps 1 lc %d title 'transistors, %s'" \
            $path [expr {$index + 1}] [dict get $styles $corner] $corner]
        incr index 2
    }
    dict set figures inl [datasheet::plot inl [join [list \
        "set xlabel 'charge (fC)'" "set ylabel 'INL (% of full scale)'" \
        "set key top left" "plot [join $plots {, }]"] "\n"]]

    # output noise of out - bl at typical
    lassign [dict get $data noise] frequencies densities
    set path [datasheet::write_data noise [list [lmap f $frequencies s $densities {
        list $f [format %.5g [expr {$s * 1e9}]]}]]]
    dict set figures noise [datasheet::plot noise [join [list \
        "set logscale xy" "set format x '%.0s%c'" "set xlabel 'frequency (Hz)'" \
        "set ylabel 'noise density of out - bl (nV/sqrt(Hz))'" \
        "plot '$path' with lines lw 1.5 title 'typical'"] "\n"]]

    # ENC against detector capacitance
    set blocks {}
    set plots {}
    set index 0
    foreach corner $encCorners {
        lappend blocks [dict get $data enc_sweep $corner]
        lappend plots [format "'%%s' index %d with linespoints pt 7 lc %d title '%s'" \
            $index [dict get $styles $corner] $corner]
        incr index
    }
    set path [datasheet::write_data enc $blocks]
    dict set figures enc [datasheet::plot enc [join [list \
        "set xlabel 'detector capacitance (pF)'" "set ylabel 'ENC (e- rms)'" \
        "set key top left" "plot [join [lmap plot $plots {format $plot $path}] {, }]"] "\n"]]

    # pile-up: mean peak against mean input current, with Mf's limit
    set blocks {}
    set plots {}
    set arrows {}
    set index 0
    foreach corner $recordCorners {
        foreach source {model transistors} style {"with lines lw 1.5" "with points pt 7 ps 1"} {
            lappend blocks [lmap row [dict get $data records $corner pileup $source] {
                list [dict get $row mean_input_na] [dict get $row peak_mean_mv]}]
            lappend plots [format "'%%s' index %d %s lc %d title '%s, %s'" $index $style \
                [dict get $styles $corner] $source $corner]
            incr index
        }
        set limit [records::one [dict get $data model $corner] mf_isat_na "model at $corner"]
        lappend arrows "set arrow from $limit, graph 0 to $limit, graph 1 nohead dt 2 lc [dict get $styles $corner]"
    }
    set path [datasheet::write_data pileup $blocks]
    dict set figures pileup [datasheet::plot pileup [join [concat $arrows [list \
        "set xlabel 'mean input current (nA)'" "set ylabel 'mean peak (mV)'" \
        "set key bottom left" "plot [join [lmap plot $plots {format $plot $path}] {, }]"]] "\n"]]

    # supply transfer at each corner
    set blocks {}
    set plots {}
    set index 0
    foreach corner $cornerNames {
        set ac [dict get $data psrr_ac $corner]
        lappend blocks [dict get $ac rows]
        lappend plots [format "'%%s' index %d using 1:2 with lines lw 1.5 lc %d title 'out - bl, %s'" \
            $index [dict get $styles $corner] $corner]
        if {$corner eq "typical"} {
            lappend plots [format "'%%s' index %d using 1:3 with lines lw 1.5 dt 2 lc %d title 'bl, %s'" \
                $index [dict get $styles $corner] $corner]
        }
        incr index
    }
    set path [datasheet::write_data psrr $blocks]
    dict set figures psrr [datasheet::plot psrr [join [list \
        "set logscale x" "set format x '%.0s%c'" "set xlabel 'frequency (Hz)'" \
        "set ylabel 'gain from vdd (dB)'" "set key top left" "set offsets 0, 0, 15, 0" \
        "plot [join [lmap plot $plots {format $plot $path}] {, }]"] "\n"]]

    # overload at typical, against time from the injection
    set record [dict get $data overload_record]
    set times [table::column $record 0]
    set start [datasheet::injection $times [table::column $record 2]]
    set late [records::one [dict get $data overload typical] late_after_us "ds_overload at typical"]
    set rows {}
    foreach t $times out [table::column $record 3] csa [table::column $record 4] {
        set after [expr {($t - $start) * 1e6}]
        if {$after >= 0.01 && $after < $late - 1} {
            lappend rows [list [format %.5g $after] [format %.5f $csa] [format %.5f $out]]
        }
    }
    set path [datasheet::write_data overload [list $rows]]
    dict set figures overload [datasheet::plot overload [join [list \
        "set logscale x" "set xlabel 'time from the overload (us)'" "set ylabel 'voltage (V)'" \
        "set key center left" \
        "plot '$path' using 1:2 with lines lw 1.5 title 'csa_out', '$path' using 1:3 with lines lw 1.5 title 'out'"] "\n"]]

    return $figures
}

# Start of the injection edge of the overload record
proc datasheet::injection {times injection} {
    set edges [pulses::edges $times $injection]
    if {[llength $edges] != 1} {
        error "overload record has [llength $edges] injection edges, not one"
    }
    return [lindex $edges 0 0]
}
