# Datasheet fields: the values and tables that the template names

namespace eval datasheet {
    variable fields [dict create]
}

proc datasheet::field {name value} {
    variable fields
    if {[dict exists $fields $name]} {
        error "datasheet field $name is set twice"
    }
    dict set fields $name $value
}

# Value of a fixture element in a unit
proc datasheet::scaled {fixture name scale format} {
    return [datasheet::number [expr {[datasheet::spice_value [dict get $fixture $name]] * $scale}] $format]
}

# Characteristics row of a spec row, from the sign-off run
proc datasheet::spec_characteristic {name format} {
    variable signoffRun
    return [datasheet::characteristic [datasheet::about $name] [datasheet::row $name] $format \
        [datasheet::row_unit $name] [datasheet::limit [datasheet::spec $name]] \
        "extracted core in the schematic channel" $signoffRun]
}

# Fields of every section, from the gathered data and the plots
proc datasheet::fields {data figures} {
    variable fields [dict create]
    foreach section {heading conditions characteristics pulses noise budget power area
            input_current overload supply model} {
        datasheet::fields_$section $data $figures
    }
    return $fields
}

proc datasheet::fields_heading {data figures} {
    variable signoffRun
    datasheet::field signoff_run $signoffRun
    datasheet::field signoff_folder [datasheet::option -signoff]
    datasheet::field runs_folder [datasheet::option -runs]
    datasheet::field records_folder [datasheet::option -records]
    datasheet::field core "extracted core in the schematic channel"
    datasheet::field full_scale [format %.0f [dict get $data full_scale]]
    datasheet::field gain_typical [datasheet::number [lindex [dict get [datasheet::row gain] typical] 0] %.3f]
    datasheet::field peaking_typical [datasheet::span [dict get [datasheet::row peaking] typical] %.1f]
    set ports [dict get $data ports]
    datasheet::field ports_table [rst::capture {rst::table "Ports" [lindex $ports 0] [lrange $ports 1 end]}]
}

proc datasheet::fields_conditions {data figures} {
    variable corners
    variable cornerNames
    variable signoffRun
    set fixture [dict get $data fixture]
    set supplies [lmap corner $corners {dict get $corner vdd}]
    set temperatures [lmap corner $corners {dict get $corner temp}]
    set sweep [dict get $data enc_sweep typical]
    set ctests [lmap corner $cornerNames {expr {[dict get $data channel $corner ctest] * 1e15}}]
    set rows [list \
        [list "Supply vdd" "[datasheet::span $supplies %.2f] V" "corners of the locked limits"] \
        [list "Temperature" "[datasheet::span $temperatures %.0f] C" "corners of the locked limits"] \
        [list "Reference current into ibias" "[datasheet::scaled $fixture ibias 1e6 %.0f] uA" "bench fixture"] \
        [list "Detector capacitance at in" "[datasheet::scaled $fixture cdet 1e12 %.0f] pF" "bench fixture"] \
        [list "Detector capacitance, ENC sweep" \
            "[datasheet::span [lmap point $sweep {lindex $point 0}] %g] pF" "make datasheet"] \
        [list "Load on out" "[datasheet::scaled $fixture cload 1e12 %.0f] pF" "bench fixture"] \
        [list "Test capacitance Ctest, as simulated" "[datasheet::span $ctests %.1f] fF" \
            "channel bench, $signoffRun"] \
        [list "Test source impedance" "[datasheet::scaled $fixture rcal 1 %.0f] Ohm" "bench fixture"]]
    datasheet::field conditions_table [rst::capture {
        rst::table "Operating conditions" {Parameter Value Source} $rows}]

    set rows {}
    foreach corner $corners {
        set passives [expr {[dict exists $corner res] ?
            "[dict get $corner res] resistors, [dict get $corner cap] capacitors" : "typical"}]
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $passives]
    }
    datasheet::field corners_table [rst::capture {
        rst::table "Corners" {Corner Process "vdd (V)" "Temperature (C)" "Resistors and capacitors"} $rows}]
}

proc datasheet::fields_characteristics {data figures} {
    variable signoffRun
    set core "extracted core in the schematic channel"
    set rows {}
    lappend rows [datasheet::characteristic [datasheet::about gain] [datasheet::row gain] %.3f \
        [datasheet::row_unit gain] [datasheet::limits_with_typical gain gain_typical] $core $signoffRun]
    foreach {name format} {inl %.3f inl_150fc %.3f peaking %.1f} {
        lappend rows [datasheet::spec_characteristic $name $format]
    }
    lappend rows [datasheet::characteristic [datasheet::about enc] [datasheet::row enc] %.0f \
        [datasheet::row_unit enc] [datasheet::limits_with_typical enc enc_typical] $core $signoffRun]
    foreach {name format} {undershoot %.3f undershoot_small %.3f tail %.3f csa_gain %.1f csa_pm %.1f
            shaper_pm %.1f baseline_pm %.1f csa_op_margin %.1f startup %.0f power %.2f
            psrr_band %.1f psrr_step %.3f} {
        lappend rows [datasheet::spec_characteristic $name $format]
    }
    lappend rows [datasheet::characteristic "Baseline bl at rest" \
        [datasheet::by_corner [datasheet::over $data op bl_v]] %.3f V none $core "$signoffRun (op)"]
    lappend rows [datasheet::characteristic "Idle power at each corner's supply" \
        [datasheet::by_corner [datasheet::over $data power p_mw]] %.2f mW none $core "make datasheet"]
    set band [lindex [datasheet::over $data overload band_mv] 0]
    lappend rows [datasheet::characteristic \
        "csa_out back within [datasheet::number $band %g] mV after ten times full scale" \
        [datasheet::by_corner [datasheet::over $data overload csa_out_recovery_us]] %.0f us none \
        $core "make datasheet"]
    lappend rows [datasheet::characteristic "Saturation current of Mf, an upper bound on the mean input current" \
        [datasheet::by_corner [datasheet::over $data model mf_isat_na]] %.2f nA none model \
        "$signoffRun (model)"]
    lappend rows [datasheet::characteristic [datasheet::about model_gain_typical] \
        [datasheet::row model_gain_typical] %.3f [datasheet::row_unit model_gain_typical] \
        [datasheet::limit [datasheet::spec model_gain_typical]] model $signoffRun]
    lappend rows [datasheet::characteristic [datasheet::about model_match] [datasheet::row model_match] %.2f \
        [datasheet::row_unit model_match] [datasheet::limit [datasheet::spec model_match]] \
        "model against transistors" $signoffRun]
    datasheet::field characteristics_table [rst::capture {
        rst::table "Electrical characteristics" {Parameter Min Typ Max Unit Limit Source Run} $rows}]

    # mismatch runs at typical unless the row names its corners
    set rows {}
    foreach name {csa_gain_mismatch undershoot_mismatch tail_mismatch undershoot_small_mismatch} {
        set spec [datasheet::spec $name]
        foreach corner [expr {[dict exists $spec corners] ? [dict get $spec corners] : "typical"}] {
            set samples [datasheet::samples $name $corner]
            lappend rows [list [datasheet::about $name] $corner [llength $samples] \
                [datasheet::number [datasheet::least $samples] %.3f] \
                [datasheet::number [datasheet::most $samples] %.3f] \
                [datasheet::row_unit $name] [datasheet::limit $spec]]
        }
    }
    datasheet::field mismatch_table [rst::capture {
        rst::table "Mismatch, $signoffRun" {Row Corner Samples Least Greatest Unit Limit} $rows}]
}

proc datasheet::fields_pulses {data figures} {
    variable cornerNames
    variable recordCorners
    variable signoffRun
    set core "extracted core in the schematic channel"
    set full [format %.0f [dict get $data full_scale]]
    set gain [datasheet::row gain]
    datasheet::field gain_span [datasheet::span [lmap corner $cornerNames {lindex [dict get $gain $corner] 0}] %.3f]
    datasheet::field peaking_span [datasheet::span [datasheet::row_values peaking] %.1f]
    datasheet::field pulses_typical_figure [rst::capture {
        rst::figure [dict get $figures pulses_typical] "Test pulses from 1 to $full fC at typical,\
            out less its baseline. The $core, channel bench of $signoffRun."}]
    datasheet::field pulses_corners_figure [rst::capture {
        rst::figure [dict get $figures pulses_corners] "The $full fC pulse at each corner. The $core,\
            channel bench of $signoffRun."}]
    datasheet::field peaking_figure [rst::capture {
        rst::figure [dict get $figures peaking] "Peaking time of each pulse from 1 to $full fC, at\
            each corner (row peaking). The $core, channel bench of $signoffRun."}]

    set sweepInl {}
    foreach corner $recordCorners {
        lappend sweepInl [datasheet::most [lmap row [dict get $data records $corner sweep] {
            expr {abs([dict get $row inl_pct])}}]]
    }
    datasheet::field inl_span [datasheet::span [datasheet::row_values inl] %.3f]
    datasheet::field sweep_span [datasheet::span \
        [lmap row [dict get $data records typical sweep] {dict get $row charge_fc}] %g]
    datasheet::field sweep_inl [datasheet::number [datasheet::most $sweepInl] %.3f]
    set sweepInl100 {}
    foreach corner $recordCorners {
        foreach row [dict get $data records $corner sweep] {
            if {[dict get $row charge_fc] <= 100.0} {
                lappend sweepInl100 [expr {abs([dict get $row inl_pct])}]
            }
        }
    }
    datasheet::field sweep_inl100 [datasheet::number [datasheet::most $sweepInl100] %.3f]
    datasheet::field record_corners [join $recordCorners " and "]
    datasheet::field inl_figure [rst::capture {
        rst::figure [dict get $figures inl] "INL against charge at [join $recordCorners { and }].\
            Lines: the model's sweep. Points: the $core at the channel bench's charges. Both from\
            make model-check."}]
}

proc datasheet::fields_noise {data figures} {
    variable encCorners
    variable signoffRun
    set core "extracted core in the schematic channel"
    set encPost [dict get $data enc_post]
    set detector [records::one $encPost detector_pf enc]
    datasheet::field detector_pf [datasheet::number $detector %g]
    datasheet::field enc_typical [datasheet::number [datasheet::row_at enc typical] %.0f]
    datasheet::field enc_most [datasheet::number [datasheet::most [datasheet::row_values enc]] %.0f]

    # the sweep's point at the enc bench's detector, beside the row
    set checks {}
    foreach corner $encCorners {
        foreach point [dict get $data enc_sweep $corner] {
            if {abs([lindex $point 0] - $detector) < 1e-3} {
                lappend checks [format "%s e- at %s (row enc %s e-)" \
                    [datasheet::number [lindex $point 1] %.0f] $corner \
                    [datasheet::number [datasheet::row_at enc $corner] %.0f]]
            }
        }
    }
    datasheet::field enc_sweep_check [expr {[llength $checks] ? "The sweep repeats the enc\
        bench's method at each capacitance, and at [datasheet::number $detector %g] pF it gives\
        [join $checks { and }]." : ""}]
    datasheet::field noise_figure [rst::capture {
        rst::figure [dict get $figures noise] "Output noise density of out - bl at typical with\
            the [datasheet::number $detector %g] pF detector. The $core, enc bench of $signoffRun."}]
    datasheet::field enc_figure [rst::capture {
        rst::figure [dict get $figures enc] "ENC against detector capacitance at\
            [join $encCorners { and }]. The $core, ds_enc bench of make datasheet."}]

    set rows {}
    foreach point [dict get $data enc_sweep [lindex $encCorners 0]] {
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
    datasheet::field enc_sweep_table [rst::capture {
        rst::table "ENC (e-) against detector capacitance, make datasheet" \
            [concat [list "Detector (pF)"] $encCorners] $rows}]
}

# Noise budget at the budget's corners: blocks, then the leading devices
proc datasheet::fields_budget {data figures} {
    variable budgetCorners
    set first [lindex $budgetCorners 0]
    foreach {field name} {budget_shaper_typical block_shaper_pct budget_csa_typical block_csa_pct
            budget_flicker_typical flicker_pct} {
        datasheet::field $field [datasheet::number \
            [records::one [dict get $data budget $first] $name "noise budget at $first"] %.1f]
    }

    foreach {kind title} {block "Share of the noise power of out - bl by block (%)"
            device "Share of the noise power of out - bl by device (%), leading devices"} {
        set names {}
        foreach corner $budgetCorners {
            dict for {name value} [dict get $data budget $corner] {
                if {[string match ${kind}_*_pct $name] && $name ni $names} {
                    lappend names $name
                }
            }
        }
        set rows {}
        foreach name $names {
            set label [regsub {_pct$} [regsub "^${kind}_" $name {}] {}]
            if {$kind eq "device"} {
                regexp {^(csa_ref|[a-z]+)_(.*)$} $label -> block device
                set label "[string toupper $device] ($block)"
            }
            set row [list $label]
            foreach corner $budgetCorners {
                set figures [dict get $data budget $corner]
                lappend row [expr {[dict exists $figures $name] ?
                    [datasheet::number [records::one $figures $name] %.1f] : "not leading"}]
            }
            lappend rows $row
        }
        set rms [lmap corner $budgetCorners {
            datasheet::number [records::one [dict get $data budget $corner] total_uv] %.1f}]
        if {$kind eq "block"} {
            lappend rows [concat [list "total noise at out - bl (uV rms)"] $rms]
            lappend rows [concat [list "flicker noise (%)"] [lmap corner $budgetCorners {
                datasheet::number [records::one [dict get $data budget $corner] flicker_pct] %.1f}]]
        }
        datasheet::field budget_${kind}s_table [rst::capture {
            rst::table "$title, schematic, noise_budget bench of make datasheet" \
                [concat [list [string totitle $kind]] $budgetCorners] $rows}]
    }
}

proc datasheet::fields_power {data figures} {
    variable blocks
    variable cornerNames
    set rows {}
    foreach block $blocks {
        set row [list $block]
        foreach corner $cornerNames {
            set power [dict get $data power $corner]
            lappend row [expr {[dict exists $power ${block}_ua] ?
                [datasheet::number [records::one $power ${block}_ua "ds_power at $corner"] %.1f] :
                "no vdd port"}]
        }
        lappend rows $row
    }
    foreach {label name format} {"total (uA)" total_ua %.1f "vdd (V)" vdd_v %.2f "power (mW)" p_mw %.3f} {
        lappend rows [concat [list $label] [lmap value [datasheet::over $data power $name] {
            datasheet::number $value $format}]]
    }
    datasheet::field power_table [rst::capture {
        rst::table "Idle supply current by block (uA), extracted core in the schematic channel,\
            ds_power bench of make datasheet" [concat Block $cornerNames] $rows}]
}

proc datasheet::fields_area {data figures} {
    variable blocks
    variable signoffRun
    set box [dict get $data box]
    set rows [list [list csa drawn [datasheet::number [records::one $box width_um] %.2f] \
        [datasheet::number [records::one $box height_um] %.2f] \
        [datasheet::number [records::one $box area_um2] %.0f]]]
    foreach block [lrange $blocks 1 end] {
        lappend rows [list $block "not drawn" "not drawn" "not drawn" "not drawn"]
    }
    datasheet::field gds [datasheet::option -gds]
    datasheet::field area_table [rst::capture {
        rst::table "Area" {Block Layout "Width (um)" "Height (um)" "Area (um2)"} $rows}]
    datasheet::field layout_figure [rst::capture {
        rst::figure [datasheet::relative doc/csa_layout.png [file dirname [datasheet::option -out]]] \
            "The drawn CSA core, from its GDS (make picture)."}]

    set mim [dict get $data mim]
    datasheet::field mim_total [datasheet::number [records::one $mim cap_cmim_um2] %.0f]
    datasheet::field channels_per_chip [datasheet::number [records::one $mim channels_per_chip] %.0f]
    set rows {}
    foreach block [concat $blocks top] {
        set area [records::one $mim cap_cmim_${block}_um2 "cap_area log"]
        lappend rows [list [expr {$block eq "top" ? "channel top (Ctest)" : $block}] \
            [datasheet::number $area %.0f] [datasheet::number [expr {$area * 1.5e-3}] %.2f]]
    }
    lappend rows [list total [datasheet::number [records::one $mim cap_cmim_um2] %.0f] \
        [datasheet::number [records::one $mim cap_cmim_pf] %.2f]]
    datasheet::field mim_table [rst::capture {
        rst::table "cap_cmim by block, from the netlists, cap_area bench of $signoffRun" \
            {Block "Area (um2)" "At 1.5 fF/um2 (pF)"} $rows}]
}

proc datasheet::fields_input_current {data figures} {
    variable cornerNames
    variable recordCorners
    set core "extracted core in the schematic channel"
    set full [dict get $data full_scale]
    set currents [datasheet::over $data model mf_isat_na]
    datasheet::field mf_current_span [datasheet::span $currents %.2f]
    datasheet::field mf_weakest [lindex $cornerNames [lsearch -exact $currents [datasheet::least $currents]]]
    set rows {}
    foreach corner $cornerNames current $currents {
        lappend rows [list $corner [datasheet::number $current %.2f] \
            [datasheet::number [expr {$current * 1e-9 / ($full * 1e-15) / 1e3}] %.1f] \
            [datasheet::number [expr {$current * 1e-9 / ($full * 1e-16) / 1e3}] %.0f]]
    }
    datasheet::field input_current_table [rst::capture {
        rst::table "Saturation current of Mf and the rate that reaches it, without leakage, model" \
            [list Corner "Mf current (nA)" "Rate at [format %.0f $full] fC (kHz)" \
                "Rate at [format %g [expr {$full / 10}]] fC (kHz)"] $rows}]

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
    datasheet::field pileup_sentences [join $sentences " "]
    datasheet::field pileup_figure [rst::capture {
        rst::figure [dict get $figures pileup] "Mean peak against mean input current at\
            [join $recordCorners { and }], from make model-check. Lines: the model. Points: the\
            $core. Dashed: the current that Mf carries at that corner (model)."}]
}

proc datasheet::fields_overload {data figures} {
    variable cornerNames
    set core "extracted core in the schematic channel"
    set full [dict get $data full_scale]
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
    datasheet::field overload_pc [datasheet::span $charge %.2f]
    datasheet::field overload_times [datasheet::number [expr {[lindex $charge 0] * 1e3 / $full}] %.0f]
    datasheet::field overload_band [datasheet::number $band %g]
    datasheet::field out_recovery_span [datasheet::span [datasheet::over $data overload out_recovery_us] %.2f]
    datasheet::field csa_recovery_span [datasheet::span $recoveries %.0f]
    datasheet::field csa_recovery_worst [lindex $cornerNames [lsearch -exact $recoveries [datasheet::most $recoveries]]]
    datasheet::field overload_test_fc $test
    datasheet::field overload_early_us $early
    datasheet::field overload_late_us $late
    datasheet::field overload_early_pct [datasheet::number [records::one $typical early_ratio_pct] %.1f]
    datasheet::field overload_late_text [expr {$lateNormal ?
        "its normal peak within [datasheet::number $normal %g] %" :
        "a peak that misses its normal one by more than [datasheet::number $normal %g] % at some corner"}]
    datasheet::field overload_table [rst::capture {
        rst::table "Recovery from ten times full scale, $core, ds_overload bench of make datasheet" \
            [list Corner "csa_out excursion (mV)" "csa_out back (us)" "out excursion (mV)" \
                "out back (us)" "$test fC after $early us (% of normal)" \
                "$test fC after $late us (% of normal)"] $rows}]
    datasheet::field overload_figure [rst::capture {
        rst::figure [dict get $figures overload] "csa_out and out after ten times full scale at\
            typical. The $core, ds_overload bench of make datasheet."}]
}

proc datasheet::fields_supply {data figures} {
    variable cornerNames
    variable signoffRun
    set core "extracted core in the schematic channel"
    set typical [dict get $data psrr typical]
    set rows {}
    foreach corner $cornerNames {
        set psrr [dict get $data psrr $corner]
        set row [list $corner]
        foreach name {out_bl_1khz_db out_bl_10khz_db out_bl_100khz_db out_bl_1mhz_db out_bl_10mhz_db} {
            lappend row [datasheet::number [records::one $psrr $name] %.1f]
        }
        lappend row "[datasheet::number [records::one $psrr out_bl_band_db] %.1f] at\
            [datasheet::number [expr {[records::one $psrr out_bl_band_khz] / 1e3}] %.3g] MHz"
        lappend row [datasheet::number [records::one $psrr bl_1khz_db] %.1f]
        lappend rows $row
    }
    set bands [datasheet::over $data psrr out_bl_band_db]
    set peaks [datasheet::over $data psrr step_peak_mv]
    set gainTypical [lindex [dict get [datasheet::row gain] typical] 0]
    datasheet::field bl_1khz_typical [datasheet::number [records::one $typical bl_1khz_db] %.1f]
    datasheet::field out_bl_1khz_typical [datasheet::number [records::one $typical out_bl_1khz_db] %.1f]
    datasheet::field band_worst [datasheet::number [datasheet::most $bands] %.1f]
    datasheet::field band_worst_corner [lindex $cornerNames [lsearch -exact $bands [datasheet::most $bands]]]
    datasheet::field step_mv [datasheet::span [datasheet::over $data psrr step_mv] %g]
    datasheet::field step_most [datasheet::number [datasheet::most $peaks] %.3f]
    datasheet::field step_fc [datasheet::number [expr {[datasheet::most $peaks] / $gainTypical}] %.2f]
    datasheet::field step_band [datasheet::number [records::one $typical step_band_mv] %g]
    datasheet::field step_settle_span [datasheet::span [datasheet::over $data psrr step_settle_ns] %.0f]
    datasheet::field psrr_table [rst::capture {
        rst::table "Gain from vdd (dB), .ac, $core, psrr bench of $signoffRun" \
            {Corner "to out - bl, 1 kHz" "10 kHz" "100 kHz" "1 MHz" "10 MHz" "highest, 1 kHz to 20 MHz"
                "to bl, 1 kHz"} $rows}]

    set rows {}
    foreach corner $cornerNames {
        set psrr [dict get $data psrr $corner]
        lappend rows [list $corner [datasheet::number [records::one $psrr step_mv] %g] \
            [datasheet::number [records::one $psrr step_peak_signed_mv] %.3f] \
            [datasheet::number [records::one $psrr step_peak_ns] %.0f] \
            [datasheet::number [records::one $psrr step_settle_ns] %.0f] \
            [datasheet::number [expr {[records::one $psrr step_shift_mv] * 1e3}] %.1f]]
    }
    datasheet::field psrr_step_table [rst::capture {
        rst::table "Supply step with a 1 ns edge, out - bl, $core, psrr bench of $signoffRun" \
            [list Corner "Step (mV)" "Peak (mV)" "Peak after (ns)" \
                "Back within [datasheet::number [records::one $typical step_band_mv] %g] mV (ns)" \
                "Final shift (uV)"] $rows}]
    datasheet::field psrr_figure [rst::capture {
        rst::figure [dict get $figures psrr] "Gain from vdd to out - bl at each corner and to bl\
            at typical. The $core, psrr bench of $signoffRun."}]
}

proc datasheet::fields_model {data figures} {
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
    datasheet::field model_match_most [datasheet::number [datasheet::most [lmap value \
        [datasheet::row_values model_match] {expr {abs($value)}}]] %.2f]
    datasheet::field model_gain_typical [datasheet::number [datasheet::row_at model_gain_typical typical] %.3f]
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
    datasheet::field model_table [rst::capture {
        rst::table "Model parameters, model bench of $signoffRun" [concat Parameter Unit $cornerNames] $rows}]
}
