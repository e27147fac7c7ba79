# Model bench: block fits and the model against transistors

source [file join [file dirname [info script]] .. measure ngspice.tcl]
source [file join [file dirname [info script]] .. measure table.tcl]
source [file join [file dirname [info script]] .. measure modelfit.tcl]
source [file join [file dirname [info script]] .. measure modeldeck.tcl]

set inputs [ngspice::bench_inputs]
dict with inputs {}

# Lines that stop a deck unless the channel rests in a working state,
# because a failed operating point silently turns into a transient one
proc working_check {} {
    return [list "op" \
        "if abs(v(xchan.csa_out) - v(bl)) > 0.02 | abs(v(in) - v(bl)) > 0.02" \
        "  echo \"operating point is not a working channel\"" "  quit 1" "end"]
}

# The same with in held at its rest level: bl must stay at rest and csa_out
# within the 0.2 V of a full-scale pulse of its closed-loop rest. The window
# is that wide, because the operating point's tolerance on in (about 60 uV)
# times the open-loop gain moves csa_out by up to 0.15 V at slow.
proc held_check {csa_out bl} {
    return [list "op" \
        [format "if abs(v(xchan.csa_out) - %.6f) > 0.2 | abs(v(bl) - %.6f) > 0.02" $csa_out $bl] \
        "  echo \"operating point with in held is not the channel's rest\"" "  quit 1" "end"]
}

# Run a deck of the transistor channel and read the values it printed
proc run_deck {name title body {required {}}} {
    global work header netlist fixture vdd
    set lines [list "* $title" $header $netlist $fixture "Vdd vdd 0 $vdd" {*}$body ".end"]
    set log [ngspice::run $work $name [join $lines "\n"]]
    return [table::values $log $required "log of $name"]
}

# Read two or more columns of a wrdata file
proc read_columns {name what} {
    global work
    set data [table::read [file join $work $name] $what]
    set columns {}
    for {set index 0} {$index < [llength [dict get $data names]]} {incr index} {
        lappend columns [table::column $data $index]
    }
    return $columns
}

proc print_figure {name format value} {
    puts [format "%s = $format" $name $value]
}

# Operating point, Ctest and the closed-loop transfer at 100 kHz
puts "model: operating point and closed-loop transfer"
set rest [run_deck csa_ac "CSA block, closed loop" [list \
    "Vcal calsrc 0 dc 1.0 ac 1" ".control" "set num_threads=1" {*}[working_check] \
    "let in_v = v(in)" "let bl_v = v(bl)" "let csa_out_v = v(xchan.csa_out)" \
    "let out_v = v(out)" "print in_v bl_v csa_out_v out_v" \
    "ac lin 1 1k 1k" "let ctest = abs(imag(i(vcal))) / (2 * pi * 1e3)" "print ctest" \
    "ac lin 1 100k 100k" "let h_re = real(v(xchan.csa_out))" \
    "let h_im = imag(v(xchan.csa_out))" "print h_re h_im" ".endc"] \
    {in_v bl_v csa_out_v out_v ctest h_re h_im}]
dict with rest {}

# Open-loop gain with in held by a source at its rest level
puts "model: CSA open loop"
run_deck csa_open "CSA block, in held" [list \
    "Vcal calsrc 0 dc 1.0" "Vforce in 0 dc $in_v ac 1" ".control" "set num_threads=1" \
    {*}[held_check $csa_out_v $bl_v] "ac dec 20 1 2g" "let a_re = real(v(xchan.csa_out))" \
    "let a_im = imag(v(xchan.csa_out))" "set wr_singlescale" "set wr_vecnames" \
    "wrdata csa_open_ac.dat a_re a_im" \
    [format "dc Vforce %.6f %.6f -5u" $in_v [expr {$in_v - 0.005}]] \
    "wrdata csa_open_up.dat v(xchan.csa_out)" ".endc"]
lassign [read_columns csa_open_ac.dat "open-loop AC"] frequencies gain_re gain_im
set openLoop [modelfit::open_loop $frequencies $gain_re $gain_im]

# Ceiling: where the local gain of the held-in sweep upwards falls to 1 %
# of the open-loop gain, because the closed loop compresses there, well
# below the level that an overload reaches
lassign [read_columns csa_open_up.dat "open-loop sweep upwards"] held swing
set csaCeiling [modelfit::swing_edge $held $swing [dict get $openLoop a0]]

# Floor: 1 pC of electrons and then of holes through a 2 pF bench capacitor,
# each taken back after 1 us, drive csa_out to its limits. The held-in
# sweep jumps between solutions below rest, so the floor is taken from
# this record, and the overload ceiling is printed beside the fitted one.
puts "model: CSA swing"
run_deck csa_swing "CSA block, 1 pC each way" [list \
    "Vcal calsrc 0 dc 1.0" "Vbig bigsrc 0 dc 0.6 PWL(0 0.6 1u 0.6 1.005u 0.1 2u 0.1 2.005u 0.6\
        3u 0.6 3.005u 1.1 4u 1.1 4.005u 0.6)" \
    "Rbig bigsrc big 50" "Cbig big in 2p" ".control" "set num_threads=1" {*}[working_check] \
    "set wr_singlescale" "set wr_vecnames" "tran 0.2n 5u 0 1n" \
    "wrdata csa_swing.dat v(xchan.csa_out)" ".endc"]
lassign [read_columns csa_swing.dat "swing record"] times values
set csaTop {}
set csaFloor {}
foreach t $times v $values {
    if {$t > 1e-6 && $t < 2e-6 && ($csaTop eq "" || $v > $csaTop)} {
        set csaTop $v
    }
    if {$t > 3e-6 && $t < 4e-6 && ($csaFloor eq "" || $v < $csaFloor)} {
        set csaFloor $v
    }
}
if {$csaTop eq "" || $csaFloor eq "" || $csaTop < $csaCeiling || $csaFloor > $in_v - 0.05} {
    error "swing record does not reach the ceiling and a floor (top '$csaTop', floor '$csaFloor')"
}

# Feedback MOS from a DC sweep of the current drawn from in, over the
# signal range of csa_out (150 fC on 0.5 pF) while in stays at rest
puts "model: feedback MOS law"
run_deck csa_mf "CSA block, current drawn from in" [list \
    "Vcal calsrc 0 dc 1.0" "Idraw in 0 dc 0" ".control" "set num_threads=1" \
    {*}[working_check] "dc Idraw -40n 20n 0.05n" "set wr_singlescale" "set wr_vecnames" \
    "wrdata csa_mf.dat v(in) v(xchan.csa_out)" ".endc"]
lassign [read_columns csa_mf.dat "feedback sweep"] drawn inSweep outSweep
set volts {}
set amps {}
foreach current $drawn vin $inSweep vout $outSweep {
    set v [expr {$vout - $vin}]
    if {abs($vin - $in_v) < 0.5e-3 && $v < 0.3} {
        lappend volts $v
        lappend amps $current
    }
}
set law [modelfit::mf_law $volts $amps]

# Thermal voltage at this corner, for the source term of the pole-zero MOS
dict set law vt [expr {1.380649e-23 * ([ngspice::env SIGNOFF_TEMP] + 273.15) / 1.602176634e-19}]

# Feedback admittance at 100 kHz, with the finite open-loop gain taken out
set cdet 5e-12
set feedback [modelfit::feedback 1e5 $ctest $h_re $h_im \
    [modelfit::interpolate_complex $frequencies $gain_re $gain_im 1e5] $cdet]
set cf [dict get $feedback cf]

# Shaper block: the pole-zero network driven from a source in place of the
# CSA, which stays in the channel unloaded
puts "model: shaper block"
set shaperFixture $fixture
foreach {from to} {
    ".subckt sarpik vdd vss in cal ibias out bl" ".subckt sarpik vdd vss in cal ibias out bl drv"
    "Xpz csa_out pzo vfb vss pz" "Xpz drv pzo vfb vss pz"
    "Xchan vdd 0 in cal ibias out bl sarpik" "Xchan vdd 0 in cal ibias out bl drv sarpik"
} {
    set at [string first $from $shaperFixture]
    if {$at < 0 || [string first $from $shaperFixture [expr {$at + 1}]] >= 0} {
        error "shaper block: the fixture does not hold '$from' exactly once"
    }
    set shaperFixture [string replace $shaperFixture $at [expr {$at + [string length $from] - 1}] $to]
}
set drive 0.05
set shaperRun [list "* shaper block" $header $netlist $shaperFixture "Vdd vdd 0 $vdd" \
    "Vcal calsrc 0 dc 1.0" ".param step=$drive" \
    "Vdrv drvsrc 0 dc $csa_out_v ac 1 PWL(0 $csa_out_v 1u $csa_out_v 1.005u {$csa_out_v + step})" \
    "Rdrv drvsrc drv 50" ".control" "set num_threads=1" "op" \
    "if abs(v(out) - v(bl)) > 0.02 | abs(v(xchan.pzo) - v(bl)) > 0.02" \
    "  echo \"operating point is not a working shaper\"" "  quit 1" "end" \
    "ac lin 1 1meg 1meg" "let y_re = real(-i(vdrv))" "let y_im = imag(-i(vdrv))" \
    "print y_re y_im" "set wr_singlescale" "set wr_vecnames" \
    "tran 0.1n 2.5u 0 0.25n" "wrdata shaper_step.dat v(drv) v(out) v(bl)" \
    "alterparam step = 0.6" "reset" "option reltol=1e-4" \
    "tran 0.1n 2.5u 0 0.5n" "wrdata shaper_floor.dat v(out)" ".endc" ".end"]
set log [ngspice::run $work shaper [join $shaperRun "\n"]]
set admittance [table::values $log {y_re y_im} "log of shaper"]
lassign [read_columns shaper_floor.dat "shaper floor record"] times values
set shaperFloor [tcl::mathfunc::min {*}$values]

# C0 from the admittance at 1 MHz, less the source resistance and the
# pole-zero MOS beside it; R0 there is the start of the fit
set c0 [modelfit::pz_capacitance 1e6 [dict get $admittance y_re] [dict get $admittance y_im] \
    50.0 [expr {8.0 * [dict get $law isat] / [dict get $law ut]}]]
set r0Start [modelfit::pz_resistance 1e6 [dict get $admittance y_re] [dict get $admittance y_im] \
    50.0 [expr {8.0 * [dict get $law isat] / [dict get $law ut]}]]

lassign [read_columns shaper_step.dat "shaper step record"] times driveV outV blV
set fitTimes {}
set fitDrive {}
set fitOut {}
set restDrive {}
set restOut {}
foreach t $times d $driveV o $outV b $blV {
    if {$t > 0.9e-6 && $t < 1.0e-6} {
        lappend restDrive $d
        lappend restOut [expr {$o - $b}]
    }
}
if {[llength $restOut] < 2} {
    error "shaper step record has no rest before the step"
}
set driveRest [expr {[tcl::mathop::+ {*}$restDrive] / [llength $restDrive]}]
set outRest [expr {[tcl::mathop::+ {*}$restOut] / [llength $restOut]}]
foreach t $times d $driveV o $outV b $blV {
    if {$t >= 0.99e-6 && $t <= 1.3e-6} {
        lappend fitTimes $t
        lappend fitDrive [expr {$d - $driveRest}]
        lappend fitOut [expr {$o - $b - $outRest}]
    }
}
set shaper [modelfit::shaper $fitTimes $fitDrive $fitOut $c0 $law 8 \
    [list $r0Start 60e-9 5e-9]]

# CSA amplifier from the open-loop sweep up to 50 MHz, loaded as in the
# behavioural channel
set load [dict create cf $cf gf [expr {1.0 / [dict get $feedback rf]}] c0 $c0 \
    gpz [expr {8.0 * [dict get $law isat] / [dict get $law ut]}] r0 [dict get $shaper r0]]
set amplifier [modelfit::amplifier $frequencies $gain_re $gain_im 50e6 $load]

# Both channels at 50 fC
puts "model: channels at 50 fC"
set step [expr {50e-15 / $ctest}]
set source [format "Vcal calsrc 0 dc 1.0 PWL(0 1.0 1u 1.0 1.005u %.6f)" [expr {1.0 - $step}]]
run_deck channel50 "transistor channel, 50 fC" [list $source ".control" "set num_threads=1" \
    {*}[working_check] "set wr_singlescale" "set wr_vecnames" \
    "tran 0.1n 2.5u 0 0.5n" "wrdata channel50.dat v(out) v(bl) v(xchan.csa_out)" ".endc"]
lassign [read_columns channel50.dat "transistor record"] times outV blV csaV
set transistorPeak [modelfit::pulse_height $times [lmap o $outV b $blV {expr {$o - $b}}] 1e-6]
set transistorRise [modelfit::rise_time $times $csaV 1e-6]

set figures [dict create in_v $in_v cf_pf [expr {$cf * 1e12}] \
    gm_ms [expr {[dict get $amplifier gm] * 1e3}] rout_mohm [expr {[dict get $amplifier rout] * 1e-6}] \
    cout_pf [expr {[dict get $amplifier cout] * 1e12}] csa_floor_v $csaFloor csa_ceiling_v $csaCeiling \
    mf_isat_na [expr {[dict get $law isat] * 1e9}] mf_ut_mv [expr {[dict get $law ut] * 1e3}] \
    mf_ut_rev_mv [expr {[dict get $law ut_rev] * 1e3}] c0_pf [expr {$c0 * 1e12}] \
    r0_kohm [expr {[dict get $shaper r0] * 1e-3}] rsh_kohm [expr {[dict get $shaper rsh] * 1e-3}] \
    tau_rc_ns [expr {[dict get $shaper tau_rc] * 1e9}] \
    tau_lag_ns [expr {[dict get $shaper tau_lag] * 1e9}] shaper_floor_v $shaperFloor]
set modelRun [list "* behavioural channel, 50 fC" $header {*}[modeldeck::channel $figures] $source \
    ".control" {*}[modeldeck::load $root] "set num_threads=1" {*}[modeldeck::rest_check] \
    "set wr_singlescale" "set wr_vecnames" "tran 0.1n 2.5u 0 0.5n" "wrdata model50.dat v(out) v(ref) v(csa_out)" \
    ".endc" ".end"]
ngspice::run $work model50 [join $modelRun "\n"]
lassign [read_columns model50.dat "model record"] times outV refV csaV
set modelPeak [modelfit::pulse_height $times [lmap o $outV r $refV {expr {$o - $r}}] 1e-6]
set modelRise [modelfit::rise_time $times $csaV 1e-6]

puts "model: block figures"
print_figure in_v %.4f $in_v
print_figure bl_v %.4f $bl_v
print_figure ctest_ff %.2f [expr {$ctest * 1e15}]
print_figure cf_pf %.4f [expr {$cf * 1e12}]
print_figure rf_mohm %.3f [expr {[dict get $feedback rf] * 1e-6}]
print_figure a0_db %.2f [dict get $openLoop a0_db]
print_figure unity_mhz %.1f [expr {[dict get $openLoop unity] * 1e-6}]
print_figure csa_floor_v %.4f $csaFloor
print_figure csa_ceiling_v %.4f $csaCeiling
print_figure csa_overload_v %.4f $csaTop
print_figure mf_isat_na %.4f [expr {[dict get $law isat] * 1e9}]
print_figure mf_ut_mv %.3f [expr {[dict get $law ut] * 1e3}]
print_figure mf_ut_rev_mv %.3f [expr {[dict get $law ut_rev] * 1e3}]
print_figure gm_ms %.4f [expr {[dict get $amplifier gm] * 1e3}]
print_figure rout_mohm %.4f [expr {[dict get $amplifier rout] * 1e-6}]
print_figure cout_pf %.4f [expr {[dict get $amplifier cout] * 1e12}]
print_figure c0_pf %.4f [expr {$c0 * 1e12}]
print_figure r0_kohm %.3f [expr {[dict get $shaper r0] * 1e-3}]
print_figure rsh_kohm %.3f [expr {[dict get $shaper rsh] * 1e-3}]
print_figure tau_cr_ns %.2f [expr {[dict get $shaper r0] * $c0 * 1e9}]
print_figure tau_rc_ns %.2f [expr {[dict get $shaper tau_rc] * 1e9}]
print_figure tau_lag_ns %.2f [expr {[dict get $shaper tau_lag] * 1e9}]
print_figure shaper_fit_rms_uv %.1f [expr {[dict get $shaper rms] * 1e6}]
print_figure shaper_floor_v %.4f $shaperFloor

puts "model: against transistors"
print_figure transistor_rise_ns %.3f [expr {$transistorRise * 1e9}]
print_figure model_rise_ns %.3f [expr {$modelRise * 1e9}]
print_figure transistor_peak_mv %.4f [expr {$transistorPeak * 1e3}]
print_figure model_peak_mv %.4f [expr {$modelPeak * 1e3}]
print_figure model_gain_mv_fc %.4f [expr {$modelPeak * 1e3 / 50.0}]
print_figure peak_err_pct %.3f [expr {abs($modelPeak - $transistorPeak) / $transistorPeak * 100.0}]
