# CSA core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Start from an empty cell, because a stale csa.mag names subcells that
# were never saved
file delete -force csa.mag csa.gds

drc off
snap internal
units microns
load csa -force

source [file join $root layout draw.tcl]
set devices [dict create]
read_sizes [file join $root build csa.spice]

# Row of the eleven M2 slices with the two halves of M2R at the centre
# slice, so that the mirror ratio holds against gradients
set yP1 112.0
set m2 {M2_1 M2_2 M2_3 M2_4 M2_5 M2R_a M2_6 M2R_b M2_7 M2_8 M2_9 M2_10 M2_11}
set x 14.0
set previous {}
foreach name $m2 {
    if {[string match M2R* $name]} {
        set sz [size XM2R 2]
    } else {
        set sz [size X$name]
    }
    if {$previous ne ""} {
        set x [right_of $previous pmos {*}$sz]
    }
    device $name pmos {*}$sz $x $yP1
    set previous $name
}

# Cascode, booster loads and PMOS-side booster
set yP2 80.0
device M3 pmos {*}[size XM3] 49.0 $yP2
device MLBN pmos {*}[size XMLBN] 77.0 $yP2
device MLFN pmos {*}[size XMLFN] 99.0 $yP2
pair_row pmos 113.0 $yP2 {MBP_a XMBP MFP_a XMFP MFP_b XMFP MBP_b XMBP}
device MFBP pmos {*}[size XMFBP] [right_of MBP_b pmos {*}[size XMFBP]] $yP2

# Input device with a dummy finger inside the ring at each end. M1 has its
# gate contacts at the bottom only and the dummies theirs at the top, where
# they are tied to the ring, because contacts of neighbouring fingers at
# L = 0.13 um cannot carry two nets. Both end strips of M1 are vss, so the
# dummies are shorted.
set yN 45.0
lassign [size XM1] w1 l1 nf1
if {$nf1 % 2 != 0} {
    error "M1 needs an even number of fingers for vss at both ends"
}
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_nmos M1 w $w1 l $l1 nf $nf1 guard 1 conn_gates 1 \
    gate_to_polycont 0.36 doports 0 topc 0 botc 1 set_x_to_guard 0.87 set_y_to_guard 0.9
select cell M1
lassign [box values] x1 y1 x2 y2
move to [um [expr {40.0 - ($x2 - $x1) / 2.0}]] [um [expr {$yN - ($y2 - $y1) / 2.0}]]
select clear
dict set devices M1 [dict create x 40.0 y [expr {$yN + 0.165}] w $w1 nf $nf1 pitch [expr {$l1 + 0.38}] \
    bar [expr {$w1 / 2.0 + 0.36}] rx [expr {($x2 - $x1) / 2.0 - 0.38}] \
    ry [expr {($y2 - $y1) / 2.0 - 0.38}] half [expr {$w1 / 2.0 - 0.15}]]
set ringtop [expr {$yN + [get M1 ry] - 0.16}]
foreach {name side} {M1_dl -1 M1_dr 1} {
    set xd [expr {40.0 + $side * ($nf1 / 2.0 + 0.5) * [get M1 pitch]}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name w $w1 l $l1 nf 1 guard 0 \
        gate_to_polycont 0.36 doports 0 topc 1 botc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$xd - ($x2 - $x1) / 2.0}]] [um [expr {$yN + 0.33 - ($y2 - $y1) / 2.0}]]
    select clear
    vwire metal1 $xd [expr {[get M1 y] + [get M1 bar]}] [expr {$ringtop + 0.05}] 0.2
    hwire metal2 [expr {$xd - 0.25}] [expr {$xd + 0.25}] [expr {[get M1 y] + [get M1 bar]}] 0.29
}

# Cascode of M1 in the row above it, centred on it, so that its fingers
# stand over M1's at the same pitch; its ring joins M1's on Metal1
set yC [expr {$yN + 13.5}]
device M1C nmos {*}[size XM1C] 40.0 $yC
if {[get M1C nf] != $nf1 || [get M1C pitch] != [get M1 pitch]} {
    error "M1C needs M1's finger count and pitch"
}
foreach side {-1 1} {
    set xr [expr {40.0 + $side * ([get M1C rx] - 0.08)}]
    vwire metal1 $xr [expr {[get M1 y] + [get M1 ry] - 0.3}] [expr {$yC - [get M1C ry] + 0.3}] 0.3
}

# Cascode, sink and its reference between the two halves of M5
device M4 nmos {*}[size XM4] [right_of M1 nmos {*}[size XM4]] $yN
device M5_a nmos {*}[size XM5 2] [right_of M4 nmos {*}[size XM5 2]] $yN
device M5R nmos {*}[size XM5R] [right_of M5_a nmos {*}[size XM5R]] $yN
device M5_b nmos {*}[size XM5 2] [right_of M5R nmos {*}[size XM5 2]] $yN

# NMOS-side booster pair, common-centroid, and its follower
pair_row nmos 126.0 $yN {MBN_a XMBN MFN_a XMFN MFN_b XMFN MBN_b XMBN}
device MFBN nmos {*}[size XMFBN] [right_of MBN_b nmos {*}[size XMFBN]] $yN

# Booster sinks and the sink of the FVF level shift
device MLBP nmos {*}[size XMLBP] [right_of MFBN nmos {*}[size XMLBP]] $yN
device MLBPC nmos {*}[size XMLBPC] [right_of MLBP nmos {*}[size XMLBPC]] $yN
device MLFP nmos {*}[size XMLFP] [right_of MLBPC nmos {*}[size XMLFP]] $yN
device MSK nmos {*}[size XMSK] [right_of MLFP nmos {*}[size XMSK]] $yN

# FVF level shift and its start-up device over MFBN, in row P2
set xMLS [expr {[get MFBN x] + 3.0}]
device MLS pmos {*}[size XMLS] $xMLS $yP2
device MST pmos {*}[size XMST] [right_of MLS pmos {*}[size XMST]] $yP2

# Feedback MOS
device Mf nmos {*}[size XMf] 26.5 30.0

# Row P1 straps: vdd above fold over every slice, pa in between over M2R
set m2left [expr {[get M2_1 x] - [get M2_1 rx] - 1.5}]
set m2right [expr {[get M2_11 x] + [get M2_11 rx] + 1.5}]
rect metal3 $m2left [expr {$yP1 + 1.0}] $m2right [expr {$yP1 + 3.4}]
rect metal3 $m2left [expr {$yP1 - 3.4}] $m2right [expr {$yP1 - 1.0}]
foreach name $m2 {
    if {[string match M2R* $name]} {
        band $name 1.0 3.4 {0}
        band $name -0.6 0.6 {1}
        stack 3 5 [strip $name 1] $yP1
    } else {
        band $name 1.0 3.4 [strips $name 0]
        band $name -3.4 -1.0 [strips $name 1]
    }
    ring_tie $name left [expr {$yP1 + 2.2}]
    ring_tie $name right [expr {$yP1 + 2.2}]
}

# pa joins the two halves of M2R on Metal5 across M2_6, clear of the
# Metal4 verticals
hwire metal5 [expr {[strip M2R_a 1] - 0.21}] [expr {[strip M2R_b 1] + 0.21}] $yP1 0.42
pin pa metal5 [get M2_6 x] $yP1

# pg along the top gate bars, pgr along the bottom bars of M2R
hwire metal2 [strip M2_1 0] [strip M2_11 16] [bar_y M2_1 top] 0.29
pin pg metal2 [strip M2_1 0] [bar_y M2_1 top]
set ypgr [gate M2R_a bottom [get M2R_a x]]
gate M2R_b bottom [get M2R_b x]
hwire metal3 [expr {[get M2R_a x] - 0.21}] [expr {[get M2R_b x] + 0.21}] $ypgr 0.42
pin pgr metal3 [get M2_6 x] $ypgr
pin vdd metal3 $m2left [expr {$yP1 + 2.2}]

# Row P2 straps: M3 source and bulk on fold, drain on csa_out
band M3 1.0 4.5 [strips M3 0]
band M3 -4.5 -1.0 [strips M3 1]
ring_tie M3 left [expr {$yP2 + 2.75}]
ring_tie M3 right [expr {$yP2 + 2.75}]

# Booster loads: source and bulk on their degeneration resistors
foreach name {MLBN MLFN} {
    band $name 1.0 4.3 [strips $name 0]
    band $name -4.3 -1.0 [strips $name 1]
    ring_tie $name left [expr {$yP2 + 2.65}]
    ring_tie $name right [expr {$yP2 + 2.65}]
}


# Row N straps. M1: drains on d1 above, sources on vss below; the outer
# sides of the dummy fingers join the vss band, so they are shorted
set m1band [expr {[get M1 half] - 0.2}]
band M1 0.8 $m1band [strips M1 1]
band M1 -$m1band -0.8 [strips M1 0]
foreach x [list [expr {[strip M1 0] - [get M1 pitch]}] [expr {[strip M1 $nf1] + [get M1 pitch]}]] {
    rect via2 [expr {$x - 0.1}] [expr {[get M1 y] - $m1band}] [expr {$x + 0.1}] [expr {[get M1 y] - 0.8}]
}
ring_tie M1 left [expr {[get M1 y] - 0.5 * ($m1band + 0.8)}]
ring_tie M1 right [expr {[get M1 y] - 0.5 * ($m1band + 0.8)}]

# M1C: sources on d1 below, drains on fold above
band M1C 0.8 $m1band [strips M1C 1]
band M1C -$m1band -0.8 [strips M1C 0]

# M4 source runs on into the M5 drains; M5R drain on its own band
band M4 -4.5 -1.0 [strips M4 1]
set src4left [expr {[get M4 x] - [get M4 rx] - 0.1}]
set src4right [expr {[get M5_b x] + [get M5_b rx] + 0.1}]
rect metal3 $src4left [expr {$yN + 1.0}] $src4right [expr {$yN + 3.6}]
band M4 1.0 3.6 [strips M4 0] $src4left $src4right
foreach name {M5_a M5_b} {
    band $name 1.0 3.6 [strips $name 1]
    band $name -3.6 -1.0 [strips $name 0]
    ring_tie $name left [expr {$yN - 2.3}]
    ring_tie $name right [expr {$yN - 2.3}]
}
band M5R -3.6 -1.0 {0}
band M5R -0.6 0.6 {1} [expr {[strip M5R 1] - 0.3}] [expr {[strip M5R 1] + 0.3}]
ring_tie M5R left [expr {$yN - 2.3}]
ring_tie M5R right [expr {$yN - 2.3}]
pin na metal3 [strip M5R 1] $yN

# M5 gates on a Metal3 line under M5R, M5R gate from its top bar
set yng5 [gate M5_a bottom [get M5_a x]]
gate M5_b bottom [get M5_b x]
hwire metal3 [expr {[get M5_a x] - 0.21}] [expr {[get M5_b x] + 0.21}] $yng5 0.42
pin ng5 metal3 [get M5R x] $yng5

# NMOS-side booster: sources on xn along the lower band, drains above,
# mirrored about the centre of the pair
set xnleft [expr {[get MBN_a x] - [get MBN_a rx] - 0.1}]
set xnright [expr {[get MFBN x] + [get MFBN rx] + 0.1}]
rect metal3 $xnleft [expr {$yN - 0.6}] $xnright [expr {$yN - 0.12}]
foreach {name source} {MBN_a 0 MFN_a 0 MFN_b 1 MBN_b 1} {
    band $name -0.6 -0.12 [strips $name $source] $xnleft $xnright
}
band MBN_a 0.12 0.6 [strips MBN_a 1]
band MBN_b 0.12 0.6 [strips MBN_b 0]
band MFN_a 0.12 0.6 [strips MFN_a 1] {} [expr {[get MFN_b x] + [get MFN_b rx] + 0.1}]
band MFN_b 0.12 0.6 [strips MFN_b 0] [expr {[get MFN_a x] - [get MFN_a rx] - 0.1}]
band MFBN -0.6 -0.12 [strips MFBN 1] $xnleft $xnright
band MFBN 0.3 2.4 [strips MFBN 0]
ring_tie MFBN left [expr {$yN + 1.35}]
ring_tie MFBN right [expr {$yN + 1.35}]

# vxf on the MFN gates
hwire metal2 [strip MFN_a 0] [strip MFN_b 7] [bar_y MFN_a top] 0.29
pin vxf metal2 [expr {0.5 * ([get MFN_a x] + [get MFN_b x])}] [bar_y MFN_a top]

# Booster sinks: MLBP below its cascode MLBPC, and MLFP
band MLBP 0.3 1.4 {0}
band MLBP -1.4 -0.3 {1} {} [expr {[get MLBPC x] + [get MLBPC rx] + 0.1}]
band MLBPC -1.4 -0.3 {0} [expr {[get MLBP x] - [get MLBP rx] - 0.1}]
band MLBPC 0.3 1.4 {1}
band MLFP 0.3 1.4 {0}
band MLFP -1.4 -0.3 {1}
ring_tie MLBP left [expr {$yN + 0.85}]
ring_tie MLFP right [expr {$yN + 0.85}]
pin ibn metal2 [get MLBPC x] [bar_y MLBPC top]

# MSK: sources and ring on vss above, drain on fg below, run out to the
# right for its drop
band MSK 0.3 1.4 [strips MSK 0]
band MSK -1.4 -0.3 [strips MSK 1] {} [expr {[get MSK x] + 3.0}]
ring_tie MSK left [expr {$yN + 0.85}]
ring_tie MSK right [expr {$yN + 0.85}]

# MLS and MST: sources and wells on fa above, drains on fg below, both
# bands run past the pair for the drops
set fgright [expr {[get MST x] + [get MST rx] + 2.0}]
set faleft [expr {[get MLS x] - [get MLS rx] - 2.0}]
band MLS 1.0 3.0 [strips MLS 0] $faleft [expr {[get MST x] + [get MST rx] + 0.1}]
band MST 1.0 3.0 [strips MST 0]
band MLS -3.0 -1.0 [strips MLS 1] {} $fgright
band MST -3.0 -1.0 [strips MST 1]
foreach name {MLS MST} {
    ring_tie $name left [expr {$yP2 + 2.0}]
    ring_tie $name right [expr {$yP2 + 2.0}]
}

# Guard rings of row N joined on Metal1
set chain {M1 M4 M5_a M5R M5_b MBN_a MFN_a MFN_b MBN_b MFBN MLBP MLBPC MLFP MSK}
foreach left [lrange $chain 0 end-1] right [lrange $chain 1 end] {
    ring_bridge $left $right $yN
}

# Row P2 PMOS-side booster: sources on xp along the lower band, MBP drains
# on g4 and MFP drains on fp above, and MFBP from xp to vdd
set xpleft [expr {[get MBP_a x] - [get MBP_a rx] - 0.1}]
set xpright [expr {[get MFBP x] + [get MFBP rx] + 0.1}]
rect metal3 $xpleft [expr {$yP2 - 0.6}] $xpright [expr {$yP2 - 0.12}]
foreach {name source} {MBP_a 1 MFP_a 0 MFP_b 1 MBP_b 0 MFBP 0} {
    band $name -0.6 -0.12 [list $source] $xpleft $xpright
}
band MBP_a 0.12 0.6 {0}
band MBP_b 0.12 0.6 {1} [expr {[strip MBP_b 1] - 0.3}] [expr {[strip MBP_b 1] + 0.3}]
band MFP_a 0.12 0.6 {1} {} [expr {[get MFP_b x] + [get MFP_b rx] + 0.1}]
band MFP_b 0.12 0.6 {0} [expr {[get MFP_a x] - [get MFP_a rx] - 0.1}]
band MFBP 0.12 0.6 {1} [expr {[strip MFBP 1] - 0.3}]
ring_tie MFBP right [expr {$yP2 + 0.36}]
set pchain {MBP_a MFP_a MFP_b MBP_b MFBP}
foreach left [lrange $pchain 0 end-1] right [lrange $pchain 1 end] {
    ring_bridge $left $right $yP2
}

# vyf on the MFP gates, src4 on the MBP gates
hwire metal2 [strip MFP_a 0] [strip MFP_b 1] [bar_y MFP_a top] 0.29
pin vyf metal2 [expr {0.5 * ([get MFP_a x] + [get MFP_b x])}] [bar_y MFP_a top]
set ysrc4 [gate MBP_a bottom [get MBP_a x]]
gate MBP_b bottom [get MBP_b x]
set xsrc4 [expr {[get MBP_a x] - 2.5}]
hwire metal3 [expr {$xsrc4 - 0.21}] [expr {[get MBP_b x] + 0.21}] $ysrc4 0.42

# lgp on the load gates
set ylgp [bar_y MLBN top]
gate MLBN top [expr {[strip MLBN 14] - 0.2}]
gate MLFN top [expr {[strip MLFN 0] + 0.2}] 4
drop [expr {[strip MLFN 0] + 0.2}] [bar_y MLFN top] $ylgp
hwire metal3 [expr {[strip MLBN 14] - 0.41}] [expr {[strip MLFN 0] + 0.41}] $ylgp 0.42
pin lgp metal3 [expr {0.5 * ([get MLBN x] + [get MLFN x])}] $ylgp

# lgp on to the MST gate, over row P2 above the booster pair
gate MST top [get MST x] 4
hwire metal3 [expr {[strip MLFN 0] + 0.41}] [expr {[get MST x] + 0.21}] $ylgp 0.42
drop [get MST x] [bar_y MST top] $ylgp

# Feedback MOS: drain on csa_out at the left, source on in towards Cf
pin vfb metal2 [get Mf x] [bar_y Mf top]


# Cf under M1, so that in runs straight down from M1's gate bar to the
# bottom plate, and Ccomp beside it, whose top plate shares csa_out
passive Cf cap_cmim 40.0 27.5 w [param XCf w] l [param XCf l]
passive Ccomp cap_cmim 62.0 28.0 w [param XCcomp w] l [param XCcomp l]

# CBN, the booster's MOS capacitor: gate on g3, sources, drains and well
# on vdd
set yCBN [expr {62.0 - 38.49}]
device CBN pmos {*}[size XCBN] 100.0 $yCBN

# Booster load degeneration, vdd at the bottom terminal
passive RSBN rppd 178.0 62.0 w [param XRSBN w] l [param XRSBN l] bar 0
passive RSFN rppd 193.0 62.0 w [param XRSFN w] l [param XRSFN l] bar 0

# in: M1 gate bar down to the bottom plate of Cf and to the source of Mf
set yin [bar_y M1 bottom]
hwire metal2 [strip M1 0] [strip M1 $nf1] $yin 0.42
foreach x {34.0 37.0 40.0 43.0 46.0} {
    stack 2 5 $x $yin
}
rect metal5 33.5 36.8 46.5 [expr {$yin + 0.21}]
stack 2 5 [strip Mf 1] [get Mf y]
hwire metal5 [expr {[strip Mf 1] - 0.5}] 31.0 [get Mf y] 1.0
pin in metal2 [get M1 x] $yin

# csa_out: Cf and Ccomp top plates joined on TopMetal1, down to Metal4 in
# the gap between the plates, and the drain of Mf on TopMetal1
rect metal6 48.5 25.5 54.5 29.5
stack 4 6 51.55 27.5
stack 2 6 [strip Mf 0] [get Mf y]
hwire metal6 [expr {[strip Mf 0] - 0.82}] 31.5 [get Mf y] 1.64

# vss: Metal1 rail under the tall NMOS rings, tied to them by narrow
# stubs because a wide ring would need more space to its gate bar, and a
# Metal3 trunk along it
rect metal1 22.0 37.4 118.0 38.2
rect metal3 22.0 36.6 200.0 38.0
foreach x {30.0 60.0 90.0 110.0} {
    stack 1 3 $x 37.7
}
foreach x {35.0 45.0} {
    vwire metal1 $x 38.1 [expr {$yN - [get M1 ry] + 0.06}] 0.2
}
foreach x {60.0 80.0 100.0} {
    vwire metal1 $x 38.1 [expr {$yN - [get M4 ry] + 0.06}] 0.2
}
vwire metal1 [get Mf x] [expr {[get Mf y] + [get Mf ry] - 0.06}] 37.6 0.2
rect metal5 60.5 35.5 63.5 38.0
stack 3 5 62.0 37.7
foreach name {RSBN RSFN} {
    foreach side {-1 1} {
        set w [param X$name w]
        stack 1 3 [expr {178.0 + ($name eq "RSFN" ? 15.0 : 0.0) + $side * ($w / 2.0 + 0.56)}] 37.7
    }
}
pin vss metal3 22.5 37.7

# M1's source current runs down to the trunk on Metal4 between the in
# stacks, not round its guard ring
set yvssM1 [expr {[get M1 y] - 0.5 * ($m1band + 0.8)}]
foreach x {35.5 38.5 41.5 44.5} {
    vwire metal4 $x 37.3 $yvssM1 0.8
    foreach y [list 37.3 $yvssM1] {
        rect via3 [expr {$x - 0.4}] [expr {$y - 0.21}] [expr {$x + 0.4}] [expr {$y + 0.21}]
    }
}

# CBN: every strip and the ring on one vdd band, run on to the resistors'
# vdd terminals
band CBN -1.2 1.2 [strips CBN 0]
band CBN -1.2 1.2 [strips CBN 1]
ring_tie CBN left $yCBN
ring_tie CBN right $yCBN
hwire metal3 [expr {[get CBN x] + [get CBN rx]}] 178.0 $yCBN 0.6


# Track heights: Metal3 in the channel between rows P2 and N, and between
# rows P1 and P2
set tracks [dict create g3 55.0 fa 57.0 g4 59.0 fp 61.0 ngr 63.0 fg 66.0 sbn 92.0 sfn 94.5]
proc track {net x1 x2} {
    hwire metal3 [expr {$x1 - 0.4}] [expr {$x2 + 0.4}] [dict get $::tracks $net] 0.6
    pin $net metal3 [expr {0.5 * ($x1 + $x2)}] [dict get $::tracks $net]
}
proc at {net} {
    return [dict get $::tracks $net]
}

# d1: M1 drains up to M1C sources
set yd1N [expr {[get M1 y] + 0.5 * ($m1band + 0.8)}]
set yd1C [expr {$yC - 0.5 * ($m1band + 0.8)}]
foreach x {35.0 37.5 40.0 42.5 45.0} {
    vwire metal4 $x $yd1N $yd1C 1.0
    foreach y [list $yd1N $yd1C] {
        rect via3 [expr {$x - 0.4}] [expr {$y - 0.21}] [expr {$x + 0.4}] [expr {$y + 0.21}]
    }
}
pin d1 metal3 [get M1 x] $yd1N

# fold: M1C drains, M3 source and bulk, M2 drains, on five verticals
set yfoldN [expr {$yC + 0.5 * ($m1band + 0.8)}]
set yfoldP2 [expr {$yP2 + 2.75}]
set yfoldP1 [expr {$yP1 - 2.2}]
foreach x {35.0 37.5 40.0 42.5 45.0} {
    vwire metal4 $x $yfoldN $yfoldP1 1.0
    foreach y [list $yfoldN $yfoldP2 $yfoldP1] {
        rect via3 [expr {$x - 0.4}] [expr {$y - 0.21}] [expr {$x + 0.4}] [expr {$y + 0.21}]
    }
}
pin fold metal3 [get M3 x] $yfoldP2

# csa_out: M4 drains to M3 drains, one vertical down to the capacitors
set youtN [expr {$yN - 2.75}]
set youtP2 [expr {$yP2 - 2.75}]
foreach x {54.0 56.5 59.0 61.5} {
    vwire metal4 $x $youtN $youtP2 1.0
    foreach y [list $youtN $youtP2] {
        rect via3 [expr {$x - 0.4}] [expr {$y - 0.21}] [expr {$x + 0.4}] [expr {$y + 0.21}]
    }
}
drop 51.55 $youtN $youtP2 1.0
vwire metal4 51.55 27.5 $youtN 1.0
pin csa_out metal3 [get M4 x] $youtN

# Gate and drain drops into the channel between rows P2 and N
gate M3 bottom 63.3 4
drop 63.3 [bar_y M3 bottom] [at g3]
drop 72.0 [expr {$yP2 - 2.65}] [at g3]
gate CBN top 90.0 4
vwire metal4 90.0 [bar_y CBN top] [at g3] 0.42
stack 3 4 90.0 [at g3]
foreach x {124.725 141.405} {
    drop $x [expr {$yN + 0.36}] [at g3]
}
track g3 63.3 141.405

drop 95.0 [expr {$yP2 - 2.65}] [at fa]
drop 134.085 [expr {$yN + 0.36}] [at fa]
set xfa [expr {$faleft + 0.5}]
drop $xfa [expr {$yP2 + 2.0}] [at fa]
track fa 95.0 $xfa

# fg: MFBN gate, drains of MLS, MST and MSK
set xfgN [expr {[get MFBN x] - 3.0}]
gate MFBN top $xfgN 4
drop $xfgN [bar_y MFBN top] [at fg]
set xfgP [expr {$fgright - 0.5}]
drop $xfgP [expr {$yP2 - 2.0}] [at fg]
set xfgS [expr {[get MSK x] + 2.5}]
drop $xfgS [expr {$yN - 0.85}] [at fg]
track fg $xfgN $xfgS

# xn up to the MLS gate
gate MLS bottom $xMLS 4
drop $xMLS [expr {$yN - 0.36}] [bar_y MLS bottom]

foreach x {70.0 85.0 100.0} {
    gate M4 top $x 4
    drop $x [bar_y M4 top] [at g4]
}
drop [strip MBP_a 0] [expr {$yP2 + 0.36}] [at g4]
drop [strip MBP_b 1] [expr {$yP2 + 0.36}] [at g4]
drop [strip MLBPC 1] [expr {$yN + 0.85}] [at g4]
track g4 70.0 [strip MLBPC 1]

drop 116.75 [expr {$yP2 + 0.36}] [at fp]
gate MFBP bottom [get MFBP x] 4
drop [get MFBP x] [bar_y MFBP bottom] [at fp]
drop [expr {[strip MLFP 1] + 0.1}] [expr {$yN - 0.85}] [at fp]
track fp 116.75 [expr {[strip MLFP 1] + 0.1}]

foreach {name dx} {M5R 0.0 MLBP 0.0 MLFP -0.25 MSK -0.3} {
    set x [expr {[get $name x] + $dx}]
    gate $name top $x 4
    drop $x [bar_y $name top] [at ngr]
}
track ngr [get M5R x] [expr {[get MSK x] - 0.3}]

# src4 up to the MBP gates, MFBP source up to vdd
drop $xsrc4 [expr {$yN + 2.3}] $ysrc4
drop [strip MFBP 1] [expr {$yP2 + 0.36}] [expr {$yP1 + 2.2}]

# MBN gates on fold
foreach name {MBN_a MBN_b} {
    gate $name top [get $name x] 4
    drop [get $name x] [bar_y $name top] $yfoldP1
}

# Loads to their degeneration resistors
set yres [expr {62.0 + 38.49}]
drop 80.0 [expr {$yP2 + 2.65}] [at sbn]
drop 102.0 [expr {$yP2 + 2.65}] [at sfn]
foreach {x net} {178.0 sbn 193.0 sfn} {
    foreach y [list $yres [expr {62.0 - 38.49}]] {
        rect via2 [expr {$x - 0.5}] [expr {$y - 0.1}] [expr {$x + 0.5}] [expr {$y + 0.1}]
        rect metal3 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
    }
    drop $x $yres [at $net]
}
track sbn 80.0 178.0
track sfn 102.0 193.0

# vdd: trunk at the right edge to the resistors and CBN
set xvdd 240.0
rect metal3 $m2right [expr {$yP1 + 1.0}] [expr {$xvdd + 0.5}] [expr {$yP1 + 3.4}]
hwire metal3 178.0 [expr {$xvdd + 0.3}] [expr {62.0 - 38.49}] 0.6
vwire metal4 $xvdd [expr {62.0 - 38.49 - 0.5}] [expr {$yP1 + 2.2}] 1.0
stack 3 4 $xvdd [expr {$yP1 + 2.2}]
stack 3 4 $xvdd [expr {62.0 - 38.49}]

# Metal5 strap over the vdd band of row P1, tied to it at every slice,
# because the band alone drops millivolts of Vsg along the 1.1 mA row
hwire metal5 $m2left [expr {$xvdd + 0.5}] [expr {$yP1 + 2.2}] 2.0
foreach name $m2 {
    stack 3 5 [get $name x] [expr {$yP1 + 2.2}]
}
stack 3 5 $xvdd [expr {$yP1 + 2.2}]

# vc1 on M1C's gate bar
pin vc1 metal2 [get M1C x] [bar_y M1C top]

# Inner nets that the benches probe
pin src4 metal3 [get M5_a x] [expr {$yN + 2.3}]
pin xn metal3 [get MFBN x] [expr {$yN - 0.36}]
pin xp metal3 [get MFBP x] [expr {$yP2 - 0.36}]
pin nlb metal3 [strip MLBP 1] [expr {$yN - 0.85}]

gds write [file join $::out csa.gds]
save csa
quit -noprompt
