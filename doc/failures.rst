Design failures
===============

Each failure met while designing the channel, with its cause and the fix that
was made. Figures name the bench and corner that showed them. They come from
the schematic unless an entry names the extracted core.

Baseline block
--------------

Replica current off by 6 to 12 %
   Plain mirrors of long NMOS put 11 uA through the Vx resistor and moved the
   replica's current, because long NMOS in this kit lose 10 to 20 % of their
   current over 0.3 V of Vds even at L = 10 um. Every NMOS sink is now a
   stacked (cascoded) mirror, which holds each output within 0.5 %.

Follower offset up to 18 mV
   A lone five-transistor follower has a systematic offset of 4.6 to 23.7 mV
   in this kit, because its loop gain is only 27 to 30 dB. A twin follower,
   exactly two fingers of the bl follower at the same current density, now
   drives the replica's gate inside the replica loop, so the two offsets
   cancel to within 0.02 mV.

Residual 0.9 mV between the followers
   The 20.8 nA of the feedback-MOS replica flows into bl and loaded only the
   bl follower. A dummy load of twice that current on the twin follower
   balances it.

Follower cancellation lost at half width
   A bl follower of half the twin's width left 0.9 to 1.4 mV, because narrow
   fingers do not scale. The twin is exactly two fingers of the bl follower.

I_rep of 10 to 15 nA with a 25 % spread
   Width ratios of narrow devices set the 20.8 nA poorly. It now comes from
   one 5 uA finger mirrored through a stack of eight identical 2u/4u PMOS
   units, giving 20.45 to 21.11 nA over the corners.

Replica loop phase margin of 31 degrees
   With 5 pF of compensation and L = 4 um followers the replica loop rang.
   Followers at L = 2 um and 10 pF of compensation give 70.6 to 73.3
   degrees (loops bench in ``signoff run signoff/sarpik.toml``, extracted
   core in the schematic channel).

Follower tails at 10 mV over saturation at fast
   The op bench at fast gave MTA and MTB 10 mV over their saturation
   voltage, once the narrower M1 had lifted bl, because taila sits one
   Vgs(MA1) under bl. MA1, MA2, MB1 and MB2 are twice as wide, in 4 um
   fingers as before, which lowers that Vgs and gives the tails 44 mV.

Source reference and its cascode share one Vsg
   MPREF keeps 16 mV at fast, where the Vx drop is only 0.18 V. A 40 um
   MPREF and 40 um outputs gave it 34 mV but put MPCR 27 mV into triode,
   because the Vsd of MPCR and MPREF add up to Vsg(MPREF), so the 20 um
   devices were kept at first. The entry after the next gives the fix.

Vx copy sink cascode in triode at slow
   The op bench shows MN1C 115 mV into triode at slow and 95 mV at
   slow_hot, and MN3C 64 mV at fast. vgc sits one Vsg(MPX) under Vx, at
   0.32 V on the low supply, and vg follows bl down to 0.35 V at fast, while
   the stacked cascode diode holds the sinks' drains near one Vgs, which
   left the Vx copy current 4 % low at slow and bl 0.5 mV under in there.
   The next entry gives the fix.

Sink cascodes under vgc and vg, source reference at fast
   The op bench read MN1C 115 and 95 mV under its saturation voltage at
   slow and slow_hot, MN3C 64 mV under at fast and MPREF 16 mV over at
   fast. The stacked diode held every NMOS output at the Vgs of MN0,
   0.34 V at slow, and at W/L 5 each long NMOS needs 0.17 V of Vdsat at
   85 C, so two devices did not fit under vgc (0.32 V at slow) or vg
   (0.33 V at fast). The mirror now runs at W/L 20 (40u/2u, the same gate
   area) with cascodes at W/L 40, where Vdsat at 85 C is 0.14 and 0.13 V.
   MN0 is no longer a diode. Its gate line n0 hangs on RNB 0.17 V under
   the cascode gate ibn and carries the 1.2 uA of MNF, which MPF returns
   from the vbp line, so MN0 and every output sit at 0.16 to 0.20 V of
   Vds. MPX and MPC are 30 um, which lifts vgc by 12 mV at slow, and MPCR
   is 34 um, so na sits a few mV under vx and MPREF and MPCR keep 26 mV
   each at fast. MN1C keeps 68 mV at slow, and MN3 and MN3C keep 23 and
   27 mV at fast. The follower tails are 2.2 um fingers at L 2 um and carry
   within 4 % of their former current. The Vx copy current is within
   0.2 % of 10 uA at slow, where it was 2.7 % low, and bl sits within
   2.5 mV of in at every corner. The loop through MN0C, RNB and MN0 has
   77 to 82 degrees of phase margin (Tian probe on the gate of MN0).

Shaper
------

Cascode bias diode too narrow
   The PMOS cascode bias came out at 0.2 V and left the load cascodes in
   triode. The diode is now 0.5u/0.3u, which leaves 0.18 to 0.25 V across
   the loads and mirrors.

Output sink cascode in triode at fast
   The long, wide NMOS mirror had only 0.18 V of Vgs at fast, so its
   cascode went into triode, with a 3 % mirror error and -2.6 mV of offset.
   The mirror was shortened to L = 0.25 um with 1 um cascodes (L = 0.2 um
   gave 2.1 mV of offset sigma and L = 0.3 um the triode again). It now
   stands at L = 0.5 um (M7 and M8 300 um wide) with 1 um cascodes, and
   the op bench reads it in triode at rest (see Output sink in triode at
   rest).

Gm below 3 mS at slow_hot
   The OTA's transconductance fell to 2.8 mS at slow_hot, which lengthens
   the peaking time. A 160 um input pair and a wider tail restore 3.4 mS.

Peaking time long with 90 ns time constants
   With C0 R0 = Rsh Csh = 90 ns the loop's lag gave 98.5 ns at typical, and
   the 21 % spread of rppd and cap_cmim would have passed 117 ns at
   slow_hot. With the slower, quieter OTA below the lag grew again, so both
   time constants are now about 60 ns and Rsh/R0 is 1.48, which also makes
   up the gain that the finite loop gain takes. The channel's peaking time
   spans 71 to 103 ns over the corners.

OTA noise of 58 uV at out
   The first OTA (mirror ratio 3, loads at L = 0.5 um) put 58 uV at
   out - bl from its four largest devices. The mirrors now have a ratio of
   1 with 317 uA in the tail, the input pair is 400u/0.5u in weak
   inversion, the loads are 60u/1.5u at low gm/Id, and Cout is 24 pF. The
   same four devices give 25 uV.

Loads in triode at 130 uA
   The first long loads had 0.21 V of Vds against 0.26 V of Vdsat, because
   the cascode bias diode left too little. The bias diodes are at
   L = 0.6 um and the load cascodes 80 um wide.

20 pF of Cout too slow
   A 20 pF Cout moved the crossover from 39.5 to 12 MHz, the peaking time to
   133 ns at slow_hot, and the INL to 150 fC at fast to 0.54 %. The tail
   current was raised, the loads were taken out of triode and both time
   constants were shortened.

150 fC INL at fast after the shorter time constants
   It reached 0.52 %, and a larger tail made it worse. A lower NMOS cascode
   bias (MNC 8 um) gives the output sink more Vds, and the INL to 150 fC at
   fast is 0.45 %.

Offset from DIBL of the output cascode
   The lower cascode bias left M8 6 mV more Vds than M7 and 2.7 % more
   current, so pzo sat 1.65 mV from bl at slow_hot. M8C is 15 % narrower
   than M7C, which brings the offset under 0.35 mV.

Plates above the MIM area limit
   Single 12 pF and 10 pF plates break the kit's MIM.g rule (at most
   5625 um2 a device). Cout is four 6 pF plates, and the 10 pF filters and
   loads in csa and baseline are two 5 pF plates each.

Cascode bias source at 12 mV at slow_hot
   MB1 feeds the PMOS cascode diode MPB, whose large Vsg left MB1 12 mV over
   saturation at slow_hot. MPB and MPC are 0.525 um wide. MB1 keeps 21 mV
   and the loads MLA, MLB, M5 and M6 at least 22 mV, since the two share
   one Vsd budget at slow_hot.

Output sink in triode at rest
   The op bench reads M7 and M8 40 to 65 mV under saturation at every
   corner and M7C 49 mV under at fast. Vcn holds the sink's Vds near 0.07 V
   for the swing of large pulses, and M7's Vds and M7C's add up to
   Vgs(M7), 0.17 V at fast. An MNC of 3 um clears M8 but doubles the INL at
   fast and leaves M7C 120 mV in triode, so Vcn was kept.

Output noise not reached by a pole inside the OTA
   With Cout's 24 pF of MIM gone, an output mirror of 1:4 with 3 pF of MIM at
   out gave an ENC of 610 e- at typical, and 20 pF of PMOS capacitance on
   the mirror gates ga and gb with 3 pF at out about 728 e- (scratch decks,
   extracted core). The output devices M5 to M8 inject their noise at out
   itself, so only capacitance on out limits its band. Cout is now about
   24 pF of thin-oxide MOS capacitance, MCA and MCB of 48 pF each in series
   from out to vss, and the ENC is 464 e- at typical.

Gate current on the floating node of the series capacitors
   With vq held from vdd by 98 kOhm of rhigh, 1.2 uA of gate current from
   MCA and MCB pulled vq 117 mV under vdd at typical. RQ is about 20 kOhm,
   which leaves 37 mV at typical and 150 mV at fast, with vq still
   following vdd only below about 80 kHz.

Supply through the mirror loads into the summing node
   On its own vdd the shaper gave -25.5 to -27.4 dB from vdd to out - bl in
   the shaping band (scratch decks with the shaper's vdd pins split). ga and
   gb, the diode nodes of MLA and MLB, follow vdd, the Cgd of MIN carries
   ga into vg, and Rsh || Csh turns that current into out. MIN and MIP now
   work under the cascodes MINC and MIPC on vcas, a diode MCD above tail
   across RD. With the loads at W/L 40 MIN kept only 24 mV of Vds at
   slow_hot, so MLA, MLB, M5 and M6 are twice as wide, and MLAC and MLBC
   half as wide to keep MLA saturated. MIN and MIP are still 29 mV in
   triode at slow_hot and MLAC and MLBC 27 mV at fast.

Supply into the series capacitors' gate line
   With the summing-node path gone, vdd reached vq through the 20 kOhm RQ
   above its 80 kHz corner and out through MCA, and the channel gave
   -28.4 dB at fast (psrr bench). RQ is split into two 10 kOhm halves with
   MCQ, about 20 pF of thin-oxide NMOS, on their middle node vr.

CSA
---

Vx and Vy reference currents of 18.7 and 14.4 uA
   The reference mirrors at L = 0.5 um sat at 0.15 V against 0.9 V of Vds on
   their copies. Cascodes gated from the reference cascode (MRXC, MRYC) hold
   the copies at 10 uA.

M1 at 1.06 mA
   The M5 reference diode was 10 um instead of 8 um. Corrected, then M2 and
   M5 were trimmed so that M1 carries 1.00 to 1.04 mA over the corners.

Folding node 67 mV above Vx at slow
   A long, narrow FVF feedback device (MFBN) needed about 1 V of Vgs and
   pushed its current source MLFN into triode, so M2 left saturation and M1
   fell to 0.66 mA. MFBN is now short and MLFN runs at about 7 uA.

Booster gain of about 6
   The common-source booster devices are short for headroom and have little
   output resistance. The NMOS side got a cascoded load (MLBPC), for a gain
   of about 25. On the PMOS side every longer MBN went into triode, so MBN
   keeps L = 0.13 um, which held the CSA gain to 77.7 dB at slow until the
   noise rework below raised it to 79.7 dB or more.

M2 output conductance of 1.44 mS
   At L = 0.2 um and Vsd = 0.15 V, M2 loaded the folding node heavily. M2 is
   at L = 0.3 um.

M4 in triode at fast
   M4 is 400 um wide for a low saturation voltage, and MFBP is at
   L = 0.18 um so that M4's source stays near Vy at fast.

Phase margin of 44 to 57 degrees with a 4 pF Ccomp
   With Ccomp of 4 pF or 8 pF at csa_out the loop crossed at the PMOS-side
   booster's doublet, where the signal current splits at the folding node,
   and the step overshot by 21 to 25 %. This departs from the Sarpik
   architecture (section Blocks): Ccomp is 0.39 pF. After the noise rework
   below, the loop crosses at 63 to 82 MHz with 71 to 76 degrees of phase
   margin, above the 40 MHz that the architecture aimed at.

Booster noise dominating the ENC
   The first cut gave 1599 e- at typical. The PMOS-side booster (MBN, MFN and
   their loads) put 225 uV of the 251 uV at out - bl, because a noise voltage
   on the folding node drives a current through M2's output conductance of
   about 0.7 mS, so it reaches the input divided by only about 20. MBN and
   MFN now have ten times the area and current (14 fingers of 0.3 um at about
   0.1 mA), their loads are long, degenerated copies of the M2 reference with
   filtered gates, M2 is at L = 0.8 um with Vx at vdd - 0.2 V, and the Vx, Vy,
   M2 and M5 gate filters use 10 pF. The CSA's devices now give about 42 uV
   at out - bl at typical and at slow_hot, from the enc bench's breakdown.

Booster and CSA phase margin of 34 to 38 degrees
   With ten times the booster gm the PMOS-side booster loop crossed at
   76 MHz and both it and the CSA loop lost their margin. CBN (7.5 pF from
   vdd to M3's gate) brings the booster back to 13 to 15 MHz, and the CSA
   loop to 70 to 74 degrees.

MFN out of saturation at typical
   A 20 um FVF feedback device pulled MFN's drain down to 0.49 V. MFBN is
   11 um wide.

MBN headroom lost with wide fingers
   Single wide fingers lose the narrow-width threshold rise, which left MBN
   only 18 to 31 mV of margin. MBN and MFN keep 0.3 um fingers.

M1 current moved by M2's gate leakage
   About 1.3 nA of gate leakage of the wide M2 flows through the 1.5 MOhm
   filter resistor and shifts M2's gate by 2 to 4 mV, which moves M1's
   current by 3 to 5 %. M2 was trimmed with the final filter in place and M1
   carries 0.99 to 1.01 mA. A change of RFP must be followed by a new trim.

Start-up of 612 us at slow
   With 3 MOhm and 15 pF on M2's gate, the gate is held at vdd after the
   supply ramp and decays slowly, so M2 stays off. The filter is 1.5 MOhm
   with 10 pF, which gives 242 us at slow and 136 to 242 us over the
   corners (startup bench in ``signoff run signoff/sarpik.toml``, extracted
   core in the schematic channel).

Bias-tree noise at fast
   Noise from the bias tree entered the new booster loads through ibp. A
   4.5 MOhm rhigh (RLG) filters their gate line.

FVF devices out of saturation
   The FVF node follows vdd through the folding node while the FVF input's
   drain is set from ground by the feedback device's Vgs, so no single size
   keeps every device saturated over the supply range. MFBN is out of
   saturation by 64 to 68 mV at slow and slow_hot, MFN by 210 mV and MFP by
   60 mV at fast, and MFBP by 48 mV at slow_hot. The loops still meet their
   phase margins and the CSA gain is 79.7 to 81.0 dB, but the fix (a level
   shift that tracks vdd between MFN's drain and MFBN's gate) is not made.
   M5 at slow_hot and MLBP at fast also sit 7 mV below their saturation
   voltage.

Reference PMOS wider than the model's range
   M2R, MPC, MRY and MRYC were drawn as single 15 um fingers, beyond the
   10 um a finger that the kit's MOS models cover. Each is now two fingers
   of 7.5 um. That moved the M2 mirror by 4 % (M1 at 0.960 mA at typical),
   so M2's slices were trimmed from 147.2 to 153.2 um, which gives M1 0.988
   to 1.014 mA over the corners.

M4 and M5 short of saturation at fast and slow_hot
   The op bench read M5 7 mV under its saturation voltage at slow_hot and
   M4 8 mV over it at fast. At fast csa_out rests at Vgs(M1), 0.32 V, which
   leaves 34 mV over the two weak-inversion saturation voltages of 0.136
   and 0.150 V. src4 also moved from 24 mV under Vy at slow_hot to 39 mV
   over it at fast, because MFP is in triode at fast and MLFP's current
   follows fp, which follows vdd. M1 is now 175 um wide, which lifts
   csa_out by 30 mV, Vy is 0.19 V (RY 18.7 kOhm) and MFBP is at
   L = 0.22 um. M4 and M5 keep 25 mV at both corners.

Booster load in triode at fast
   MLBP was 7 mV into triode at fast, where ibn less Vgs(MLBPC) left nlb at
   0.14 V. RNC is 22 kOhm, which raises ibn, and MLBPC is 3.5 um wide.
   MLBP keeps 28 mV and MLBPC 22 mV at fast, and M5R, whose drain the same
   resistor sets, 20 mV.

M2R under 20 mV at fast
   M2R had 14 mV at fast. RPC is 21 kOhm, which gives 23 mV, and M1 carries
   0.985 to 1.012 mA over the corners afterwards.

Vy from a resistor does not follow the transistors
   The crossing runs (``doc/crossings.rst``) read M5 6 mV under saturation
   with ss transistors, low-resistance passives, 1.08 V and 85 C, and M4
   8 mV under with ff transistors, high-resistance passives, 1.32 V and
   85 C. src4 follows Vy, which is 10 uA through rppd, while the room that
   M4 and M5 need follows Vgs(M1). See Vy from a divided diode, below.

M5R's level shift in triode
   The op bench read MNC 38, 66 and 112 mV under its saturation voltage at
   typical, slow_hot and fast. Its drain was M5R's gate, so its Vds and
   M5R's added up to Vgs(M5R), 0.21 V at fast, against two saturation
   voltages of about 0.15 V. MNC is now a diode from ibn to na, and ngr
   hangs on RNC (182 kOhm) 0.2 V under ibn, where 22 kOhm at 10 uA put it.
   RNC carries the 1.2 uA of the diode MNS, which MPS returns to ibn from
   the pgr line, so M5R keeps its current within 1.5 %. MNC keeps 72 mV
   and M5R 53 mV at fast, and MLBP and MLBPC keep 29 and 22 mV there. The
   loop through MNC, RNC and M5R has 107 to 111 degrees of phase margin
   (Tian probe on the gate of M5R).

M2R's level shift 16 mV over saturation at fast
   MPC's Vsd and M2R's add up to Vsg(M2R), 0.376 V at fast, and at 15 um
   MPC needed 0.168 V of it. MPC is 28 um with its n-well on vdd. The body
   effect keeps its Vsg, and with it M2R's Vsd and M1's current, while the
   lower density takes its saturation voltage to 0.152 V. MPC keeps 25 mV
   and M2R 30 mV at fast. MRYC follows MPC.

ib_csa_p too low for the bias tree's sink
   ib_csa_p was the foot of RPC, 0.21 V under pgr, so at slow it sat at
   0.33 V, under the 0.48 V that the stacked sink in the bias tree needs
   (see the bias tree). ib_csa_p now draws M2R's current through RPS, 20 mV
   under pgr, and sits at 0.53 V at slow. MPC's gate cgp, MRYC's gate and
   lgp come from a branch of their own, the diode MPD (a copy of M2R) over
   RPC, with MNB and MNBC (copies of M5R and MNC, MNBC narrower) sinking
   10 uA. lgp sits within 6 mV of where it was at every corner.

Vy from a divided diode
   The crossing runs read M5 14.7 and 16.7 mV over saturation with ff and fs
   transistors at 1.08 V and 85 C, -4.3 mV at ``ss_bcs`` and M4 -10.6 mV at
   ``ff_wcs``. Op runs with vyf held by a source showed that with ff
   transistors at 85 C, Vy must be 0.177 to 0.212 V at 1.08 V and 0.147 to
   0.177 V at 1.32 V, because the PMOS-side booster's offset rises by 28 mV
   with the supply, and with ss transistors at 1.08 V and 85 C 0.197 V or
   more. RY was replaced by a 4/4 um NMOS diode on MRY's 10 uA, divided to
   0.84 of its Vgs by RY1 and RY2, from whose tap MNV2 draws a copy of
   (vdd - Vgs) / RV. Vy no longer follows the resistor corner, falls by
   0.12 V a volt of vdd, and M4 and M5 keep 22.3 mV or more at every
   crossing. The higher Vy with ss transistors (0.274 V at slow_hot) takes
   the PMOS-side FVF loop gain there from 11.5 to 7.0 dB and the CSA gain
   from 78.9 to 78.6 dB.

M2 short of saturation with low-resistance passives
   With ss transistors, low-resistance passives, 1.08 V and 85 C the op
   bench reads M2 at 15.8 mV, because Vx's drop is 10 uA through RX and
   falls to 0.186 V with the resistor corner. An RX of 80.3 um in csa_ref
   and the baseline block gives M2 24.0 mV but raises the INL up to 150 fC
   at slow from 0.50 to 0.74 %, because the fold node sits 10 mV lower. Not
   fixed.

M2 held by the drain of M2R
   The entry above was mended by taking Vx from pa, the drain of M2R, through
   RXF, in place of 10 uA through RX. MPC holds M2R just over saturation with
   a Vsg that follows the PMOS process and the temperature, so the fold node
   gives M2 the source-drain voltage of M2R at every resistor corner. M2
   keeps 23.3 mV at ``ss_bcs`` and the least margin of M1 to M5 over the
   crossings is 22.4 mV (M4 at ``ff_wcs``), on the schematic.

Fast supply path uncovered by the cascode over M1
   With M1C over M1 the gain from vdd to out - bl at fast went from -23.8 to
   -12.5 dB (psrr bench, extracted core), while typical, slow and slow_hot
   improved to about -26 dB. At fast MFN sits about 200 mV in triode, so the
   fold node follows vdd by only 0.4 and M2's gds turns the rest into
   current. Before the cascode M1's gds saw the same fold node and cancelled
   part of it. A larger Vx drop at fast pulls MFBN into triode at typical
   and slow.

Reference noise into d1
   A 290 kHz filter on vc1 let the noise of MRV and of the pgr line reach
   d1, where M1's gds (1.27 mS at 0.28 V of Vds) turns it into input noise,
   and the ENC at fast rose from 495 to 538 e-. RC1F of 1.5 MOhm and CC1F
   in short fingers bring it to 510 to 513 e-. CC1F's gate current then
   pulls vc1 down by 11 mV at fast.

PMOS CBN in accumulation
   A PMOS with its gate on vdd over a well at g3 stays in depletion because
   of its p+ gate and gives 0.32 pF per 100 um2 against 1.0 to 1.2 in
   inversion. CBN is a PMOS in inversion, gate on g3, source, drain and well
   on vdd.

d1 too low from 20 kOhm
   Setting d1 at 0.2 V from 20 kOhm at 10 uA would have left M1 22 mV at
   fast, where its Vdsat peaks (0.158 V, hot). With 24 kOhm, and the single
   narrow finger of MC1R having more Vgs than M1C, d1 sits at 0.27 to
   0.30 V.

Cascode gain below the estimate
   At 0.28 V of Vds M1 has twice the gds (1.27 mS) and 40 mV more Vgs than
   at 0.98 V, so the cascode at L = 0.13 um gains about 20 dB, not 28. M1C
   at L = 0.3 um takes the CSA's own supply path at slow_hot from -29.3 to
   -33.4 dB but cannot share M1's finger pitch, so it was not kept. The
   higher rest of csa_out also takes room under the fold node: the INL up
   to 150 fC at slow rises from 0.51 to 1.13 % in the sign-off run, which no
   row holds at slow.

FVF input in triode at fast
   At fast the FVF's node fa was Vgs(MFBN), fixed to ground, while xn
   followed vdd under vxf, so MFN sat about 200 mV in triode and the fold
   node followed vdd by only 0.4, which M2's gds turned into current. The
   FVF is folded: MLS holds fa one Vsg above xn and drives fg, MFBN's gate,
   with MSK as its sink. The CSA's own supply path went from -13.2 to
   -34.0 dB at fast (scratch decks with the CSA's vdd alone).

FVF stuck at power-up
   With MLS gated from xn, a fold node at vdd held xn high through MBN, MLS
   stayed off, MSK held fg at 0 and MFBN never turned on, so the startup
   bench at slow never settled (csa_out stuck at 12 mV). MST from fa to fg,
   gated by the lagging lgp, frees it. A weak MST (16 or 40 um at 1 um)
   freed it late in one regenerative step and ngspice stopped with
   'timestep too small', so MST is 80 um.

Hidden cancellation at typical
   While the fold node followed vdd by only 0.9, M2's supply current
   cancelled part of M1's through d1. Once the fold node followed vxf, the
   CSA's path at typical went from -38 to -26 dB, carried by vc1, which the
   Cgd of M1C pulls above RC1F's corner. CC1F went from 1.2 to 4.8 pF of
   thin oxide, and then to about 11 pF of thick oxide, because the thin
   oxide's gate current held vc1 38 mV under vc1t at fast.

Magic cell-name collision
   Magic names a generated cell by a short hash of its parameters, and MSK
   at 8 um in two fingers got the same name as MLBP. The second cell
   silently redrew the first, and LVS reported vss shorted to ngr. The
   device primitive of ``layout/draw.tcl`` now stops on a reused name with
   other sizes, and MSK is drawn as four 4 um fingers.

Bias tree
---------

PMOS diode too dense for the cascode at slow
   The op bench gave MN1C 8 mV at slow, under pb, which sits one Vsg(MP0)
   under vdd. MP0 and its copies MP1 to MP3 have four fingers (40 um), and
   MN1C keeps 69 mV.

ib_csa_p cascode in triode at slow
   MN2C is 108 mV into triode at slow and 80 mV at slow_hot, because
   ib_csa_p sits at 0.33 V, RPC's 0.2 V under Vsg(M2R) from vdd, while the
   stacked cascode diode holds MN2's drain near one Vgs. Not fixed.
   ib_csa_p is 2 % low at slow.

ib_csa_p cascode held at slow
   With ib_csa_p 20 mV under pgr (see the CSA entry), the op bench gives
   MN2C 75 mV at slow and 121 mV at slow_hot, and ib_csa_p is 10.06 uA at
   slow, where it was 9.87 uA. M1 follows it and carries 1.001 to
   1.018 mA over the corners, against 0.985 to 1.012 mA before, the most
   at slow_hot.

Filter capacitors
-----------------

A p+ gate PMOS does not accumulate near a rail
   With its well on vxf and its gate on vdd, a PMOS capacitor stays in
   depletion at 2.6 fF/um2 against 12 in inversion, because its p+ gate
   accumulates the well only above about 0.9 V. No MOS device reaches
   inversion or accumulation 0.2 V from a rail, so the four csa_ref lines
   use thick-oxide PMOS in depletion at 1.6 to 1.75 fF/um2, which varies
   least over the corners and saves no area against the MIM it replaced.

A well on the filtered node hangs capacitance on vss
   With the well on pg or vxf, the n-well junction puts about 5 % of the
   capacitance from the line to vss and breaks its vdd reference, which on
   pg gives a supply gain comparable to M1's own path. For vdd lines the
   gate is on the line and the well on vdd.

The kit's varactor broke the simulations
   The xschem symbol of sg13_hv_svaricap netlists its pins in another order
   than its subcircuit, so the symbol's bn pin is the well. With 70 to 94
   instances the operating point stopped converging and the transient's own
   start left the channel in a wrong state, and with the well off vss its
   diode stopped transients with 'timestep too small'. No varactor is used.

Long MOS capacitors cost ENC
   With gate lengths of 10 and 40 um the induced gate noise and the well and
   gate resistance put 19 to 28 uV each on bl and pg, and the ENC reached
   552 to 599 e- at typical and 708 to 723 e- at slow_hot. Short channels
   (0.5 um NMOS on bl, 2 um on pg, 4 um on the other csa_ref lines) bring
   the channel back to 476 e- at typical.

Thin-oxide gate current on bl
   The thin-oxide NMOS on bl draws 7.5 nA at fast and moves bl by 1.1 mV.
   It was kept, because undershoot_small at fast stays at 0.145 % and the
   capacitors without gate current were noisier or did not converge.

Integration
-----------

bl 1.7 to 4.3 mV below the CSA's input
   When the CSA's Vx moved to vdd - 0.2 V, the baseline block's own copy of
   Vx kept its 15 kOhm resistor, so the replica finger ran at a 50 mV higher
   drain voltage and, through DIBL, a lower Vgs. Its resistor is now 20 kOhm
   like the CSA's. With the trim above, the CSA's input sits within 0.1 mV
   of bl at typical and slow, 0.9 mV at slow_hot and 2.9 mV at fast, where
   the folding node itself sits below Vx (see the FVF entry).

Benches
-------

Held-input check too tight at slow
   The first operating-point check of the model bench's held-input deck
   asked csa_out to come back within 50 mV of its closed-loop rest, and the
   sign-off run stopped there at slow with csa_out 142 mV high. The
   operating point holds in only to about 60 uV, and the open-loop gain
   turns that into up to 0.15 V at csa_out. The check now asks for bl at
   rest and csa_out within a full-scale swing (0.2 V) of its rest.

CI's CPU time read as zero
   The first CPU-time line of ``.ci/run`` ran ``times`` in a pipeline, whose
   subshell has no children, and printed 0.0 CPU-minutes. ``times`` now
   writes to a file in the running shell.

Stale figures from side-by-side sims
   Two ``signoff sim`` runs of ``signoff/sarpik.toml`` started side by side
   without their own ``--out`` folders (op beside csa_gain) printed the
   first release's operating point. Run alone, op printed the new one. Every
   sim now gets its own folder.

Delivered charge off by up to 1.7 %
   The first channel bench integrated the current of the test source over
   each edge. With gear integration the sampled currents do not sum exactly
   to C times the step, so the charges scattered by -1.7 to +0.9 % and
   polluted the INL. Ctest is now measured by its admittance into the
   virtual ground at 1 kHz at each corner, and each charge is that
   capacitance times the source's step. The wire load on cal, which would
   add to that admittance without reaching the input, is left out of the
   top level, because the pulse source drives it without changing the
   charge.

Peaks 0.6 to 1 % high with the default error control
   With reltol = 1e-4 the error allowed on a node is set by its 0.4 V level,
   so a pulse of a few millivolts was integrated loosely, and the peaks
   depended on the maximum step (a 1 fC peak of 1.016 mV with a 20 ns step
   against 0.986 mV with 5 ns and a tighter tolerance). The channel and ENC
   transients now run with reltol = 1e-5 and trtol = 1. With a 50 ns
   maximum step the channel bench then gives the same peaks at typical as a
   run held to 5 ns.

PMOS operating point read with the wrong sign
   The first op bench turned every PMOS margin round and read M2, M3 and
   the PMOS loads deep in triode. PSP prints a PMOS's vds and vdss as
   source-to-drain values, so the bench now compares their magnitudes.

Extracted fingers not found
   On the extracted core the op bench found 13 of M1's 26 fingers and no
   MFBP at all, because the extractor names drain and source from either
   strip of each finger. The finder now accepts both orders, and finds
   every finger.

Loop probe run stopped on a singular matrix
   At ``ss_bcs`` the loops bench stopped at the PMOS-side FVF loop, where
   ngspice reported a singular matrix at lgp. The probe run rested at the
   same operating point as the op bench, to four digits on every node
   compared, and its data gave 117.1 degrees. ngspice gives up its plain
   Newton start for gmin stepping in the op deck and the other probe decks
   at that corner, and with the probe in the netlist that start hit the
   singular matrix before gmin stepping converged, which the bench took for
   a failed run. The probe decks skip the plain start (``noopiter``) and
   stop when csa_out or in sits more than 20 mV from bl, as the op bench
   does.

Drawn core
----------

Guard rings shared between neighbours
   Devices placed so that their guard rings coincided gave 670 errors in
   the kit's DRC (Cnt.b, CntB, pSD), because the contacts of two generated
   rings do not line up. Neighbouring rings now stand 0.5 um apart, and
   their wells still merge.

Source and drain strips too close to the gate bars
   With the generator's default gate contact distance, the Metal2 strips of
   every finger wider than about 1 um came within 0.15 um of the Metal2
   gate bars (M2.b, 260 errors on the sizes of the core). The gate contacts
   are drawn 0.36 um from the gate instead of 0.22 um.

Narrow fingers below the minimum metal area
   The 0.3 um fingers of MBN and MFN, the 0.5 um fingers of MBP and MFP,
   Mf and MFBP leave source and drain pads of 0.06 um2 on Metal1 and
   Metal2 (M1.d, M2.d), and MFBP's widened diffusion ends came within
   0.21 um of its guard ring. Narrow devices get their gate contacts 0.9 um
   out, their strips are extended to 1.2 um on Metal2 and 0.4 um on Metal1,
   and MFBP's ring is moved out.

Wide Metal1 beside a gate bar
   A Metal1 rail merged with the guard ring of M1 made the ring a wide line,
   whose spacing rule (M1.e) its own gate bar, 0.185 um away, breaks. The
   rail stands apart and is tied to the rings by 0.2 um stubs.

Input dummies on the input
   Dummy fingers drawn as the end fingers of one 27-finger device had their
   gates on in, so LVS counted two extra devices and the input carried
   their gate capacitance. M1 now has an even number of fingers, so that
   both of its end strips are vss, its gate contacts only at the bottom, and
   a separate dummy finger inside its ring at each end, with its gate
   contact at the top tied to the ring. The dummies are shorted to vss and
   LVS drops them.

fold shorted to vss
   The first LVS run found fold and vss joined, because the last strip of
   M1 was listed on both bands. Found by LVS, mended in the strip lists.

Widths taken from the sheet as integers
   The script reads each device's size from the schematic netlist. Tcl
   divided w=1u by ng=2 as integers, so MBP and MFP were drawn 0 um wide
   and M1 6 um instead of 6.73 um a finger. The division is now in floating
   point.

MIM plate above the generator's limit
   The kit's MIM generator draws plates of at most 30 um, and CBN was one
   70.7 um plate. CBN is six 28.7 um plates in the schematic and the layout.

rppd without EXTBlock
   Magic writes rppd without its EXTBlock layer, which the kit's LVS needs.
   ``layout/extblock.py`` adds it to the GDS that Magic writes.

Model
-----

CSA model 2.5 % high in the shaper band
   The first CSA model was an ideal voltage source behind a single pole.
   Above 1/(2 pi R0 C0), near 2.7 MHz, C0 hides behind R0 and the folded
   cascode drives 15 kOhm, so its open-loop gain falls to about gm R0 = 230
   and the closed-loop charge gain drops by about 4 % between 0.5 and
   10 MHz. The model kept its full gain, and its peak at 50 fC read 4.1 %
   above the transistors' at typical. The CSA is now gm into rout and cout,
   fitted by linear least squares on the loaded open-loop sweep with the
   model's own loads, and the error is 1.25 %.

Held-input sweep jumps between solutions
   A DC sweep of in held by a source, meant to give the swing, jumped
   between solutions below rest and took 4.5 minutes. The swing is taken
   from 1 pC of each sign through a 2 pF bench capacitor.

Feedback MOS current still rising at 0.3 V
   In the signal direction Mf carries 2.5 nA at 0.13 V and 3.1 nA at 0.34 V
   at typical, so a fit of I_sat (1 - exp(-V/Ut)) over the whole sweep gave
   Ut of 45 mV. The fit keeps the signal range, V below 0.3 V, and gives an
   effective Ut of 35 mV, above kT/q, with I_sat 2.69 nA.

Input capacitance from two rise times came out negative
   The 10 to 90 % rise of csa_out at 5 and 10 pF was meant to give the
   unity-gain frequency and the input capacitance of a single pole. The
   5 ns source edge takes most of the rise at 5 pF and the closed loop is
   not one pole, so the input capacitance came out at -2.4 pF. The rise is
   now only compared, model against transistors, at 50 fC.

Shaper fitted over its whole tail read 1.5 % high at the peak
   The transistor shaper's step response falls faster than three real
   poles between 300 and 600 ns, so a fit over 1.5 us traded peak for tail.
   The fit runs over the first 300 ns after the step, which holds the peak.

Soft swing with limexp
   ln(1 + limexp(u)) turns linear beyond limexp's knee, so the difference
   of two such terms fell to zero and the CSA model rested at its floor.
   The soft limits use max(u, 0) + ln(1 + exp(-abs(u))). OpenVAF also rejects
   floor as a parameter name and limexp inside a condition.

Model ceiling at the wrong level
   Clamped at the level that 1 pC reaches (1.165 V at typical), the CSA
   model kept full pulses where the transistors lose 20 % near 0.98 V.
   Clamped at the held-in sweep's 1 % gain point (0.940 V at typical,
   0.846 V at slow), it compresses too early, and at slow its INL at 150 fC
   is -14.8 % against -1.87 %. Not fixed; design review case 28.

Model operating point singular from zero
   With the source term of Mf, the first Newton step from zero volts is
   singular at in, because the term starts near exp(17). The model deck
   sets a nodeset at the rest level of in.

Supply reaching out in the shaper band
   out - bl follows vdd at -9 to -11 dB near 2 MHz at three corners,
   because the fold node follows vxf and M1's output conductance turns
   that into current. Not fixed; design review case 26.

Documents
---------

Mean input current up to Mf's saturation current
   The datasheet said that rate times charge plus leakage need only stay
   below Mf's saturation current (2.17 nA at slow, model). A run outside
   the project's benches (extracted core in the schematic channel, slow,
   a DC current drawn from in, single charges of 1 to 100 fC) gave a peak
   INL of 0.048 % with no leakage, 0.175 % at 1.5 nA and 4.19 % at 2 nA,
   where csa_out rests at 0.717 V against 0.581 V and 100 fC peaks at
   80.3 mV against 91.4 mV. Mf's current law saturates, so csa_out's rest
   climbs steeply just below that current. The datasheet now calls it an
   upper bound and says what 2 nA does at slow.

Test step of no stated sign
   The port tables said that cal "steps up to 0.75 V". Charge through
   Ctest takes the step's sign, so a rising step injects holes and out
   rises from bl. They now say that a falling step injects electrons, as
   the benches apply it.
