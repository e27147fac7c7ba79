# Behavioural model against the transistor channel

source [file join [file dirname [info script]] .. measure ngspice.tcl]
source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure modeldeck.tcl]
source [file join [file dirname [info script]] .. measure linearity.tcl]
source [file join [file dirname [info script]] .. measure pileup.tcl]

namespace eval modelcheck {
    variable configuration model_check/sarpik_model_check.toml
    variable records doc/model_check
    variable runs build/model_check

    # 200 charges from 0.5 to 150 fC, equally spaced in log
    variable sweepPoints 200
    variable sweepLow 0.5
    variable sweepHigh 150.0

    # pile-up rates (kHz); the transistor benches of the configuration run
    # the two named here with this many pulses
    variable rates {5 10 15 20 25 30 40 50 60 80 100}
    variable modelPulses 200
    variable transistorRates {15 60}
    variable transistorPulses 100
}

proc modelcheck::say {text} {
    puts $text
    flush stdout
}

# Start a command with its output in a log, and wait for it. The pipe is
# opened for writing, because Tcl reads no pipe whose output is redirected.
proc modelcheck::launch {log command} {
    file mkdir [file dirname $log]
    return [list [open |[list {*}$command >& $log] w] $log $command]
}

proc modelcheck::wait {job} {
    lassign $job channel log command
    if {[catch {close $channel} message]} {
        error "'[join $command { }]' failed: $message (log $log)"
    }
}

# Deck of the behavioural channel with its corner's model header
proc modelcheck::model_deck {title header figures body control} {
    global root
    return [join [list "* $title" $header {*}[modeldeck::channel $figures] {*}$body \
        ".control" {*}[modeldeck::load $root] "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" {*}$control ".endc" ".end"] "\n"]
}

# Figures of the model bench at a corner, with its model header
proc modelcheck::fit {folder corner} {
    set base [file join $folder spec model $corner]
    set figures [table::values [file join $base command.log] \
        [list {*}[modeldeck::required] ctest_ff peak_err_pct transistor_peak_mv model_peak_mv] \
        "model bench log"]
    set header [ngspice::read_file [file join $base header.spice]]
    return [list $figures $header]
}

# Charge sweep of the model: one run a charge from the rest point, through
# alterparam and reset in one ngspice session. The deck scales each step by
# Ctest as simulated in it, so every pulse delivers its named charge.
# Returns {charges peaks} in fC and mV.
proc modelcheck::sweep {work header figures} {
    variable sweepPoints
    variable sweepLow
    variable sweepHigh
    set charges [linearity::log_charges $sweepPoints $sweepLow $sweepHigh]
    set largest [expr {$sweepHigh * 1e-15 / ([dict get $figures ctest_ff] * 1e-15)}]
    if {$largest > 0.75} {
        error [format "a step of %.3f V is needed for %g fC, above the 0.75 V that cal takes" \
            $largest $sweepHigh]
    }

    # error control tight enough for an INL of a few 0.01 %; the scale is
    # kept in a variable, because each tran leaves the vectors of the ac
    # run behind
    set body [list ".param step=0" \
        "Vcal calsrc 0 dc 1.0 ac 1 PWL(0 1.0 1u 1.0 1.005u {1.0 - step})" \
        ".option reltol=1e-6 trtol=1"]
    set control [list "ac lin 1 1k 1k" "let ctest = abs(imag(i(vcal))) / (2 * pi * 1e3)" \
        "print ctest" "let volts_per_fc = 1e-15 / ctest" {set volts_per_fc = "$&volts_per_fc"}]
    set index 0
    foreach charge $charges {
        lappend control [format {let step_v = %.12g * $volts_per_fc} $charge] \
            {alterparam step = $&step_v} "reset" "tran 0.1n 2.5u 0.9u 0.2n" \
            [format "wrdata sweep_%03d.dat v(out)" $index]
        incr index
    }
    set log [ngspice::run $work sweep [modelcheck::model_deck "behavioural channel, charge sweep" \
        $header $figures $body $control]]
    set ctest [dict get [table::values $log ctest "log of the sweep"] ctest]
    if {abs($ctest / ([dict get $figures ctest_ff] * 1e-15) - 1) > 0.01} {
        error [format "Ctest of the model deck, %.4g F, is not the model bench's %s fF" \
            $ctest [dict get $figures ctest_ff]]
    }

    # peak of each pulse below the rest before its edge
    set peaks {}
    set index 0
    foreach charge $charges {
        set path [file join $work [format sweep_%03d.dat $index]]
        set data [table::read $path "sweep record"]
        set times [table::column $data 0]
        set out [table::column $data 1]
        set rest [pulses::average $times $out 0.92e-6 0.99e-6]
        lassign [pulses::minimum $times $out 1.0e-6 2.5e-6] peakTime least
        set peaking [expr {$peakTime - 1.0025e-6}]
        if {$rest - $least <= 0 || $peaking < 20e-9 || $peaking > 500e-9} {
            error [format "no pulse found in %s at %.4g fC (depth %.4g V, %.4g s after the edge)" \
                $path $charge [expr {$rest - $least}] $peaking]
        }
        lappend peaks [expr {($rest - $least) * 1e3}]
        incr index
    }
    return [list $charges $peaks]
}

# The model under one pulse train, as the transistor bench runs it.
# Returns the measure's dict with the mean of in added.
proc modelcheck::train {work header figures rateKhz count} {
    set plan [pileup::plan]
    set arrivals [pileup::arrivals [expr {$rateKhz * 1e3}] $count [dict get $plan seed] \
        [dict get $plan start]]
    set points [pileup::current $arrivals [dict get $plan charge] [dict get $plan width] \
        [dict get $plan rise]]
    set stop [expr {[lindex $arrivals end] + [dict get $plan tail]}]
    set name [format "train_%gkhz_%d" $rateKhz $count]
    set body [list "Vcal calsrc 0 dc 1.0" [pileup::source_line Idet in $points] \
        ".option [dict get $plan options]"]
    set control [list [format "tran 1n %.9e 0 %s" $stop [dict get $plan max_step]] \
        "wrdata $name.dat v(out) v(ref) v(csa_out) v(in)"]
    ngspice::run $work $name [modelcheck::model_deck "behavioural channel, $rateKhz kHz pile-up" \
        $header $figures $body $control]

    set data [table::read [file join $work $name.dat] "model pile-up record"]
    set times [table::column $data 0]
    set output [lmap o [table::column $data 1] r [table::column $data 2] {expr {$o - $r}}]
    set result [pileup::measure $times $output [table::column $data 3] $arrivals \
        [dict get $plan rest] [dict get $plan window]]
    dict set result in_mean [pulses::average $times [table::column $data 4] \
        [lindex $arrivals 0] [lindex $arrivals end]]
    dict set result arrivals $arrivals
    pileup::write_peaks [file join $work $name.peaks] $arrivals [dict get $result peaks]
    return $result
}

# Write a record: a header and rows of fields
proc modelcheck::write_csv {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            close $channel
            error "record $path: a row of [llength $row] fields where the header has [llength $header]"
        }
        puts $channel [join $row ,]
    }
    close $channel
}

proc modelcheck::figure {log name format value} {
    set line [format "%s = $format" $name $value]
    puts $log $line
    modelcheck::say "  $line"
}

# One corner: fits, benches, model runs, comparison and records
proc modelcheck::corner {corner} {
    variable configuration
    variable records
    variable runs
    variable rates
    variable modelPulses
    variable transistorRates
    variable transistorPulses
    variable sweepLow
    set folder [file join $runs $corner]
    file delete -force $folder
    file mkdir $folder

    # model fit and the channel bench, two transistor runs side by side
    modelcheck::say "model-check $corner: model bench and channel bench"
    set fitJob [modelcheck::launch [file join $folder fit.log] [list signoff sim signoff/sarpik.toml \
        model --corner $corner --out [file join $folder fit]]]
    set channelJob [modelcheck::launch [file join $folder channel.log] [list signoff sim \
        signoff/sarpik.toml channel --corner $corner --out [file join $folder channel]]]
    set failures {}
    foreach job [list $fitJob $channelJob] {
        if {[catch {modelcheck::wait $job} message]} {
            lappend failures $message
        }
    }
    if {$failures ne ""} {
        error [join $failures "\n"]
    }
    lassign [modelcheck::fit [file join $folder fit] $corner] figures header
    set limitKhz [expr {[dict get $figures mf_isat_na] * 1e-9 / 100e-15 / 1e3}]
    if {[lindex $rates end] < 3 * $limitKhz} {
        error [format "the highest rate, %g kHz, is short of three times the Mf limit of %.1f kHz" \
            [lindex $rates end] $limitKhz]
    }
    lassign $transistorRates below beyond
    if {$below >= $limitKhz || $beyond <= $limitKhz} {
        error [format "transistor rates %g and %g kHz do not straddle the Mf limit of %.1f kHz" \
            $below $beyond $limitKhz]
    }

    # transistor pile-up in the background while the model runs
    modelcheck::say "model-check $corner: transistor pile-up at [join $transistorRates { and }] kHz"
    set pileupFolder [file join $folder pileup]
    set pileupJob [modelcheck::launch [file join $folder pileup.log] [list signoff sim $configuration \
        {*}[lmap rate $transistorRates {format pileup_%gkhz $rate}] --corner $corner -j 2 \
        --out $pileupFolder]]
    set work [file normalize [file join $folder model]]
    file mkdir $work
    set failed [catch {
        modelcheck::say "model-check $corner: model charge sweep"
        lassign [modelcheck::sweep $work $header $figures] charges peaks
        set trains [dict create]
        foreach rate $rates {
            modelcheck::say "model-check $corner: model pile-up at $rate kHz"
            dict set trains $rate [modelcheck::train $work $header $figures $rate $modelPulses]
        }
        set comparisons [dict create]
        foreach rate $transistorRates {
            dict set comparisons $rate [modelcheck::train $work $header $figures $rate $transistorPulses]
        }
    } message]
    if {[catch {modelcheck::wait $pileupJob} pileupMessage]} {
        lappend failures $pileupMessage
    }
    if {$failed} {
        lappend failures $message
    }
    if {$failures ne ""} {
        error [join $failures "\n"]
    }

    set log [open [file join $folder summary.log] w]
    modelcheck::say "model-check $corner: figures"
    modelcheck::figure $log mf_isat_na %.4f [dict get $figures mf_isat_na]
    modelcheck::figure $log mf_limit_khz %.2f $limitKhz
    modelcheck::figure $log ctest_ff %.2f [dict get $figures ctest_ff]
    modelcheck::figure $log peak_err_pct %.3f [dict get $figures peak_err_pct]

    # INL of the model sweep
    set model [linearity::residuals $charges $peaks 1.0 100.0 100.0]
    set modelInl [dict get $model inl]
    lassign [linearity::worst $charges $modelInl 1.0 100.0] inl100 where100
    lassign [linearity::worst $charges $modelInl 1.0 150.0] inl150 where150
    lassign [linearity::worst $charges $modelInl $sweepLow 1.0] inlLow whereLow
    modelcheck::figure $log model_gain_mv_fc %.4f [dict get $model slope]
    modelcheck::figure $log model_offset_mv %.4f [dict get $model intercept]
    modelcheck::figure $log model_inl100_pct %.4f $inl100
    modelcheck::figure $log model_inl100_at_fc %.2f $where100
    modelcheck::figure $log model_inl150_pct %.4f $inl150
    modelcheck::figure $log model_inl150_at_fc %.2f $where150
    modelcheck::figure $log model_inl_below1_pct %.4f $inlLow
    modelcheck::write_csv [file join $records sweep_$corner.csv] {charge_fc peak_mv inl_pct} \
        [lmap charge $charges peak $peaks inl $modelInl {
            list [format %.4f $charge] [format %.4f $peak] [format %.4f $inl]}]

    # INL of the transistors at the channel bench's charges, and of the
    # model at the same charges against its own line through them
    set postLog [file join $folder channel spec channel $corner post.log]
    set bench [linearity::channel_pulses $postLog 9]
    set benchCharges [lmap pulse $bench {lindex $pulse 0}]
    set benchPeaks [lmap pulse $bench {lindex $pulse 1}]
    set transistors [linearity::residuals $benchCharges $benchPeaks 1.0 100.0 100.0]
    set transistorInl [dict get $transistors inl]
    lassign [linearity::worst $benchCharges $transistorInl 1.0 100.0] tInl100 tWhere100
    lassign [linearity::worst $benchCharges $transistorInl 1.0 150.0] tInl150 tWhere150
    set posted [table::values $postLog {inl_pct inl150_pct} "channel post log"]
    if {abs($tInl100 - [dict get $posted inl_pct]) > 0.0015} {
        error [format "transistor INL %.4f %% disagrees with the channel bench's %s %%" \
            $tInl100 [dict get $posted inl_pct]]
    }
    modelcheck::figure $log transistor_gain_mv_fc %.4f [dict get $transistors slope]
    modelcheck::figure $log transistor_offset_mv %.4f [dict get $transistors intercept]
    modelcheck::figure $log transistor_inl100_pct %.4f $tInl100
    modelcheck::figure $log transistor_inl100_at_fc %.2f $tWhere100
    modelcheck::figure $log transistor_inl150_pct %.4f $tInl150
    modelcheck::figure $log transistor_inl150_at_fc %.2f $tWhere150
    modelcheck::write_csv [file join $records transistor_inl_$corner.csv] {charge_fc peak_mv inl_pct} \
        [lmap charge $benchCharges peak $benchPeaks inl $transistorInl {
            list [format %.4f $charge] [format %.4f $peak] [format %.4f $inl]}]

    set modelAtBench [lmap charge $benchCharges {linearity::interpolate $charges $peaks $charge}]
    set matched [linearity::residuals $benchCharges $modelAtBench 1.0 100.0 100.0]
    lassign [linearity::worst $benchCharges [dict get $matched inl] 1.0 100.0] mInl100 mWhere100
    lassign [linearity::worst $benchCharges [dict get $matched inl] 1.0 150.0] mInl150 mWhere150
    modelcheck::figure $log model_at_bench_inl100_pct %.4f $mInl100
    modelcheck::figure $log model_at_bench_inl150_pct %.4f $mInl150
    foreach charge $benchCharges peak $benchPeaks modelPeak $modelAtBench \
            tInl $transistorInl mInl [dict get $matched inl] {
        set label [string map {. p} [format %g [expr {round($charge * 10) / 10.0}]]]
        modelcheck::figure $log peak_err_${label}fc_pct %.3f [expr {100.0 * ($modelPeak - $peak) / $peak}]
        modelcheck::figure $log inl_diff_${label}fc_pct %.4f [expr {$mInl - $tInl}]
    }

    # pile-up: the model at every rate, the transistors at two
    set plan [pileup::plan]
    set rows {}
    foreach rate $rates {
        set result [dict get $trains $rate]
        lappend rows [modelcheck::pileup_row $rate model $modelPulses $result]
        modelcheck::figure $log model_in_mean_${rate}khz_mv %.3f [expr {[dict get $result in_mean] * 1e3}]
    }
    foreach rate $transistorRates {
        set bench [format pileup_%gkhz $rate]
        set base [file join $pileupFolder spec $bench $corner]
        set printed [table::values [file join $base command.log] \
            {rate_khz pulses peak_mean_mv peak_min_mv csa_out_mean_mv in_mean_mv} "log of $bench"]
        if {[dict get $printed rate_khz] != $rate || [dict get $printed pulses] != $transistorPulses} {
            error "$bench ran [dict get $printed pulses] pulses at [dict get $printed rate_khz] kHz,\
                not $transistorPulses at $rate"
        }
        lassign [pileup::read_peaks [file join $base peaks.txt]] arrivals transistorPeaks
        set modelRun [dict get $comparisons $rate]
        foreach a $arrivals b [dict get $modelRun arrivals] {
            if {$b eq "" || $a eq "" || abs($a - $b) > 1e-12} {
                error "$bench and the model's train at $rate kHz do not share their arrival times"
            }
        }
        set result [dict create peak_mean [expr {[dict get $printed peak_mean_mv] * 1e-3}] \
            peak_min [expr {[dict get $printed peak_min_mv] * 1e-3}] \
            level_mean [expr {[dict get $printed csa_out_mean_mv] * 1e-3}]]
        lappend rows [modelcheck::pileup_row $rate transistors $transistorPulses $result]

        # agreement on the same train, pulse by pulse
        set sum 0.0
        foreach tPeak $transistorPeaks mPeak [dict get $modelRun peaks] {
            set sum [expr {$sum + ($mPeak * 1e3 - $tPeak) ** 2}]
        }
        set key ${rate}khz
        modelcheck::figure $log model_${key}_peak_mean_mv %.3f [expr {[dict get $modelRun peak_mean] * 1e3}]
        modelcheck::figure $log transistor_${key}_peak_mean_mv %.3f [dict get $printed peak_mean_mv]
        modelcheck::figure $log model_${key}_peak_min_mv %.3f [expr {[dict get $modelRun peak_min] * 1e3}]
        modelcheck::figure $log transistor_${key}_peak_min_mv %.3f [dict get $printed peak_min_mv]
        modelcheck::figure $log model_${key}_csa_out_mean_mv %.2f [expr {[dict get $modelRun level_mean] * 1e3}]
        modelcheck::figure $log transistor_${key}_csa_out_mean_mv %.2f [dict get $printed csa_out_mean_mv]
        modelcheck::figure $log model_${key}_in_mean_mv %.2f [expr {[dict get $modelRun in_mean] * 1e3}]
        modelcheck::figure $log transistor_${key}_in_mean_mv %.2f [dict get $printed in_mean_mv]
        modelcheck::figure $log peak_rms_diff_${key}_mv %.3f [expr {sqrt($sum / [llength $transistorPeaks])}]
    }
    modelcheck::write_csv [file join $records pileup_$corner.csv] \
        {rate_khz mean_input_na source pulses peak_mean_mv peak_min_mv csa_out_mean_mv} $rows
    close $log
}

proc modelcheck::pileup_row {rate source count result} {
    set charge [dict get [pileup::plan] charge]
    return [list [format %g $rate] [format %.3f [expr {$rate * 1e3 * $charge * 1e9}]] $source $count \
        [format %.3f [expr {[dict get $result peak_mean] * 1e3}]] \
        [format %.3f [expr {[dict get $result peak_min] * 1e3}]] \
        [format %.2f [expr {[dict get $result level_mean] * 1e3}]]]
}

# Corners from the command line, typical and slow unless told
if {[file normalize [info script]] ne [file normalize $argv0]} {
    return
}
set root [pwd]
set corners [expr {$argv eq "" ? {typical slow} : $argv}]
set started [clock seconds]
set status 0
foreach corner $corners {
    if {[catch {modelcheck::corner $corner} message]} {
        puts stderr "model-check $corner: FAILED: $message"
        set status 1
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]
modelcheck::say [format "model-check: %s in %.1f minutes, %s" [join $corners {, }] $minutes \
    [expr {$status ? "FAILED" : "records in $modelcheck::records"}]]
exit $status
