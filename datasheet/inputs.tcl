# Datasheet inputs: runs, records, configuration and figures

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

# Noise budget at one corner, which runs on the schematic netlists so that
# every device keeps its name
proc datasheet::budget {corner} {
    set folder [datasheet::run_bench noise noise_budget $corner]
    set path [file join $folder cells.spice]
    set text [records::text $path "cell netlist"]
    foreach block {csa csa_ref pz shaper baseline bias} {
        if {![regexp -line "^\\* $block\$" $text]} {
            error "cell netlist $path does not hold the schematic of $block"
        }
    }
    set figures [records::figures [file join $folder post.log] {total_uv flicker_pct} {} \
        "noise budget post log"]
    foreach name {block_csa_pct block_shaper_pct} {
        if {![dict exists $figures $name]} {
            error "noise budget at $corner has no figure $name"
        }
    }
    return $figures
}

# MIM area by block from the sign-off run's cap_area bench, which runs once
proc datasheet::mim {} {
    set logs [glob -nocomplain [file join [datasheet::option -signoff] spec cap_area * command.log]]
    if {[llength $logs] == 0} {
        error "the sign-off run has no cap_area log under [datasheet::option -signoff]"
    }
    set required {cap_cmim_um2 cap_cmim_pf channels_per_chip cap_cmim_top_um2}
    foreach block {csa csa_ref pz shaper baseline bias} {
        lappend required cap_cmim_${block}_um2
    }
    return [records::figures [lindex [lsort $logs] 0] $required {} "cap_area log"]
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
    variable budgetCorners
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
        dict set data psrr $corner [datasheet::signoff_figures psrr $corner post.log {
            out_bl_1khz_db out_bl_10khz_db out_bl_100khz_db out_bl_1mhz_db out_bl_10mhz_db
            out_bl_worst_db out_bl_worst_khz out_bl_band_db out_bl_band_khz bl_1khz_db
            step_mv step_band_mv step_peak_mv step_peak_signed_mv step_peak_ns step_settle_ns
            step_shift_mv}]
        set folder [datasheet::signoff_bench psrr $corner]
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
    foreach corner $budgetCorners {
        dict set data budget $corner [datasheet::budget $corner]
    }
    dict set data mim [datasheet::mim]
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
            model_match model_gain_typical psrr_band psrr_step cap_cmim_area} {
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


# Label of a spec row: its own words where it has them
proc datasheet::about {name} {
    set spec [datasheet::spec $name]
    return [expr {[dict exists $spec about] ? [dict get $spec about] : $name}]
}
