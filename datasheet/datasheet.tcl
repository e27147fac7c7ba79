# Datasheet generator

set here [file dirname [info script]]
source [file join $here .. measure table.tcl]
source [file join $here .. measure pulses.tcl]
source [file join $here .. measure enc.tcl]
source [file join $here .. measure records.tcl]

namespace eval datasheet {
    variable options [dict create \
        -signoff build/signoff/sarpik \
        -runs build/datasheet \
        -records doc/model_check \
        -gds build/layout/csa.gds \
        -out doc/datasheet.rst \
        -figures doc/datasheet \
        -work build/datasheet/plots \
        -limits signoff/sarpik.limits.toml \
        -config signoff/sarpik.toml]
    variable made {}
    variable blocks {csa csa_ref pz shaper baseline bias}
    variable modelNames {cf_pf a0_db gm_ms rout_mohm cout_pf csa_floor_v csa_ceiling_v mf_isat_na
        mf_ut_mv mf_ut_rev_mv c0_pf r0_kohm rsh_kohm tau_cr_ns tau_rc_ns tau_lag_ns
        shaper_floor_v bl_v model_gain_mv_fc transistor_peak_mv model_peak_mv peak_err_pct}
    variable recordCorners {typical slow}
    variable encCorners {typical slow_hot}
    variable signoffRun "signoff run signoff/sarpik.toml"
    variable datasheetRun "make datasheet"
    variable modelRun "make model-check"
}

proc datasheet::option {name} {
    variable options
    return [dict get $options $name]
}

proc datasheet::say {message} {
    puts "datasheet: $message"
}

# Paths of the inputs
proc datasheet::signoff_bench {bench corner} {
    return [file join [datasheet::option -signoff] spec $bench $corner]
}

proc datasheet::run_bench {run bench corner} {
    return [file join [datasheet::option -runs] $run spec $bench $corner]
}

# Fail unless a bench folder simulated the extracted core with the other
# blocks as schematics, which is what the datasheet says of its figures
proc datasheet::check_core {folder} {
    set path [file join $folder cells.spice]
    set text [records::text $path "cell netlist"]
    if {![regexp -line {^\* csa, extracted by Magic$} $text]} {
        error "cell netlist $path does not hold the extracted csa core"
    }
    foreach block {csa_ref pz shaper baseline bias} {
        if {![regexp -line "^\\* $block\$" $text]} {
            error "cell netlist $path does not hold the schematic of $block"
        }
    }
}

# Minimal reader of a configuration's tables of one kind ([[corner]],
# [[spec]]): string, number, boolean and string-list values, one key a line
proc datasheet::toml_tables {path kind} {
    set tables {}
    set inside 0
    set lineNumber 0
    foreach line [split [records::text $path configuration] "\n"] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*\[([^\]]*)\]$} $line -> key items]} {
            set list {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {![regexp {^"([^"]*)"$} $item -> word]} {
                    error "configuration $path, line $lineNumber: '$item' is not a quoted string"
                }
                lappend list $word
            }
            dict set current $key $list
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] &&
                ([string is double -strict $value] || $value in {true false})} {
            dict set current $key $value
        } else {
            error "configuration $path, line $lineNumber: '$line' is not read"
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# Path of a file relative to a folder, for links in the document
proc datasheet::relative {path folder} {
    set to [file split [file normalize $path]]
    set from [file split [file normalize $folder]]
    set common 0
    while {$common < [llength $to] && $common < [llength $from] &&
            [lindex $to $common] eq [lindex $from $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}

# Format a number, and fail on anything that is not one
proc datasheet::number {value format} {
    if {![string is double -strict $value] || $value != $value} {
        error "'$value' is not a number"
    }
    return [format $format $value]
}

proc datasheet::least {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc datasheet::most {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Text of a value or of the range of several
proc datasheet::span {values format} {
    set low [datasheet::number [datasheet::least $values] $format]
    set high [datasheet::number [datasheet::most $values] $format]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

# Limit of a [[spec]] row as text
proc datasheet::limit {spec} {
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min]"
    } elseif {[dict exists $spec max]} {
        set text "at most [dict get $spec max]"
    } else {
        error "spec row [dict get $spec name] has no limit"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " as a stretch goal"
    }
    return $text
}

# Limit of a row together with that of its row at typical alone
proc datasheet::limits_with_typical {name typical} {
    set spec [datasheet::spec $typical]
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
    dict unset spec stretch
    return "[datasheet::limit [datasheet::spec $name]], and [datasheet::limit $spec] at typical[expr {$stretch ? { as a stretch goal} : {}}]"
}

# reStructuredText
namespace eval rst {
    variable lines {}
}

proc rst::add {args} {
    variable lines
    foreach line $args {
        lappend lines $line
    }
}

proc rst::heading {title mark} {
    rst::add $title [string repeat $mark [string length $title]] ""
}

# Paragraph from words, wrapped at 76 columns
proc rst::paragraph {text} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        # never start a line with a dash, which would begin a list
        if {$line ne "" && [string length "$line $word"] > 76 && [string index $word 0] ne "-"} {
            rst::add $line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    if {$line ne ""} {
        rst::add $line
    }
    rst::add ""
}

proc rst::table {title header rows} {
    rst::add ".. list-table:: $title" "   :header-rows: 1" ""
    foreach row [concat [list $header] $rows] {
        if {[llength $row] != [llength $header]} {
            error "table '$title' has a row of [llength $row] cells where the header has [llength $header]"
        }
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                error "table '$title' has an empty cell in row '[join $row { | }]'"
            }
            rst::add [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    rst::add ""
}

proc rst::figure {path caption} {
    rst::add ".. figure:: $path" ""
    set line "   "
    foreach word [regexp -all -inline {\S+} $caption] {
        if {$line ne "   " && [string length "$line $word"] > 76 && [string index $word 0] ne "-"} {
            rst::add $line
            set line "   $word"
        } else {
            set line [expr {$line eq "   " ? "   $word" : "$line $word"}]
        }
    }
    rst::add $line ""
}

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

# Inputs: configuration

proc datasheet::corners {} {
    set corners {}
    set path [datasheet::option -limits]
    foreach corner [datasheet::toml_tables $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "$path has no corner"
    }
    return $corners
}

proc datasheet::specs {} {
    set specs [dict create]
    foreach path [list [datasheet::option -limits] [datasheet::option -config]] {
        foreach spec [datasheet::toml_tables $path spec] {
            if {![dict exists $spec name]} {
                error "a spec row of $path has no name"
            }
            dict set specs [dict get $spec name] $spec
        }
    }
    return $specs
}

proc datasheet::spec {name} {
    variable specs
    if {![dict exists $specs $name]} {
        error "no spec row $name in [datasheet::option -limits] or [datasheet::option -config]"
    }
    return [dict get $specs $name]
}

# Corners at which a row is judged
proc datasheet::row_corners {name} {
    variable cornerNames
    set spec [datasheet::spec $name]
    return [expr {[dict exists $spec corners] ? [dict get $spec corners] : $cornerNames}]
}

# Values of a row at each of its corners, as a dict of lists
proc datasheet::row {name} {
    variable values
    variable valuesPath
    set result [dict create]
    foreach corner [datasheet::row_corners $name] {
        dict set result $corner [records::row $values $name $corner $valuesPath]
    }
    set unit [records::unit $values $name $valuesPath]
    set spec [datasheet::spec $name]
    if {[dict exists $spec unit] && [dict get $spec unit] ne $unit} {
        error "$valuesPath gives row $name in '$unit', where its spec row says '[dict get $spec unit]'"
    }
    return $result
}

proc datasheet::row_unit {name} {
    variable values
    variable valuesPath
    return [records::unit $values $name $valuesPath]
}

# Every value of a row at every one of its corners
proc datasheet::row_values {name} {
    set all {}
    dict for {corner list} [datasheet::row $name] {
        lappend all {*}$list
    }
    return $all
}

# Single value of a row at one corner
proc datasheet::row_at {name corner} {
    set list [dict get [datasheet::row $name] $corner]
    if {[llength $list] != 1} {
        error "row $name has [llength $list] values at $corner, not one"
    }
    return [lindex $list 0]
}

# Mismatch samples of a row at a corner, which must number as its spec says
proc datasheet::samples {name corner} {
    variable values
    variable valuesPath
    set spec [datasheet::spec $name]
    if {![dict exists $spec samples]} {
        error "spec row $name has no samples"
    }
    set list {}
    for {set sample 1} {$sample <= [dict get $spec samples]} {incr sample} {
        lappend list {*}[records::row $values $name "$corner sample $sample" $valuesPath]
    }
    return $list
}

# Inputs: the sign-off run's benches

# Pulse table of the channel bench's post log: charge, peak and peaking
# time of each pulse, with the exact peaking time of the pulses in the
# specified range, which the log gives as peaking_ns after their rows
proc datasheet::pulse_table {path} {
    set pulses {}
    set lineNumber 0
    foreach line [split [records::text $path "channel post log"] "\n"] {
        incr lineNumber
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> index charge peak peaking]} {
            foreach value [list $charge $peak $peaking] {
                if {![string is double -strict $value]} {
                    error "channel post log $path, line $lineNumber: '$value' is not a number"
                }
            }
            if {$index != [llength $pulses] + 1} {
                error "channel post log $path, line $lineNumber: pulse $index follows pulse [llength $pulses]"
            }
            lappend pulses [dict create charge $charge peak $peak peaking $peaking]
        } elseif {[regexp {^\s*peaking_ns\s*=\s*(\S+)\s*$} $line -> peaking]} {
            if {[llength $pulses] == 0 || [dict exists [lindex $pulses end] exact]} {
                error "channel post log $path, line $lineNumber: peaking_ns without its pulse"
            }
            set last [lindex $pulses end]
            dict set last exact $peaking
            lset pulses end $last
        }
    }
    if {[llength $pulses] < 3} {
        error "channel post log $path holds [llength $pulses] pulses"
    }
    return $pulses
}

# Channel bench at one corner: its pulse table, its figures and its record
proc datasheet::channel {corner} {
    set folder [datasheet::signoff_bench channel $corner]
    datasheet::check_core $folder
    set path [file join $folder post.log]
    set figures [records::figures $path {gain_mv_fc inl_pct inl150_pct peaking_ns} {} "channel post log"]
    set pulses [datasheet::pulse_table $path]

    # values.csv keeps each distinct peaking time once
    set logged [lsort -unique -real [lmap value [dict get $figures peaking_ns] {format %.2f $value}]]
    set listed [lsort -unique -real [lmap value [dict get [datasheet::row peaking] $corner] {format %.2f $value}]]
    if {$logged ne $listed} {
        error "values.csv gives the peaking times [join $listed {, }] ns at $corner, and $path gives [join $logged {, }] ns"
    }

    set ctest [dict get [table::values [file join $folder channel_ctest.txt] ctest "Ctest file"] ctest]
    set record [table::read [file join $folder channel.dat] "channel waveform"]
    if {[lrange [dict get $record names] 0 end] ne {time v(calsrc) v(out) v(xchan.csa_out)}} {
        error "channel waveform [file join $folder channel.dat] has the columns '[dict get $record names]'"
    }
    return [dict create pulses $pulses figures $figures ctest $ctest record $record path $path]
}

# Shape of each test pulse of the channel record up to a charge, as out
# less its baseline (mV) against time from the middle of the edge (ns)
proc datasheet::pulse_shapes {channel most} {
    set record [dict get $channel record]
    set times [table::column $record 0]
    set source [table::column $record 1]
    set out [table::column $record 2]
    set edges [pulses::edges $times $source]
    set pulses [dict get $channel pulses]
    if {[llength $edges] != [llength $pulses]} {
        error "channel waveform has [llength $edges] test pulses where [dict get $channel path] lists [llength $pulses]"
    }
    set shapes {}
    foreach edge $edges pulse $pulses {
        set charge [dict get $pulse charge]
        if {$charge > $most} {
            continue
        }
        lassign $edge start end
        set middle [expr {0.5 * ($start + $end)}]
        set baseline [pulses::average $times $out [expr {$start - 2e-6}] [expr {$start - 2e-8}]]
        set rows {}
        foreach t $times v $out {
            if {$t >= $middle - 1e-7 && $t <= $middle + 1e-6} {
                lappend rows [list [format %.3f [expr {($t - $middle) * 1e9}]] \
                    [format %.5f [expr {($v - $baseline) * 1e3}]]]
            }
        }
        lappend shapes [dict create charge $charge rows $rows]
    }
    return $shapes
}

# Figures of a bench's log at one corner of the sign-off run
proc datasheet::signoff_figures {bench corner log required} {
    set folder [datasheet::signoff_bench $bench $corner]
    datasheet::check_core $folder
    return [records::figures [file join $folder $log] $required {} "$bench $log"]
}

# Inputs: the datasheet benches

proc datasheet::run_figures {run bench corner log required} {
    set folder [datasheet::run_bench $run $bench $corner]
    datasheet::check_core $folder
    return [records::figures [file join $folder $log] $required {} "$bench $log"]
}

# ENC sweep at one corner: a sorted list of {detector_pf enc_e}
proc datasheet::enc_sweep {corner} {
    set path [file join [datasheet::run_bench enc ds_enc $corner] post.log]
    datasheet::check_core [file dirname $path]
    set figures [records::figures $path {} {} "ENC sweep post log"]
    set points {}
    dict for {name list} $figures {
        if {![regexp {^enc_(\d+(?:p\d+)?)pf_e$} $name -> label]} {
            error "ENC sweep post log $path has the figure $name"
        }
        lappend points [list [string map {p .} $label] [records::one $figures $name $path]]
    }
    if {[llength $points] < 3} {
        error "ENC sweep post log $path holds [llength $points] points"
    }
    return [lsort -real -index 0 $points]
}

# Inputs: the model-check records

proc datasheet::record_file {name} {
    return [file join [datasheet::option -records] $name]
}

proc datasheet::model_records {corner} {
    set inl {charge_fc peak_mv inl_pct}
    set sweep [records::csv [datasheet::record_file sweep_$corner.csv] $inl {} "model sweep"]
    set points [records::csv [datasheet::record_file transistor_inl_$corner.csv] $inl {} "transistor INL"]
    set pileup [records::csv [datasheet::record_file pileup_$corner.csv] \
        {rate_khz mean_input_na source pulses peak_mean_mv peak_min_mv csa_out_mean_mv} source "pile-up record"]
    set sources [dict create]
    foreach row $pileup {
        set source [dict get $row source]
        if {$source ni {model transistors}} {
            error "pile-up record [datasheet::record_file pileup_$corner.csv] has the source '$source', not model or transistors"
        }
        dict lappend sources $source $row
    }
    foreach source {model transistors} {
        if {![dict exists $sources $source] || [llength [dict get $sources $source]] < 2} {
            error "pile-up record [datasheet::record_file pileup_$corner.csv] has fewer than two rows from the $source"
        }
        dict set sources $source [lsort -real -command datasheet::by_rate [dict get $sources $source]]
    }
    return [dict create sweep $sweep points $points pileup $sources]
}

proc datasheet::by_rate {a b} {
    return [expr {[dict get $a rate_khz] < [dict get $b rate_khz] ? -1 :
        [dict get $a rate_khz] > [dict get $b rate_khz] ? 1 : 0}]
}

# Inputs: the drawn core and the fixture

proc datasheet::core_box {} {
    set gds [datasheet::option -gds]
    if {![file exists $gds]} {
        error "layout $gds does not exist; run make layout"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ?
        $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
    set path [file join [datasheet::option -work] csa_box.txt]
    if {[catch {exec $python datasheet/cell_box.py $gds > $path 2>@1} message]} {
        error "reading the box of $gds failed: $message"
    }
    set figures [records::figures $path {cell width_um height_um area_um2} cell "layout box"]
    if {[records::one $figures cell $path] ne "csa"} {
        error "layout $gds has the top cell '[records::one $figures cell $path]', not csa"
    }
    return $figures
}

# Detector, load, reference current and test source impedance of the
# benches' fixture
proc datasheet::fixture {} {
    set text [records::text benches/fixture.inc "bench fixture"]
    set found [dict create]
    foreach {name pattern} {
        cdet {^\.param\s+cdet\s*=\s*(\S+)$}
        cload {^Cload\s+out\s+0\s+(\S+)$}
        ibias {^Ibias\s+\S+\s+ibias\s+(\S+)$}
        rcal {^Rcal\s+calsrc\s+cal\s+(\S+)$}
    } {
        if {![regexp -line -nocase $pattern $text -> value]} {
            error "bench fixture benches/fixture.inc has no $name line"
        }
        dict set found $name $value
    }
    return $found
}

# Ports table of the README, as rows of cells
proc datasheet::ports {} {
    set rows {}
    set inside 0
    foreach line [split [records::text README.md README] "\n"] {
        if {[string trim $line] eq "## Ports"} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match "## *" $line]} {
            break
        }
        if {[string index $line 0] ne "|" || [regexp {^\|[-| ]+\|$} $line]} {
            continue
        }
        lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    }
    if {[llength $rows] < 2 || [lindex $rows 0] ne {Port Direction Function}} {
        error "README.md has no ports table under '## Ports'"
    }
    return $rows
}

# Gather every input before anything is written, so that a missing one
# leaves no half-made datasheet
proc datasheet::gather {} {
    variable cornerNames
    variable corners
    variable specs
    variable values
    variable valuesPath
    variable modelNames
    variable recordCorners
    variable encCorners
    variable blocks

    set corners [datasheet::corners]
    set cornerNames [lmap corner $corners {dict get $corner name}]
    set specs [datasheet::specs]

    set valuesPath [file join [datasheet::option -signoff] spec values.csv]
    if {![file exists $valuesPath]} {
        error "$valuesPath does not exist; run the sign-off first (make check, or signoff run signoff/sarpik.toml)"
    }
    set values [records::csv $valuesPath {row where value unit netlist} {row where unit netlist} "values file"]
    # the model's rows are the model's, whatever netlist signoff names
    foreach entry $values {
        if {![string match model* [dict get $entry row]] && [dict get $entry netlist] ne "schematic"} {
            error "$valuesPath gives row [dict get $entry row] on the '[dict get $entry netlist]' netlist, which this datasheet does not describe"
        }
    }

    set data [dict create]
    foreach corner $cornerNames {
        dict set data channel $corner [datasheet::channel $corner]
        dict set data op $corner [datasheet::signoff_figures op $corner command.log {bl_v csa_out_v}]
        set path [file join [datasheet::signoff_bench model $corner] command.log]
        dict set data model $corner [records::figures $path $modelNames {} "model command log"]
        dict set data psrr $corner [datasheet::run_figures corners ds_psrr $corner post.log {
            out_bl_1khz_db out_bl_10khz_db out_bl_100khz_db out_bl_1mhz_db out_bl_10mhz_db
            out_bl_worst_db out_bl_worst_khz bl_1khz_db bl_10khz_db bl_100khz_db bl_1mhz_db
            bl_10mhz_db step_mv step_band_mv step_peak_mv step_peak_ns step_settle_ns step_shift_mv}]
        set folder [datasheet::run_bench corners ds_psrr $corner]
        set ac [table::read [file join $folder psrr_ac.dat] "supply transfer"]
        if {[lrange [dict get $ac names] 0 end] ne {frequency out_bl_db bl_db}} {
            error "supply transfer [file join $folder psrr_ac.dat] has the columns '[dict get $ac names]'"
        }
        dict set data psrr_ac $corner $ac
        dict set data overload $corner [datasheet::run_figures corners ds_overload $corner post.log {
            overload_pc band_mv csa_out_rest_v csa_out_excursion_mv csa_out_recovery_us out_rest_v
            out_excursion_mv out_recovery_us reference_fc reference_mv normal_band_pct late_after_us late_peak_mv
            late_ratio_pct early_after_us early_peak_mv early_ratio_pct}]
        set power [datasheet::run_figures corners ds_power $corner command.log {total_ua vdd_v p_mw}]
        foreach block $blocks {
            if {![dict exists $power ${block}_ua] && ![dict exists $power ${block}_vdd_ports]} {
                error "ds_power at $corner gives neither the current of $block nor that it has no vdd port"
            }
        }
        dict set data power $corner $power
    }
    set folder [datasheet::run_bench corners ds_overload typical]
    dict set data overload_record [table::read [file join $folder overload.dat] "overload waveform"]

    foreach corner $encCorners {
        dict set data enc_sweep $corner [datasheet::enc_sweep $corner]
    }
    set folder [datasheet::signoff_bench enc typical]
    datasheet::check_core $folder
    dict set data noise [enc::read_spectrum [file join $folder enc_noise.dat]]
    dict set data enc_post [records::figures [file join $folder post.log] {detector_pf enc_e noise_uv} {} "enc post log"]

    foreach corner $recordCorners {
        dict set data records $corner [datasheet::model_records $corner]
    }
    dict set data box [datasheet::core_box]
    dict set data fixture [datasheet::fixture]
    dict set data ports [datasheet::ports]
    if {![file exists doc/csa_layout.png]} {
        error "doc/csa_layout.png does not exist; run make picture"
    }

    # rows that the document quotes
    foreach name {gain gain_typical inl inl_150fc peaking enc enc_typical undershoot tail
            undershoot_small power csa_gain csa_pm shaper_pm baseline_pm startup csa_op_margin
            model_match model_gain_typical} {
        datasheet::row $name
    }
    return $data
}

# Value of a SPICE number with its scale suffix
proc datasheet::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Values of a figure over the corners of a dict of figure dicts
proc datasheet::over {data group name} {
    variable cornerNames
    set list {}
    foreach corner $cornerNames {
        set figures [dict get $data $group $corner]
        lappend list [records::one $figures $name "$group at $corner"]
    }
    return $list
}

# Row of the characteristics table: least, typical and greatest over the
# corners, with the unit, limit, source and run
proc datasheet::characteristic {label byCorner format unit limit source run} {
    variable cornerNames
    set all {}
    foreach corner $cornerNames {
        if {[dict exists $byCorner $corner]} {
            lappend all {*}[dict get $byCorner $corner]
        }
    }
    if {![dict exists $byCorner typical]} {
        error "characteristic '$label' has no value at typical"
    }
    set typical [datasheet::span [dict get $byCorner typical] $format]
    if {[dict size $byCorner] == 1} {
        set low "typical only"
        set high "typical only"
    } else {
        set low [datasheet::number [datasheet::least $all] $format]
        set high [datasheet::number [datasheet::most $all] $format]
    }
    return [list $label $low $typical $high $unit $limit $source $run]
}

# Dict of single values by corner
proc datasheet::by_corner {list} {
    variable cornerNames
    set result [dict create]
    foreach corner $cornerNames value $list {
        dict set result $corner [list $value]
    }
    return $result
}

# Rate at which a pile-up record's mean input current reaches a level,
# interpolated between its rows, or empty when the record stays on one side
proc datasheet::rate_at_current {rows current} {
    set last {}
    foreach row $rows {
        set rate [dict get $row rate_khz]
        set mean [dict get $row mean_input_na]
        if {$last ne ""} {
            lassign $last rate0 mean0
            if {($mean0 - $current) * ($mean - $current) <= 0 && $mean != $mean0} {
                return [expr {$rate0 + ($rate - $rate0) * ($current - $mean0) / ($mean - $mean0)}]
            }
        }
        set last [list $rate $mean]
    }
    return {}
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

# Label of a spec row: its own words where it has them
proc datasheet::about {name} {
    set spec [datasheet::spec $name]
    return [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
}

# The document
proc datasheet::document {data figures} {
    variable cornerNames
    variable corners
    variable blocks
    variable encCorners
    variable recordCorners
    variable signoffRun
    variable datasheetRun
    variable modelRun
    set core "extracted core in the schematic channel"
    set model "model"
    set full [dict get $data full_scale]
    set fullText [format %.0f $full]

    rst::add ".. Generated by datasheet/datasheet.tcl (make datasheet) from $signoffRun" \
        "   ([datasheet::option -signoff]), the benches of datasheet/sarpik_datasheet.toml" \
        "   that make datasheet runs ([datasheet::option -runs]) and the records of" \
        "   $modelRun ([datasheet::option -records]). Edit the generator, not this file." ""
    rst::heading "Sarpik charge-readout channel" =

    # design
    set gain [datasheet::row gain]
    set peaking [datasheet::row peaking]
    rst::paragraph [format "Sarpik is one charge-readout channel for a silicon-strip\
        spectroscopy ASIC on IHP SG13G2, built from sg13_lv MOS only. A gain-boosted\
        folded-cascode charge-sensitive amplifier (CSA) integrates the electrons from\
        the strip on its feedback capacitor Cf, and a feedback MOS Mf in weak inversion\
        returns its output to rest. A pole-zero network (pz) cancels the CSA's slow\
        decay, and an inverting CR-RC shaper turns each step into a pulse that falls\
        from the baseline bl by %s mV/fC and peaks after %s ns at the typical corner.\
        The baseline block makes bl and the gate voltage of Mf and of the pole-zero\
        MOS, and the bias tree shares out the reference current that you feed into\
        ibias." [datasheet::number [lindex [dict get $gain typical] 0] %.3f] \
        [datasheet::span [dict get $peaking typical] %.1f]]
    rst::paragraph "You take the pulse as out against bl, because bl is the reference\
        of out for your next stage, and every figure of out below is taken so."
    rst::paragraph "Each figure names its source and its run. Transistor figures come\
        from ``$signoffRun`` and from the datasheet benches that ``$datasheetRun``\
        runs. In both the CSA core is its extracted layout (capacitance only) and the\
        other blocks are their schematic netlists with estimated wire loads, which the\
        tables call the $core. The model's figures come from the model bench of the\
        sign-off and from ``$modelRun``."

    # ports
    rst::heading "Ports" -
    set ports [dict get $data ports]
    rst::table "Ports" [lindex $ports 0] [lrange $ports 1 end]

    # operating conditions
    rst::heading "Operating conditions" -
    set supplies [lmap corner $corners {dict get $corner vdd}]
    set temperatures [lmap corner $corners {dict get $corner temp}]
    set fixture [dict get $data fixture]
    set sweep [dict get $data enc_sweep typical]
    set ctests [lmap corner $cornerNames {expr {[dict get $data channel $corner ctest] * 1e15}}]
    rst::table "Operating conditions" {Parameter Value Source} [list \
        [list "Supply vdd" "[datasheet::span $supplies %.2f] V" "corners of the locked limits"] \
        [list "Temperature" "[datasheet::span $temperatures %.0f] C" "corners of the locked limits"] \
        [list "Reference current into ibias" \
            "[datasheet::number [expr {[datasheet::spice_value [dict get $fixture ibias]] * 1e6}] %.0f] uA" \
            "bench fixture"] \
        [list "Detector capacitance at in" \
            "[datasheet::number [expr {[datasheet::spice_value [dict get $fixture cdet]] * 1e12}] %.0f] pF" \
            "bench fixture"] \
        [list "Detector capacitance, ENC sweep" \
            "[datasheet::span [lmap point $sweep {lindex $point 0}] %g] pF" "$datasheetRun"] \
        [list "Load on out" \
            "[datasheet::number [expr {[datasheet::spice_value [dict get $fixture cload]] * 1e12}] %.0f] pF" \
            "bench fixture"] \
        [list "Test capacitance Ctest, as simulated" "[datasheet::span $ctests %.1f] fF" \
            "channel bench, $signoffRun"] \
        [list "Test source impedance" \
            "[datasheet::number [datasheet::spice_value [dict get $fixture rcal]] %.0f] Ohm" \
            "bench fixture"]]
    rst::paragraph "The figures are given at the four corners below. Each test charge\
        is the step of the test source times Ctest as simulated at that corner, so the\
        gain, the INL and the ENC follow the capacitor corner."
    set rows {}
    foreach corner $corners {
        set passives [expr {[dict exists $corner res] ?
            "[dict get $corner res] resistors, [dict get $corner cap] capacitors" : "typical"}]
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $passives]
    }
    rst::table "Corners" {Corner Process "vdd (V)" "Temperature (C)" "Resistors and capacitors"} $rows

    # electrical characteristics
    rst::heading "Electrical characteristics" -
    rst::paragraph "Minimum and maximum are taken over the four corners, and a row that\
        holds at one corner only says so. The limits are those of the locked\
        specification and of the project's own rows."
    set rows {}
    set limitGain [datasheet::limits_with_typical gain gain_typical]
    lappend rows [datasheet::characteristic [datasheet::about gain] $gain %.3f \
        [datasheet::row_unit gain] $limitGain $core $signoffRun]
    foreach {name format} {inl %.3f inl_150fc %.3f peaking %.1f} {
        lappend rows [datasheet::characteristic [datasheet::about $name] [datasheet::row $name] $format \
            [datasheet::row_unit $name] [datasheet::limit [datasheet::spec $name]] $core $signoffRun]
    }
    set limitEnc [datasheet::limits_with_typical enc enc_typical]
    lappend rows [datasheet::characteristic [datasheet::about enc] [datasheet::row enc] %.0f \
        [datasheet::row_unit enc] $limitEnc $core $signoffRun]
    foreach {name format} {undershoot %.3f undershoot_small %.3f tail %.3f csa_gain %.1f csa_pm %.1f
            shaper_pm %.1f baseline_pm %.1f csa_op_margin %.1f startup %.0f power %.2f} {
        lappend rows [datasheet::characteristic [datasheet::about $name] [datasheet::row $name] $format \
            [datasheet::row_unit $name] [datasheet::limit [datasheet::spec $name]] $core $signoffRun]
    }
    lappend rows [datasheet::characteristic "Baseline bl at rest" \
        [datasheet::by_corner [datasheet::over $data op bl_v]] %.3f V none $core "$signoffRun (op)"]
    lappend rows [datasheet::characteristic "Idle power at each corner's supply" \
        [datasheet::by_corner [datasheet::over $data power p_mw]] %.2f mW none $core $datasheetRun]
    lappend rows [datasheet::characteristic "Worst gain from vdd to out - bl" \
        [datasheet::by_corner [datasheet::over $data psrr out_bl_worst_db]] %.1f dB none $core $datasheetRun]
    lappend rows [datasheet::characteristic "csa_out back within [datasheet::number [lindex [datasheet::over $data overload band_mv] 0] %g] mV after ten times full scale" \
        [datasheet::by_corner [datasheet::over $data overload csa_out_recovery_us]] %.0f us none $core $datasheetRun]
    lappend rows [datasheet::characteristic "Largest mean input current that Mf carries" \
        [datasheet::by_corner [datasheet::over $data model mf_isat_na]] %.2f nA none $model \
        "$signoffRun (model)"]
    lappend rows [datasheet::characteristic [datasheet::about model_gain_typical] \
        [datasheet::row model_gain_typical] %.3f [datasheet::row_unit model_gain_typical] \
        [datasheet::limit [datasheet::spec model_gain_typical]] $model $signoffRun]
    lappend rows [datasheet::characteristic [datasheet::about model_match] [datasheet::row model_match] %.2f \
        [datasheet::row_unit model_match] [datasheet::limit [datasheet::spec model_match]] \
        "model against transistors" $signoffRun]
    rst::table "Electrical characteristics" {Parameter Min Typ Max Unit Limit Source Run} $rows

    set rows {}
    foreach name {csa_gain_mismatch undershoot_mismatch tail_mismatch undershoot_small_mismatch} {
        # mismatch runs at typical unless the row names its corners
        set spec [datasheet::spec $name]
        foreach corner [expr {[dict exists $spec corners] ? [dict get $spec corners] : "typical"}] {
            set samples [datasheet::samples $name $corner]
            lappend rows [list [datasheet::about $name] $corner [llength $samples] \
                [datasheet::number [datasheet::least $samples] %.3f] \
                [datasheet::number [datasheet::most $samples] %.3f] \
                [datasheet::row_unit $name] [datasheet::limit [datasheet::spec $name]]]
        }
    }
    rst::paragraph "The mismatch runs draw fixed-seed samples of the $core."
    rst::table "Mismatch, $signoffRun" {Row Corner Samples Least Greatest Unit Limit} $rows

    # pulse response
    rst::heading "Pulse response" -
    set gains [lmap corner $cornerNames {lindex [dict get $gain $corner] 0}]
    rst::paragraph [format "A charge of electrons at in gives a pulse that falls from bl and\
        returns to it. The conversion gain is %s mV/fC at typical and %s mV/fC over the\
        corners. The peaking time is %s ns over the charges at typical and %s ns over all\
        corners. The figures below show the pulses\
        from 1 to %s fC at typical and the full-scale pulse at each corner." \
        [datasheet::number [lindex [dict get $gain typical] 0] %.3f] [datasheet::span $gains %.3f] \
        [datasheet::span [dict get $peaking typical] %.1f] \
        [datasheet::span [datasheet::row_values peaking] %.1f] $fullText]
    rst::figure [dict get $figures pulses_typical] "Test pulses from 1 to $fullText fC at typical,\
        out less its baseline. The $core, channel bench of $signoffRun."
    rst::figure [dict get $figures pulses_corners] "The $fullText fC pulse at each corner. The $core,\
        channel bench of $signoffRun."
    rst::figure [dict get $figures peaking] "Peaking time of each pulse from 1 to $fullText fC, at\
        each corner (row peaking). The $core, channel bench of $signoffRun."

    # linearity
    rst::heading "Linearity" -
    set inl [datasheet::row inl]
    set sweepInl {}
    foreach corner $recordCorners {
        lappend sweepInl [datasheet::most [lmap row [dict get $data records $corner sweep] {
            expr {abs([dict get $row inl_pct])}}]]
    }
    set sweepCharges [lmap row [dict get $data records typical sweep] {dict get $row charge_fc}]
    rst::paragraph [format "The INL is the largest distance of a peak from the best-fit line,\
        as a share of the full-scale output. From 1 to %s fC the transistors give %s %% over\
        the corners (row inl). The model's sweep from %s fC gives at most %s %% at %s." \
        $fullText [datasheet::span [datasheet::row_values inl] %.3f] \
        [datasheet::span $sweepCharges %g] [datasheet::number [datasheet::most $sweepInl] %.3f] \
        [join $recordCorners " and "]]
    rst::figure [dict get $figures inl] "INL against charge at [join $recordCorners { and }]. Lines:\
        the model's sweep. Points: the $core at the channel bench's charges. Both from $modelRun."

    # noise
    rst::heading "Noise" -
    set encPost [dict get $data enc_post]
    rst::paragraph [format "The ENC is the rms noise of out - bl, integrated over the whole\
        band, divided by the peak of one electron. At %s pF it is %s e- at typical and at\
        most %s e- over the corners (row enc). It rises with the detector capacitance at\
        in, as the sweep below shows." \
        [datasheet::number [records::one $encPost detector_pf enc] %g] \
        [datasheet::number [datasheet::row_at enc typical] %.0f] \
        [datasheet::number [datasheet::most [datasheet::row_values enc]] %.0f]]
    set detector [records::one $encPost detector_pf enc]
    foreach corner $encCorners {
        foreach point [dict get $data enc_sweep $corner] {
            if {abs([lindex $point 0] - $detector) < 1e-3} {
                lappend checks [format "%s e- at %s (row enc %s e-)" \
                    [datasheet::number [lindex $point 1] %.0f] $corner \
                    [datasheet::number [datasheet::row_at enc $corner] %.0f]]
            }
        }
    }
    if {[info exists checks]} {
        rst::paragraph "The sweep repeats the enc bench's method at each capacitance, and at\
            [datasheet::number $detector %g] pF it gives [join $checks { and }]."
    }
    rst::figure [dict get $figures noise] "Output noise density of out - bl at typical with the\
        [datasheet::number [records::one $encPost detector_pf enc] %g] pF detector. The $core,\
        enc bench of $signoffRun."
    rst::figure [dict get $figures enc] "ENC against detector capacitance at [join $encCorners { and }].\
        The $core, ds_enc bench of $datasheetRun."
    set rows {}
    set first [dict get $data enc_sweep [lindex $encCorners 0]]
    foreach point $first {
        set row [list [datasheet::number [lindex $point 0] %g]]
        foreach corner $encCorners {
            set match {}
            foreach other [dict get $data enc_sweep $corner] {
                if {[lindex $other 0] == [lindex $point 0]} {
                    set match [lindex $other 1]
                }
            }
            if {$match eq ""} {
                error "ENC sweep at $corner has no point at [lindex $point 0] pF"
            }
            lappend row [datasheet::number $match %.0f]
        }
        lappend rows $row
    }
    rst::table "ENC (e-) against detector capacitance, $datasheetRun" \
        [concat [list "Detector (pF)"] $encCorners] $rows

    # power
    rst::heading "Power" -
    set rows {}
    foreach block $blocks {
        set row [list $block]
        foreach corner $cornerNames {
            set power [dict get $data power $corner]
            if {[dict exists $power ${block}_ua]} {
                lappend row [datasheet::number [records::one $power ${block}_ua "ds_power at $corner"] %.1f]
            } else {
                lappend row "no vdd port"
            }
        }
        lappend rows $row
    }
    lappend rows [concat [list "total (uA)"] [lmap value [datasheet::over $data power total_ua] {datasheet::number $value %.1f}]]
    lappend rows [concat [list "vdd (V)"] [lmap value [datasheet::over $data power vdd_v] {datasheet::number $value %.2f}]]
    lappend rows [concat [list "power (mW)"] [lmap value [datasheet::over $data power p_mw] {datasheet::number $value %.3f}]]
    rst::paragraph "Each block's idle current is the current that its vdd pin draws, taken\
        as a transient's average after a checked operating point. The bias tree's\
        current includes the reference currents that it sources into csa_ref, the shaper\
        and the baseline block. The reference current into ibias comes from your bias\
        source, not from vdd."
    rst::table "Idle supply current by block (uA), $core, ds_power bench of $datasheetRun" \
        [concat Block $cornerNames] $rows

    # area
    rst::heading "Area and layout" -
    set box [dict get $data box]
    set rows [list [list csa drawn [datasheet::number [records::one $box width_um] %.2f] \
        [datasheet::number [records::one $box height_um] %.2f] [datasheet::number [records::one $box area_um2] %.0f]]]
    foreach block [lrange $blocks 1 end] {
        lappend rows [list $block "not drawn" "not drawn" "not drawn" "not drawn"]
    }
    rst::paragraph "Only the CSA core is drawn. Its area is the bounding box of its top\
        cell in [datasheet::option -gds], and the other blocks have no layout yet."
    rst::table "Area" {Block Layout "Width (um)" "Height (um)" "Area (um2)"} $rows
    rst::figure [datasheet::relative doc/csa_layout.png [file dirname [datasheet::option -out]]] \
        "The drawn CSA core, from its GDS (make picture)."

    datasheet::limits $data $figures
    datasheet::model_section $data
}

# Limits that you meet in a system
proc datasheet::limits {data figures} {
    variable cornerNames
    variable recordCorners
    variable signoffRun
    variable datasheetRun
    variable modelRun
    set core "extracted core in the schematic channel"
    set full [dict get $data full_scale]
    set fullText [format %.0f $full]

    rst::heading "Limits in a system" -

    # mean input current
    rst::heading "Mean input current" ~
    set currents [datasheet::over $data model mf_isat_na]
    set weakest [lindex $cornerNames [lsearch -exact $currents [datasheet::least $currents]]]
    rst::paragraph [format "Mf discharges Cf with a current that saturates at %s nA over\
        the corners, least at %s (mf_isat_na of the model bench, $signoffRun). The mean input current, which is your signal rate times the mean\
        charge plus the detector's leakage current, must stay below it. With no leakage\
        that allows the rates below, and each nanoampere of leakage takes away %s kHz of\
        full-scale pulses." \
        [datasheet::span $currents %.2f] $weakest \
        [datasheet::number [expr {1e-9 / ($full * 1e-15) / 1e3}] %.0f]]
    set rows {}
    foreach corner $cornerNames current $currents {
        lappend rows [list $corner [datasheet::number $current %.2f] \
            [datasheet::number [expr {$current * 1e-9 / ($full * 1e-15) / 1e3}] %.1f] \
            [datasheet::number [expr {$current * 1e-9 / ($full * 1e-16) / 1e3}] %.0f]]
    }
    rst::table "Largest mean input current and rate without leakage, model" \
        [list Corner "Mf current (nA)" "Rate at $fullText fC (kHz)" "Rate at [format %g [expr {$full / 10}]] fC (kHz)"] $rows

    set sentences {}
    foreach corner $recordCorners {
        set limit [records::one [dict get $data model $corner] mf_isat_na "model at $corner"]
        set rows [dict get $data records $corner pileup transistors]
        set low [lindex $rows 0]
        set high [lindex $rows end]
        set modelHigh [lindex [dict get $data records $corner pileup model] end]
        lappend sentences [format "At %s the transistors' mean peak is %s mV at %s kHz and %s mV\
            at %s kHz (%s nA), where the least single peak is %s mV and csa_out averages %s mV\
            against %s mV at %s kHz. The model gives a mean peak of %s mV at %s kHz." \
            $corner [datasheet::number [dict get $low peak_mean_mv] %.1f] \
            [datasheet::number [dict get $low rate_khz] %g] \
            [datasheet::number [dict get $high peak_mean_mv] %.1f] \
            [datasheet::number [dict get $high rate_khz] %g] \
            [datasheet::number [dict get $high mean_input_na] %.2f] \
            [datasheet::number [dict get $high peak_min_mv] %.1f] \
            [datasheet::number [dict get $high csa_out_mean_mv] %.1f] \
            [datasheet::number [dict get $low csa_out_mean_mv] %.1f] \
            [datasheet::number [dict get $low rate_khz] %g] \
            [datasheet::number [dict get $modelHigh peak_mean_mv] %.1f] \
            [datasheet::number [dict get $modelHigh rate_khz] %g]]
        set crossing [datasheet::rate_at_current $rows $limit]
        if {$crossing eq ""} {
            lappend sentences [format "The record's mean input current stays on one side of the\
                %s nA that Mf carries at %s." [datasheet::number $limit %.2f] $corner]
        } else {
            lappend sentences [format "The mean input current reaches the %s nA that Mf carries\
                at %s kHz." [datasheet::number $limit %.2f] [datasheet::number $crossing %.1f]]
        }
    }
    rst::paragraph "Beyond that current Cf is charged faster than Mf can empty it, so\
        csa_out climbs towards its ceiling and the pulses shrink. The pile-up records of\
        $modelRun show it. [join $sentences { }]"
    rst::figure [dict get $figures pileup] "Mean peak against mean input current at\
        [join $recordCorners { and }], from $modelRun. Lines: the model. Points: the $core.\
        Dashed: the current that Mf carries at that corner (model)."

    # overload
    rst::heading "Overload recovery" ~
    set charge [datasheet::over $data overload overload_pc]
    set band [lindex [datasheet::over $data overload band_mv] 0]
    set normal [lindex [datasheet::over $data overload normal_band_pct] 0]
    set rows {}
    set lateNormal 1
    foreach corner $cornerNames {
        set measured [dict get $data overload $corner]
        set late [records::one $measured late_ratio_pct]
        if {abs($late - 100) > $normal} {
            set lateNormal 0
        }
        lappend rows [list $corner \
            [datasheet::number [records::one $measured csa_out_excursion_mv] %.0f] \
            [datasheet::number [records::one $measured csa_out_recovery_us] %.0f] \
            [datasheet::number [records::one $measured out_excursion_mv] %.0f] \
            [datasheet::number [records::one $measured out_recovery_us] %.2f] \
            [datasheet::number [records::one $measured early_ratio_pct] %.1f] \
            [datasheet::number $late %.2f]]
    }
    set typical [dict get $data overload typical]
    set early [datasheet::number [records::one $typical early_after_us] %g]
    set late [datasheet::number [records::one $typical late_after_us] %g]
    set test [datasheet::number [records::one $typical reference_fc] %g]
    set recoveries [datasheet::over $data overload csa_out_recovery_us]
    rst::paragraph [format "A charge of %s pC (%s times full scale) drives csa_out to its\
        ceiling and out to its floor. The output is back within %s mV of its rest after %s us,\
        and csa_out, which Mf brings back at its saturation current, after %s us, most at\
        %s. While csa_out is on its way back the channel is not fully sensitive, and a %s fC\
        pulse %s us after the overload gives %s %% of its normal peak at typical. A %s fC\
        pulse %s us after the overload has %s at every corner." \
        [datasheet::span $charge %.2f] [datasheet::number [expr {[lindex $charge 0] * 1e3 / $full}] %.0f] \
        [datasheet::number $band %g] [datasheet::span [datasheet::over $data overload out_recovery_us] %.2f] \
        [datasheet::span $recoveries %.0f] \
        [lindex $cornerNames [lsearch -exact $recoveries [datasheet::most $recoveries]]] \
        $test $early [datasheet::number [records::one $typical early_ratio_pct] %.1f] $test $late \
        [expr {$lateNormal ? "its normal peak within [datasheet::number $normal %g] %" :
            "a peak that misses its normal one by more than [datasheet::number $normal %g] % at some corner"}]]
    rst::table "Recovery from ten times full scale, $core, ds_overload bench of $datasheetRun" \
        [list Corner "csa_out excursion (mV)" "csa_out back (us)" "out excursion (mV)" "out back (us)" \
            "$test fC after $early us (% of normal)" "$test fC after $late us (% of normal)"] $rows
    rst::figure [dict get $figures overload] "csa_out and out after ten times full scale at typical.\
        The $core, ds_overload bench of $datasheetRun."

    # supply rejection
    rst::heading "Supply rejection" ~
    set rows {}
    foreach corner $cornerNames {
        set psrr [dict get $data psrr $corner]
        set row [list $corner]
        foreach name {out_bl_1khz_db out_bl_10khz_db out_bl_100khz_db out_bl_1mhz_db out_bl_10mhz_db} {
            lappend row [datasheet::number [records::one $psrr $name] %.1f]
        }
        lappend row "[datasheet::number [records::one $psrr out_bl_worst_db] %.1f] at\
            [datasheet::number [expr {[records::one $psrr out_bl_worst_khz] / 1e3}] %.2f] MHz"
        lappend row [datasheet::number [records::one $psrr bl_1khz_db] %.1f]
        lappend rows $row
    }
    set typical [dict get $data psrr typical]
    set steps [datasheet::over $data psrr step_mv]
    set peaks [datasheet::over $data psrr step_peak_mv]
    set magnitudes [lmap peak $peaks {expr {abs($peak)}}]
    set gainTypical [lindex [dict get [datasheet::row gain] typical] 0]
    rst::paragraph [format "bl follows vdd by %s dB at 1 kHz at typical, and out follows bl,\
        so out - bl, which your next stage takes, rejects the supply far better at low\
        frequencies (%s dB at 1 kHz). The rejection is weakest in the shaper's band, %s dB\
        at %s MHz at typical. A %s mV step on vdd moves out - bl by at most %s mV over the\
        corners, which is %s fC of signal at the typical gain, and out - bl is back within\
        %s mV after %s ns." \
        [datasheet::number [records::one $typical bl_1khz_db] %.1f] \
        [datasheet::number [records::one $typical out_bl_1khz_db] %.1f] \
        [datasheet::number [records::one $typical out_bl_worst_db] %.1f] \
        [datasheet::number [expr {[records::one $typical out_bl_worst_khz] / 1e3}] %.2f] \
        [datasheet::span $steps %g] [datasheet::number [datasheet::most $magnitudes] %.2f] \
        [datasheet::number [expr {[datasheet::most $magnitudes] / $gainTypical}] %.1f] \
        [datasheet::number [records::one $typical step_band_mv] %g] \
        [datasheet::span [datasheet::over $data psrr step_settle_ns] %.0f]]
    rst::table "Gain from vdd (dB), .ac, $core, ds_psrr bench of $datasheetRun" \
        {Corner "to out - bl, 1 kHz" "10 kHz" "100 kHz" "1 MHz" "10 MHz" "worst" "to bl, 1 kHz"} $rows
    set rows {}
    foreach corner $cornerNames {
        set psrr [dict get $data psrr $corner]
        lappend rows [list $corner [datasheet::number [records::one $psrr step_mv] %g] \
            [datasheet::number [records::one $psrr step_peak_mv] %.3f] \
            [datasheet::number [records::one $psrr step_peak_ns] %.0f] \
            [datasheet::number [records::one $psrr step_settle_ns] %.0f] \
            [datasheet::number [expr {[records::one $psrr step_shift_mv] * 1e3}] %.1f]]
    }
    rst::table "Supply step, out - bl, $core, ds_psrr bench of $datasheetRun" \
        [list Corner "Step (mV)" "Peak (mV)" "Peak after (ns)" \
            "Back within [datasheet::number [records::one $typical step_band_mv] %g] mV (ns)" "Final shift (uV)"] $rows
    rst::figure [dict get $figures psrr] "Gain from vdd to out - bl at each corner and to bl at\
        typical. The $core, ds_psrr bench of $datasheetRun."
}

# The model's parameters
proc datasheet::model_section {data} {
    variable cornerNames
    variable modelNames
    variable signoffRun
    set meanings {
        cf_pf {CSA feedback capacitance Cf} pF
        a0_db {CSA open-loop DC gain, loaded} dB
        gm_ms {CSA transconductance} mS
        rout_mohm {CSA output resistance} MOhm
        cout_pf {CSA output capacitance} pF
        csa_floor_v {Lowest csa_out} V
        csa_ceiling_v {Highest csa_out} V
        mf_isat_na {Saturation current of Mf} nA
        mf_ut_mv {Slope voltage of Mf, forward} mV
        mf_ut_rev_mv {Slope voltage of Mf, reverse} mV
        c0_pf {Pole-zero capacitance C0} pF
        r0_kohm {Shaper input resistance R0} kOhm
        rsh_kohm {Shaper feedback resistance Rsh} kOhm
        tau_cr_ns {CR time constant} ns
        tau_rc_ns {RC time constant} ns
        tau_lag_ns {Shaper lag time constant} ns
        shaper_floor_v {Lowest out} V
        bl_v {Baseline bl} V
        model_gain_mv_fc {Model conversion gain} mV/fC
        transistor_peak_mv {Transistor peak at the check charge} mV
        model_peak_mv {Model peak at the check charge} mV
        peak_err_pct {Model peak against the transistors'} %
    }
    set table [dict create]
    foreach {key meaning unit} $meanings {
        dict set table $key [list $meaning $unit]
    }
    rst::heading "Model" -
    set match [datasheet::row model_match]
    rst::paragraph [format "The Verilog-A model describes the channel by the parameters below,\
        which its bench takes from the transistors at each corner. Its peak differs from the\
        transistors' by at most %s %% over the corners (row model_match), and its conversion\
        gain at typical is %s mV/fC (row model_gain_typical)." \
        [datasheet::number [datasheet::most [lmap value [datasheet::row_values model_match] {expr {abs($value)}}]] %.2f] \
        [datasheet::number [datasheet::row_at model_gain_typical typical] %.3f]]
    set rows {}
    foreach name $modelNames {
        if {![dict exists $table $name]} {
            error "model figure $name has no description"
        }
        lassign [dict get $table $name] meaning unit
        set row [list $meaning $unit]
        foreach corner $cornerNames {
            lappend row [datasheet::number [records::one [dict get $data model $corner] $name "model at $corner"] %.4g]
        }
        lappend rows $row
    }
    rst::table "Model parameters, model bench of $signoffRun" [concat Parameter Unit $cornerNames] $rows
}

proc datasheet::main {arguments} {
    variable options
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join [dict keys $options] { }]"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key; options: [join [dict keys $options] { }]"
        }
        dict set options $key $value
    }
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir [datasheet::option -work]

    set data [datasheet::gather]

    # full scale is the largest charge of the channel bench's specified range,
    # the pulses whose peaking time it lists
    set full {}
    foreach pulse [dict get $data channel typical pulses] {
        if {[dict exists $pulse exact]} {
            set full [dict get $pulse charge]
        }
    }
    dict set data full_scale $full

    set figures [datasheet::figures $data]
    datasheet::document $data $figures

    variable made
    file mkdir [datasheet::option -figures]
    foreach png $made {
        file copy -force $png [datasheet::option -figures]
        datasheet::say "wrote [file join [datasheet::option -figures] [file tail $png]]"
    }
    set path [datasheet::option -out]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $rst::lines "\n"]
    close $channel
    datasheet::say "wrote $path"
}

# Run only as a script, so that the tests can source the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
