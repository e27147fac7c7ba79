Design review
=============

The channel's plan (Sarpik architecture) was reviewed against the Sarpik
specification before any design work, by working concrete cases through it by
hand. A second reading of both documents later added cases 12 to 14, and a
review of the landed channel, read from the model's own operating point of
every MOS, added cases 15 to 23. Cases 24 to 28 were met while building the
behavioural model and the datasheet. Cases 29 to 38 come from the review of
the first release for a multichannel chip and from the second phase of the
plan (Design review of the Sarpik plan, section "Review of the second
phase"), where its case 20 is case 29 here; its cases 21 to 25 concern the
drawn channel and the converter and are taken up when those are built.
Every case below names the bench and row of ``signoff/sarpik.toml``, or
the ``make datasheet`` bench, that covers it, or says that none does, and
CI runs each of those benches at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Above the shaping band the shaper's noise gain is 1, so the OTA's
       wideband noise reaches out up to its unity-gain frequency. With only
       the 1 pF load that is 460 to 630 e- on its own, and the total misses
       600 e-.
     - serious
     - Cout at out band-limits the OTA's noise. It was 24 pF of cap_cmim
       in four plates, and is now about 24 pF of MOS capacitance (MCA and
       MCB in series, case 29), because a pole inside the OTA does not
       reach the noise of the output devices.
     - ``enc`` bench, row ``enc``, integrating to 5 GHz, well past 10 times
       the OTA's unity-gain frequency
   * - 2
     - Three noise terms were low. Rsh gives 234 e-, M2 at 1.1 mA in weak
       inversion gives full shot noise (M2 and M5 together about 180 e-), and
       the gate of M2, fed from a diode at a ratio above 50, would add about
       1800 e- unfiltered.
     - serious
     - Noise budget corrected. The gates of M2 and M5 are RC-filtered below
       50 kHz inside ``csa``.
     - ``enc`` bench, rows ``enc`` and ``enc_typical``
   * - 3
     - A 40 uA current-mirror OTA has a loop gain of only about 7 against
       Rsh, so the peak falls to 0.75 to 0.85 mV/fC and the peaking time
       stretches at slow.
     - serious
     - The shaper's OTA runs 317 uA in its tail with unity mirrors and a Gm
       near 4 mS, and the time constants were shortened to about 60 ns so
       that the channel's peaking time spans 71 to 103 ns.
     - ``channel`` bench, rows ``gain_typical``, ``gain`` and ``peaking``
   * - 4
     - Above 1.8 MHz C0 hides behind R0, so csa_out carries only about
       0.7 pF. The CSA loop then crosses at 170 to 260 MHz, near the pole of
       the folding node of the wide M2, with 20 to 54 degrees of margin.
     - serious
     - Not as planned: a 4 pF Ccomp put the crossover on the PMOS-side
       booster's doublet and cost phase (see the design failures). Ccomp is
       0.39 pF, the booster is slowed by 7.5 pF on M3's gate, and the loop
       crosses at 63 to 82 MHz with 71 to 76 degrees, the folding node
       included.
     - ``loops`` bench, rows ``csa_pm``, ``boost_n_pm`` and ``boost_p_pm``
   * - 5
     - At fast, bl follows Vgs(M1) down to about 0.3 V and out at 100 fC
       reaches 0.2 V, below a cascoded sink's floor at 85 C, while M4 keeps
       only 0.12 to 0.17 V.
     - serious
     - M1 at L = 0.13 um, so bl spans 0.32 V (fast) to 0.52 V (slow). M4's
       source is held at 0.15 V with M4 in weak inversion, and the shaper's
       output sink is a low-voltage cascode.
     - ``channel`` bench (``inl``, ``gain``) and ``csa_gain`` at fast; the
       crossing runs, not yet made, are listed in ``signoff/pending``
   * - 6
     - An FVF used as a follower on a cascode source cannot sense a node near
       vdd at fast. The follower leaves saturation, the PMOS booster drives
       M3's gate to vdd and csa_out falls to the floor.
     - serious
     - Reference-driven boosters: the common-source device's gate on the
       cascode source, its source on the FVF node, and the FVF's matched
       input on Vx or Vy. Long cascodes and short common-source devices.
       The common-source devices and the cascodes stay saturated at every
       corner, but some FVF devices leave saturation at the extremes of the
       supply range (listed in the design failures).
     - ``csa_gain`` and ``loops`` (``boost_*`` and ``fvf_*`` rows) at every
       corner; ``startup`` starts the boosters from railed states
   * - 7
     - Mf saturates near 2.6 nA, so csa_out slews at 5.2 mV/us. After power-up
       it needs 100 to 190 us to reach its DC level, and a start-up figure
       taken on out alone misses this because C0 and Rpz cancel.
     - serious
     - The start-up figure is taken on csa_out and out, against 500 us.
       Channel pulses are 60 us or more apart.
     - ``startup`` bench, row ``startup``
   * - 8
     - A planted fault of 7 copies of Mf in Rpz moves the tail by only 0.08 %
       of the peak at 100 fC, and 0.7 % for small pulses, so no row would
       catch it.
     - serious
     - The circuit fault draws Rpz's gates on vdd instead of vfb. The
       undershoot bench also prints the undershoot after 2 fC, where the
       pole-zero match shows.
     - ``[[fault]]`` ``tests/faults/rpz_gate_on_vdd.patch`` with
       ``fails = "spec:tail"``
   * - 9
     - With 100 fF of Ctest, 150 fC needs a 1.5 V step, above the supply.
     - minor
     - Ctest of 200 fF, so 150 fC needs 0.75 V.
     - ``channel`` bench
   * - 10
     - The first block diagram joined in to the bl line, which would absorb
       the signal charge.
     - minor
     - in connects only to the strip, Ctest, M1, Cf and Mf.
     - the netlist of ``top/sarpik.sp``, read in full
   * - 11
     - CPU time stays near 15 minutes only if long transients keep a coarse
       step between pulses.
     - minor
     - The channel transient tightens the error control (reltol 1e-5,
       trtol 1) and lets the step grow to 50 ns between pulses, with the PWL
       corners of the test source forcing fine steps at each edge. At
       typical it gives the same peaks, to the printed precision, as a run
       held to 5 ns, in a twelfth of its time.
     - CI time printed by ``.ci/run``
   * - 12
     - Ctest is a kit capacitor and follows the cap corner, as Cf does. Taking
       the charge as step times 200 fF misstates it by the corner's 10 %:
       ENC reads low where capacitance is high, the true 100 fC is never
       reached where it is low, and the gain rows cannot see Cf's spread.
     - serious
     - Each bench measures Ctest at its corner by its admittance into the
       virtual ground at 1 kHz. The channel and undershoot benches scale
       their steps so that each delivers its named charge, and gain, INL
       and ENC are computed from the charge delivered (Ctest times the
       step). Integrating the source current was tried first and scattered
       by up to 1.7 % under gear integration.
     - ``channel`` bench (``gain``, ``inl``), ``undershoot`` and ``enc``
   * - 13
     - The ENC row is judged on the schematic core while the specification
       asks for the extracted core, so a layout that adds input capacitance
       would pass unseen.
     - serious
     - The enc row stays in ``signoff/sarpik.toml``. The core has its
       layout key there with ``parasitics = "c"``, so every bench of that
       configuration, enc included, simulates the extracted core inside the
       schematic channel. ``signoff/csa.toml`` adds DRC, LVS and the
       csa_gain row on the extracted core.
     - ``enc`` bench, rows ``enc`` and ``enc_typical``; ``signoff/csa.toml``
   * - 14
     - A start-up figure taken against each node's own final value passes a
       channel that comes to rest in a wrong state, with csa_out at a rail.
     - serious
     - The start-up bench solves the operating point at full supply first,
       checks that it is a working channel (csa_out and out within 20 mV of
       bl), and measures settling against it. A record that ends outside the
       1 mV band fails.
     - ``startup`` bench, row ``startup``
   * - 15
     - M5 sits at the edge of saturation (25 mV over vdsat at typical, 7 to
       14 mV short at slow_hot and at ff and fs with 1.08 V and 85 C), with
       src4 at 0.135 to 0.141 V, and M4 keeps 8 mV at fast, where csa_out
       rests at 0.32 V.
     - serious
     - M1 is 175 um wide, which lifts csa_out by 30 mV at fast, Vy is
       0.19 V and MFBP is at L = 0.22 um, which brings src4 back to Vy. M1 to
       M5 keep at least 25 mV at every corner of the locked limits. Four
       crossings still miss 20 mV (``doc/crossings.rst``), which
       ``signoff/pending`` lists.
     - ``op`` bench, row ``csa_op_margin``; ``make crossings``
   * - 16
     - The NMOS-side FVF's shunt device MFBN is in triode at slow and
       slow_hot, and its input device MFN at fast, because Vx follows vdd.
     - moderate
     - Left as is, because no size keeps every FVF device saturated over
       the supply range. Each is listed with its margin and the loop gain it
       costs in the README's operating-point table.
     - ``op`` bench; ``loops`` rows ``fvf_n_pm`` and ``fvf_p_pm``;
       ``csa_gain``
   * - 17
     - The shaper's output sink (M7, M8, M7C) is in triode by about 50 mV at
       fast.
     - moderate
     - Left as is: clearing it raises the shaper's loop gain but doubles the
       INL at fast. Listed with its effect in the README's operating-point
       table.
     - ``op`` bench; ``channel`` rows ``inl`` and ``gain``
   * - 18
     - The booster pairs (MBN against MFN, MBP against MFP) have 5 to 8 mV
       of offset sigma for their areas, which moves the cascode sources, so
       the CSA gain's margin under mismatch is unknown.
     - serious
     - Row ``csa_gain_mismatch`` holds the gain at 75 dB over 30 fixed-seed
       samples at typical and at fast. The pairs are drawn common-centroid.
     - ``csa_gain`` bench, row ``csa_gain_mismatch``
   * - 19
     - No row holds the undershoot after 2 fC, which under mismatch reaches
       1.19 %, while small pulses are most of a spectrum.
     - serious
     - Rows ``undershoot_small`` (every corner) and
       ``undershoot_small_mismatch`` (30 samples) hold it at 2 %. A Rpz of
       seven Mf copies moves it by 0.29 to 0.31 % of the peak, against 0.05
       to 0.07 % after 100 fC (``doc/crossings.rst``), so it is a pole-zero
       figure.
     - ``undershoot`` bench, rows ``undershoot_small`` and
       ``undershoot_small_mismatch``
   * - 20
     - The ENC code can pass on bad input: ``pulses::average`` divides by
       the whole window when the window starts before the record,
       ``enc::electrons`` takes the absolute value of the amplitude, and an
       all-zero spectrum gives an ENC of 0.
     - serious
     - The pulse measures fail when their window is not inside the record,
       ``enc::electrons`` requires a positive peak and charge,
       ``enc::rms`` fails on a zero or non-finite integral, and
       ``enc::read_spectrum`` requires its column.
     - tcltest cases in ``measure/pulses.test`` and ``measure/enc.test``
   * - 21
     - The Tian test's loop draws no current at the break, so the injection
       run, the injector's direction and the sign of the probe current
       never reach the result.
     - serious
     - The test cell carries 20 kOhm and 0.5 pF on the load side of the
       break, and the loaded closed form is checked; a reversed injector or
       probe sign now fails it. A pure-Tcl case checks the loop-gain formula
       on a bilateral loop with a known answer.
     - ``measure/tian.test`` cases ``tian-ngspice`` and ``tian-bilateral``
   * - 22
     - The extracted core renumbers its devices and writes one device a
       finger, so break points and operating-point queries by instance name
       find nothing, or one finger of many.
     - serious
     - The loop and op benches find each device by its model and the nets
       on its terminals. Every finger on the same nets, bulk and length is
       taken as part of one device, and a pattern that matches none, or
       devices of different length or bulk, fails.
     - ``loops`` and ``op`` benches; ``measure/netlist.test``
   * - 23
     - Mirror and reference devices of csa_ref, the baseline block and the
       bias tree (MNC, MPC, MN1C, MN3C, MPREF, MN2C) sit in triode at some
       corner, because two devices of a self-biased stack share one Vgs.
     - moderate
     - MNC is a diode with its own resistor-biased gate line, MPC sits in an
       n-well on vdd, the baseline's NMOS mirror runs at W/L 20 with a
       resistor-set gate line, and ib_csa_p draws through RPS. Each keeps at
       least 22 mV at every corner of the locked limits. The two new local
       loops have their own rows.
     - ``op`` bench; ``loops`` rows ``ngr_ref_pm`` and ``bl_mirror_pm``
   * - 24
     - A CSA model that is an ideal voltage source behind one pole keeps
       its full gain when C0 hides behind R0 above 2.7 MHz. The folded
       cascode then drives 15 kOhm, its open-loop gain falls to about 230
       and its charge gain drops by about 4 % in the shaper's band, so the
       model read 4.1 % high at 50 fC.
     - serious
     - The CSA model is gm into rout and cout, with Cf, Mf and the
       pole-zero network as its load, fitted on the loaded open-loop sweep.
     - ``model`` bench, rows ``model_match`` and ``model_gain_typical``
   * - 25
     - Mf's current in the signal direction keeps rising with V (2.5 nA at
       0.13 V, 3.1 nA at 0.34 V at typical), so no single pair of I_sat and
       Ut fits the whole sweep.
     - moderate
     - I_sat and an effective Ut are fitted over the signal range, V below
       0.3 V. Pile-up near the current limit is checked against the
       transistors.
     - ``model`` bench figures ``mf_isat_na`` and ``mf_ut_mv``;
       ``make model-check``
   * - 26
     - The supply reaches out - bl in the shaper's band: at 2 to 2.5 MHz
       the rejection is only 9 to 11 dB at typical, slow and slow_hot, and a
       10 mV supply step gives 2.3 mV at out, the size of a 2.3 fC pulse.
       The fold node is regulated to vxf, which follows vdd, so fold moves
       by 0.88 of vdd, and M1 at L = 0.13 um (gds 0.65 mS against gm
       15.6 mS) draws 0.57 mA/V more. That is an input offset of 0.035 of
       vdd, which the baseline replica follows below 100 kHz, while in the
       band the noise gain 1 + Cdet/Cf lifts it to 0.46 of vdd at csa_out.
       At fast MFN leaves saturation, fold follows vdd by only 0.37 and the
       rejection is 23.5 dB.
     - moderate
     - Mended in the second phase (case 30): a cascode M1C over M1, with
       the same over the baseline replica. Returning 30 % of the vxf filter
       capacitance to vss instead of vdd had been tried on a copy and gave
       17 to 24 dB, with the best share moving from corner to corner.
     - ``psrr`` bench, rows ``psrr_band`` and ``psrr_step``
   * - 27
     - After 1 pC (ten times full scale), out is back within 1 mV in
       0.6 us, but csa_out stays at its ceiling until Mf has carried the
       charge away, about 180 us. A 10 fC pulse 50 us after the overload
       has only 26 to 43 % of its normal height.
     - moderate
     - None: the recovery is set by Mf's current, which also sets the
       decay. The datasheet gives the recovery time.
     - ``make datasheet``, bench ``ds_overload``
   * - 28
     - The transistors' csa_out compresses well below the level that an
       overload reaches (1.165 V at typical), so a model clamped there kept
       full pulses where the transistors lose 20 % near 0.98 V. Clamped at
       the held-in sweep's 1 % gain point instead (0.940 V at typical,
       0.846 V at slow), the model compresses too early: at slow its INL at
       150 fC is -14.8 % against -1.87 %, and under pile-up at 60 kHz its
       mean peak is 42 % of the transistors'.
     - moderate
     - None yet: the model is held to the transistors on the 50 fC peak,
       where it agrees within 1.6 % at every corner. The misses beyond
       100 fC and beyond Mf's current limit are recorded in the model guide.
     - ``make model-check``
   * - 29
     - The channel held 72,720 um2 of cap_cmim (109 pF): csa_ref 26,634,
       the shaper 17,781 (Cout alone 15,977), the baseline block 17,312,
       csa 5,531, pz 2,664 and the bias tree 2,664. The kit's layout rules
       recommend at most 174,800 um2 of MIM on a whole chip (MIM.gR), so
       2.4 channels fit on a chip, which cannot serve a multichannel ASIC.
     - serious
     - Only Cf, C0, Csh, Ctest and Ccomp stay cap_cmim. The filters of
       csa_ref and the reference lines of the baseline block and the bias
       tree are MOS capacitors, thick oxide where gate current through a
       megohm filter would move the line, CBN is a PMOS in inversion, and
       Cout is about 24 pF of thin-oxide MOS capacitance at out, two
       devices in series on a filtered gate line. The channel holds
       5,190 um2 (33 channels under MIM.gR), and the ENC is 441.6 to
       550.4 e- over the corners (``signoff run signoff/sarpik.toml``,
       extracted core in the schematic channel).
     - ``cap_area`` bench, row ``cap_cmim_area``; ``enc`` bench, row
       ``enc``
   * - 30
     - The datasheet gave -9.0 to -10.6 dB from vdd to out - bl in the
       shaping band at typical, slow and slow_hot, and 2.1 to 2.5 mV at
       out - bl for a 10 mV supply step (case 26). Channels that share one
       supply would each see the others' current steps.
     - serious
     - M1C over M1, with its gate vc1 from a ground-referenced, filtered
       diode stack in csa_ref and a matched cascode over the baseline
       replica. The cascode uncovered three more paths, each mended: the
       NMOS-side FVF left saturation at fast, so the fold node followed vdd
       by 0.4 (now folded through MLS, MSK and MST), and the shaper's
       mirror loads carried vdd into its summing node (now under MINC and
       MIPC) and its capacitor gate line into out (now filtered in two
       sections). The channel gives -38.6 to -31.95 dB and 0.086 to
       0.192 mV over the corners (``signoff run signoff/sarpik.toml``).
     - ``psrr`` bench at every corner, rows ``psrr_band`` (at most -30 dB
       from 1 kHz to 20 MHz) and ``psrr_step`` (at most 0.3 mV for a 10 mV
       step with a 1 ns edge)
   * - 31
     - Nothing showed the noise budget, although the device-level totals
       that ngspice prints for the kit's OSDI devices are wrong, and the
       stretch row of 400 e- at typical needs to know where to work.
     - moderate
     - The ``noise_budget`` bench (``make noise``) sums each device's
       generator entries of the noise analysis, checks that they add up in
       quadrature to the total, and prints each block's share and the
       leading devices, on the schematic so that every device keeps its
       name. The datasheet gives the table at typical and slow_hot.
     - ``noise_budget`` bench of ``make datasheet``; tcltest cases in
       ``measure/noisebudget.test``
   * - 32
     - On a fresh clone ``make sim CORNER=slow`` and ``make enc`` stopped
       with no GDS of the core, because those targets built the netlists
       but not the layout and the model that ``signoff/sarpik.toml``
       needs. CI did not see it, because ``make check`` builds everything
       first.
     - moderate
     - Every target that a user types builds the netlists, the model and
       the layout that the benches read, and ``make datasheet`` runs the
       sign-off when its results are missing.
     - ``.ci/run`` runs ``make enc`` on its clean clone before
       ``make check``
   * - 33
     - The model bench's held-input deck and its behavioural deck did not
       check their operating point, so a failed one would pass unflagged
       into gm, rout and cout or into the model's peak.
     - moderate
     - Both stop on a wrong operating point: the held-input deck when bl
       leaves its rest or csa_out leaves a full-scale swing of its
       closed-loop rest (the operating point's tolerance on in times the
       open-loop gain moves csa_out by up to 0.15 V at slow), the
       behavioural deck when in, csa_out or out leave the reference.
     - ``model`` bench, rows ``model_match`` and ``model_gain_typical``
   * - 34
     - With ss transistors and low-resistance passives at 1.08 V and 85 C,
       M2 kept only 15.8 mV over saturation, because Vx's drop was 10 uA
       through rppd and followed the resistor corner.
     - moderate
     - Vx is taken from the drain of M2R, which MPC holds just over
       saturation, so M2 keeps M2R's source-drain voltage at every
       corner. Three attempts are recorded in
       ``doc/attempts/crossing_op_margin.rst``.
     - ``op`` bench at the crossings (``make crossings``), row
       ``csa_op_margin``
   * - 35
     - The datasheet generator was the largest file of the project, and
       ``tcl/`` held measurement procedures, bench scripts, command benches
       and the generator side by side.
     - minor
     - Measurement procedures and their tests are in ``measure/``, the
       scripts that benches run beside the decks in ``benches/``, the
       model check in ``model_check/``, and the datasheet is a template,
       ``datasheet/sarpik.rst.in``, filled by its generator's fields.
     - ``make test``
   * - 36
     - Thin-oxide gate current on filtered lines: on vc1 it held the
       cascode gate 38 mV under its reference at fast, and on bl it draws
       7.5 nA at fast, which moves bl by 1.1 mV.
     - moderate
     - vc1's capacitor is thick oxide. bl keeps thin oxide, because thick
       oxide or a PMOS there was noisier or did not converge; the
       pole-zero rows at fast hold (undershoot after 2 fC 0.139 %).
     - ``undershoot`` bench, rows ``undershoot_small`` and ``tail``
   * - 37
     - M1 under its cascode works at 0.28 V of Vds, where its Vgs is
       about 40 mV higher, so csa_out rests higher and has less room under
       the fold node: the INL up to 150 fC at slow rose from 0.51 to
       1.13 % (``signoff run signoff/sarpik.toml``).
     - minor
     - None: the stretch row on 150 fC is held at typical, where it reads
       0.088 %, and the INL up to 100 fC is at most 0.06 % at every
       corner.
     - ``channel`` bench, rows ``inl`` and ``inl_150fc``
   * - 38
     - CI was to print its CPU time, because the drawn blocks and the
       converter will add runs, and a later machine may have 2 cores.
     - minor
     - ``.ci/run`` prints its wall time and the CPU-minutes of user time
       of every process it waited for.
     - ``.ci/run``
   * - 39
     - The datasheet let the mean input current reach Mf's saturation
       current, but 2 nA of leakage at slow gives 4.19 % INL at 100 fC.
     - moderate
     - The datasheet calls that current an upper bound.
     - None; no bench applies leakage.
