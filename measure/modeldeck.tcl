# Behavioural channel deck

namespace eval modeldeck {}

# Figures of the model bench that the model cards need
proc modeldeck::required {} {
    return {in_v cf_pf gm_ms rout_mohm cout_pf csa_floor_v csa_ceiling_v mf_isat_na mf_ut_mv
        mf_ut_rev_mv c0_pf r0_kohm rsh_kohm tau_rc_ns tau_lag_ns shaper_floor_v}
}

# Model cards of the three blocks from the model bench's figures
proc modeldeck::cards {figures} {
    foreach name [modeldeck::required] {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "model figures have no number for $name"
        }
    }
    dict with figures {}
    set law [format "isat=%.6g ut=%.6g ut_rev=%.6g" [expr {$mf_isat_na * 1e-9}] \
        [expr {$mf_ut_mv * 1e-3}] [expr {$mf_ut_rev_mv * 1e-3}]]
    return [list \
        [format ".model csa_fit sarpik_csa gm=%.6g rout=%.6g cout=%.6g cf=%.6g out_floor=%.6g out_ceiling=%.6g %s" \
            [expr {$gm_ms * 1e-3}] [expr {$rout_mohm * 1e6}] [expr {$cout_pf * 1e-12}] \
            [expr {$cf_pf * 1e-12}] $csa_floor_v $csa_ceiling_v $law] \
        [format ".model pz_fit sarpik_pz c0=%.6g copies=8 %s" [expr {$c0_pf * 1e-12}] $law] \
        [format ".model shaper_fit sarpik_shaper r0=%.6g rsh=%.6g tau_rc=%.6g tau_lag=%.6g out_floor=%.6g" \
            [expr {$r0_kohm * 1e3}] [expr {$rsh_kohm * 1e3}] [expr {$tau_rc_ns * 1e-9}] \
            [expr {$tau_lag_ns * 1e-9}] $shaper_floor_v]]
}

# The behavioural channel with the bench's detector, Ctest and test source
# impedance. Both references sit at the CSA input's rest level, so no DC
# current flows through R0, as in the transistor channel. The nodeset
# starts the operating point there, because from zero the source term of
# Mf starts near exp(17) and the first iteration is singular.
proc modeldeck::channel {figures} {
    return [list {*}[modeldeck::cards $figures] \
        ".param cdet=5p" "Cdet in 0 {cdet}" "Rcal calsrc cal 50" \
        "XCtest cal in cap_cmim w=11.5u l=11.5u" \
        [format "Vref ref 0 %.6f" [dict get $figures in_v]] \
        "Ncsa in csa_out ref csa_fit" "Npz csa_out pzo ref pz_fit" "Nshaper pzo ref out shaper_fit" \
        "Cload out 0 1p" \
        [format ".nodeset v(in)=%.6f v(csa_out)=%.6f v(pzo)=%.6f v(out)=%.6f" \
            [dict get $figures in_v] [dict get $figures in_v] [dict get $figures in_v] \
            [dict get $figures in_v]]]
}

# Control lines that stop a behavioural deck unless its operating point
# rests at the reference, because a failed one turns silently into a
# transient one
proc modeldeck::rest_check {} {
    return [list "op" \
        "if abs(v(in) - v(ref)) > 0.02 | abs(v(csa_out) - v(ref)) > 0.02 | abs(v(out) - v(ref)) > 0.02" \
        "  echo \"operating point of the model is not at rest\"" "  quit 1" "end"]
}

# Control lines that load the compiled blocks, which must exist
proc modeldeck::load {root} {
    set lines {}
    foreach block {csa pz shaper} {
        set path [file join $root build model $block.osdi]
        if {![file exists $path]} {
            error "compiled model $path does not exist; run make model"
        }
        lappend lines "pre_osdi $path"
    }
    return $lines
}
