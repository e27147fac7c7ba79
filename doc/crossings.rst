Crossing runs
=============

The locked limits judge the channel at four corners (typical, slow,
slow_hot and fast). The specification's ranges (1.08 to 1.32 V, -40 to
85 C, every process corner, resistors and capacitors at either extreme)
also allow crossings that none of those four is, and the runs below cover
them. Every figure here comes from the schematic netlists with their
estimated wire loads, and none from an extracted layout.

Running them
------------

``crossings/sarpik_crossings.toml`` includes ``signoff/sarpik.toml``, so it
has the same cells, benches and rows, and adds one corner for each crossing.
It is kept out of ``signoff/``, so CI does not run it. You run every
crossing with::

    make crossings

which runs, one at a time, for each crossing C and each bench B::

    signoff sim crossings/sarpik_crossings.toml B --corner C --schematic --samples 0 \
        --out build/crossings/B.C

and exits non-zero when any row is missed. Each run's deck and log stay in
``build/crossings/B.C``. Mismatch is left out (``--samples 0``).

Each block is run through its shortest bench:

* ``op`` (2 s) solves the whole channel's operating point and gives every
  block's saturation margins, the bias tree's included.
* ``csa_gain`` (3 s) is the CSA's open-loop gain.
* ``loops`` (about two minutes) is the only bench of the feedback loops:
  CSA, both boosters, both FVFs, shaper, baseline follower and replica.
* ``undershoot`` (20 s) takes one 100 fC and one 2 fC pulse through the
  pole-zero network, the shaper and the baseline, so it covers the pole-zero
  ratio and the shaper's settling.

The channel, enc and startup benches take several minutes a corner each
and were not run at the crossings.

Crossings
---------

The passives follow the transistors as in the locked corners (high
resistance and capacitance with ss, low with ff, typical with sf and fs),
except for the last three, which set them against the transistors. Each of
those is at its worst supply and temperature, found from the op and
csa_gain benches at both supplies and both temperatures: ss with low
resistance is worst at 1.08 V and 85 C, where Vy and so src4 are lowest
under M5, and ff with high resistance at 1.32 V and 85 C, where src4 is
highest over M4. ff with high resistance at 1.08 V and 85 C gives the
lowest CSA gain and is run as well.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ``ss_1v32_cold``
     - ss
     - 1.32
     - -40
     - high
   * - ``ff_1v08_hot``
     - ff
     - 1.08
     - 85
     - low
   * - ``ff_1v08_cold``
     - ff
     - 1.08
     - -40
     - low
   * - ``sf_1v08_hot``
     - sf
     - 1.08
     - 85
     - typical
   * - ``sf_1v08_cold``
     - sf
     - 1.08
     - -40
     - typical
   * - ``fs_1v08_hot``
     - fs
     - 1.08
     - 85
     - typical
   * - ``fs_1v08_cold``
     - fs
     - 1.08
     - -40
     - typical
   * - ``ss_bcs``
     - ss
     - 1.08
     - 85
     - low
   * - ``ff_wcs``
     - ff
     - 1.32
     - 85
     - high
   * - ``ff_wcs_1v08``
     - ff
     - 1.08
     - 85
     - high

Figures
-------

All from one ``make crossings`` run on the schematic, made before the
reference rework of csa_ref and the baseline block (the next section gives
the run after it). Phase margins are in degrees.

.. list-table::
   :header-rows: 1

   * - Crossing
     - M1 to M5 margin (mV)
     - CSA gain (dB)
     - Undershoot, 100 fC (%)
     - Tail (%)
     - Undershoot, 2 fC (%)
   * - ``ss_1v32_cold``
     - 100.6
     - 81.90
     - 0.034
     - 0.011
     - 0.038
   * - ``ff_1v08_hot``
     - 12.4 (missed)
     - 77.41
     - 0.194
     - 0.016
     - 0.198
   * - ``ff_1v08_cold``
     - 57.6
     - 78.07
     - 0.078
     - 0.020
     - 0.082
   * - ``sf_1v08_hot``
     - 24.3
     - 78.82
     - 0.152
     - 0.013
     - 0.155
   * - ``sf_1v08_cold``
     - 69.7
     - 78.87
     - 0.061
     - 0.017
     - 0.065
   * - ``fs_1v08_hot``
     - 13.5 (missed)
     - 77.52
     - 0.143
     - 0.008
     - 0.151
   * - ``fs_1v08_cold``
     - 62.9
     - 77.82
     - 0.053
     - 0.012
     - 0.060
   * - ``ss_bcs``
     - -6.4 (missed)
     - 78.59
     - 0.260
     - 0.008
     - 0.271
   * - ``ff_wcs``
     - -7.8 (missed)
     - 78.64
     - 0.072
     - 0.014
     - 0.078
   * - ``ff_wcs_1v08``
     - 28.2
     - 76.78
     - 0.097
     - 0.021
     - 0.096

.. list-table::
   :header-rows: 1

   * - Crossing
     - CSA
     - NMOS booster
     - PMOS booster
     - NMOS FVF
     - PMOS FVF
     - Shaper
     - Baseline
     - Replica
   * - ``ss_1v32_cold``
     - 70.0
     - 91.5
     - 89.9
     - 86.5
     - 96.1
     - 85.6
     - 94.5
     - 73.5
   * - ``ff_1v08_hot``
     - 77.9
     - 92.1
     - 89.7
     - 90.3
     - 105.2
     - 88.8
     - 95.7
     - 71.7
   * - ``ff_1v08_cold``
     - 76.4
     - 91.7
     - 89.0
     - 88.2
     - 100.1
     - 84.6
     - 94.5
     - 73.1
   * - ``sf_1v08_hot``
     - 75.4
     - 92.0
     - 88.1
     - 90.0
     - 106.9
     - 90.2
     - 95.5
     - 73.1
   * - ``sf_1v08_cold``
     - 74.0
     - 92.0
     - 88.3
     - 89.7
     - 100.2
     - 85.8
     - 94.6
     - 73.9
   * - ``fs_1v08_hot``
     - 75.9
     - 91.8
     - 92.2
     - 89.3
     - 114.8
     - 90.3
     - 95.5
     - 73.5
   * - ``fs_1v08_cold``
     - 74.5
     - 91.4
     - 91.4
     - 88.1
     - 102.4
     - 85.9
     - 94.6
     - 75.4
   * - ``ss_bcs``
     - 78.6
     - 91.6
     - 87.1
     - 90.3
     - 116.8
     - 90.8
     - 95.4
     - 72.5
   * - ``ff_wcs``
     - 73.0
     - 92.0
     - 93.7
     - 100.0
     - 99.8
     - 88.0
     - 95.7
     - 72.4
   * - ``ff_wcs_1v08``
     - 73.9
     - 92.1
     - 91.5
     - 89.5
     - 106.6
     - 89.4
     - 95.7
     - 73.8


Every loop keeps its phase margin and the CSA gain stays at 76.8 dB or more.
The undershoot and tail rows hold everywhere.

Figures after the reference rework
----------------------------------

A second ``make crossings`` run, on the schematic with the present csa_ref,
baseline and bias sheets, gives these figures. Four runs of that pass were
repeated one at a time with the same command, because the bench code
changed under them while the pass ran (op at ``sf_1v08_hot``, loops at
``ff_1v08_cold``, ``sf_1v08_hot`` and ``ss_bcs``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - M1 to M5 margin (mV)
     - CSA gain (dB)
     - Undershoot, 100 fC (%)
     - Tail (%)
     - Undershoot, 2 fC (%)
   * - ``ss_1v32_cold``
     - 103.2
     - 81.56
     - 0.037
     - 0.014
     - 0.044
   * - ``ff_1v08_hot``
     - 14.7 (missed)
     - 77.38
     - 0.197
     - 0.019
     - 0.203
   * - ``ff_1v08_cold``
     - 58.5
     - 77.78
     - 0.082
     - 0.023
     - 0.082
   * - ``sf_1v08_hot``
     - 26.4
     - 78.76
     - 0.154
     - 0.015
     - 0.155
   * - ``sf_1v08_cold``
     - 71.5
     - 78.55
     - 0.064
     - 0.020
     - 0.065
   * - ``fs_1v08_hot``
     - 16.7 (missed)
     - 77.59
     - 0.144
     - 0.009
     - 0.151
   * - ``fs_1v08_cold``
     - 64.8
     - 77.62
     - 0.055
     - 0.014
     - 0.060
   * - ``ss_bcs``
     - -4.3 (missed)
     - 78.56
     - 0.261
     - 0.009
     - 0.271
   * - ``ff_wcs``
     - -10.6 (missed)
     - 78.58
     - 0.075
     - 0.016
     - 0.078
   * - ``ff_wcs_1v08``
     - 24.9
     - 76.83
     - 0.101
     - 0.025
     - 0.096

Every loop that was measured keeps its phase margin. At ``ss_bcs`` that
pass stopped at the PMOS-side FVF loop, where ngspice reported a singular
matrix at lgp, so the fvf_p, shaper, baseline, replica and the two reference
loops were not measured there (csa 78.9, boost_p 87.1, boost_n 91.6 and
fvf_n 90.0 degrees were). The channel was in its working state in that
probe run. The warning came from ngspice's first plain Newton step, which
it gives up for gmin stepping in every deck of this channel, and the bench
took it for a failed run. The loops bench now skips that step and checks
the channel's rest state in every probe run, and with the same circuit it
measures all ten loops at ``ss_bcs``. The four loops measured before give
the same figures, and fvf_p has 117.1 degrees (see Design failures, section
Benches).

Figures with the divided Vy
---------------------------

Vy is now a divided diode voltage with a supply term (see the next section).
The figures below come from the same commands as ``make crossings``, each run
once, with the loops bench described above.

.. list-table::
   :header-rows: 1

   * - Crossing
     - M1 to M5 margin (mV)
     - CSA gain (dB)
     - Undershoot, 100 fC (%)
     - Tail (%)
     - Undershoot, 2 fC (%)
   * - ``ss_1v32_cold``
     - 111.2
     - 81.27
     - 0.038
     - 0.015
     - 0.044
   * - ``ff_1v08_hot``
     - 31.8
     - 77.33
     - 0.197
     - 0.019
     - 0.203
   * - ``ff_1v08_cold``
     - 69.1
     - 77.52
     - 0.083
     - 0.024
     - 0.082
   * - ``sf_1v08_hot``
     - 47.4
     - 78.49
     - 0.155
     - 0.016
     - 0.155
   * - ``sf_1v08_cold``
     - 80.0
     - 78.07
     - 0.067
     - 0.022
     - 0.065
   * - ``fs_1v08_hot``
     - 43.8
     - 77.52
     - 0.145
     - 0.010
     - 0.151
   * - ``fs_1v08_cold``
     - 75.6
     - 77.33
     - 0.056
     - 0.015
     - 0.060
   * - ``ss_bcs``
     - 15.8 (missed)
     - 78.24
     - 0.261
     - 0.010
     - 0.271
   * - ``ff_wcs``
     - 22.3
     - 78.92
     - 0.074
     - 0.016
     - 0.078
   * - ``ff_wcs_1v08``
     - 30.0
     - 76.85
     - 0.101
     - 0.025
     - 0.096

.. list-table::
   :header-rows: 1

   * - Crossing
     - CSA
     - NMOS booster
     - PMOS booster
     - NMOS FVF
     - PMOS FVF
     - Shaper
     - Baseline
     - Replica
     - M5R reference
     - Baseline mirror
   * - ``ss_1v32_cold``
     - 70.5
     - 91.6
     - 90.2
     - 86.5
     - 95.6
     - 85.6
     - 94.5
     - 72.1
     - 110.4
     - 81.8
   * - ``ff_1v08_hot``
     - 77.8
     - 91.9
     - 89.6
     - 90.4
     - 105.5
     - 88.8
     - 95.7
     - 71.7
     - 107.4
     - 77.8
   * - ``ff_1v08_cold``
     - 76.8
     - 91.8
     - 89.4
     - 88.2
     - 100.7
     - 84.7
     - 94.5
     - 71.9
     - 108.8
     - 78.5
   * - ``sf_1v08_hot``
     - 75.5
     - 92.2
     - 88.4
     - 89.8
     - 111.2
     - 90.2
     - 95.5
     - 72.4
     - 108.3
     - 78.5
   * - ``sf_1v08_cold``
     - 74.6
     - 92.2
     - 88.9
     - 89.7
     - 104.4
     - 85.8
     - 94.6
     - 71.9
     - 109.3
     - 80.6
   * - ``fs_1v08_hot``
     - 76.0
     - 91.6
     - 92.1
     - 89.3
     - 117.3
     - 90.3
     - 95.5
     - 73.1
     - 108.5
     - 78.2
   * - ``fs_1v08_cold``
     - 75.0
     - 91.4
     - 92.0
     - 88.1
     - 106.0
     - 86.0
     - 94.6
     - 73.2
     - 110.3
     - 80.3
   * - ``ss_bcs``
     - 78.4
     - 91.8
     - 87.7
     - 90.0
     - 157.0
     - 90.8
     - 95.4
     - 71.0
     - 107.1
     - 78.6
   * - ``ff_wcs``
     - 72.2
     - 92.0
     - 93.5
     - 100.9
     - 101.7
     - 88.0
     - 95.7
     - 73.0
     - 109.4
     - 77.8
   * - ``ff_wcs_1v08``
     - 73.8
     - 92.0
     - 91.1
     - 89.6
     - 105.2
     - 89.4
     - 95.7
     - 74.0
     - 109.7
     - 78.3

Every loop keeps its phase margin and the CSA gain stays at 76.8 dB or more.
The undershoot and tail rows hold everywhere. Only ``ss_bcs`` still misses
the row ``csa_op_margin``, by M2 (see below).

Rows missed at the crossings
----------------------------

Before Vy was reworked, the row ``csa_op_margin`` (M1 to M5 at least 20 mV
over saturation) was missed at four crossings, by M4 or M5, whose shared
room is set by src4 against the rest level of csa_out:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Device, margin (mV)
     - src4 (V)
     - Vy (V)
     - Vy for 20 mV on M4 and M5 (V)
   * - ``ff_1v08_hot``
     - M5, 14.7
     - 0.163
     - 0.171
     - 0.177 to 0.212
   * - ``fs_1v08_hot``
     - M5, 16.7
     - 0.165
     - 0.190
     - 0.194 to 0.263
   * - ``ss_bcs``
     - M5, -4.3 (M2 16.6)
     - 0.143
     - 0.171
     - 0.197 or more
   * - ``ff_wcs``
     - M4, -10.6
     - 0.224
     - 0.210
     - 0.147 to 0.177

The last column comes from op runs with vyf held by a source, swept in
10 mV steps on a copy of the op deck. With ff transistors at 85 C, csa_out
rests at Vgs(M1), near 0.35 V, and M4 and M5 sit near their weak-inversion
saturation voltage, so src4 has only about 0.17 to 0.20 V. The boosters'
offset of src4 from Vy rises with the supply, because the PMOS-side FVF node
follows vdd, by 28 mV from 1.08 to 1.32 V with ff transistors at 85 C and
from -31 mV (ss, 1.08 V, 85 C) to +19 mV (ff, 1.32 V, 85 C) over the
corners. Vy must therefore be 0.177 to 0.212 V at 1.08 V and 0.147 to
0.177 V at 1.32 V with ff transistors at 85 C. With ss transistors at
1.08 V and 85 C it must be 0.197 V or more. A Vy of 10 uA through rppd
moves 10 % with the resistor corner and does not fall with the supply, so
it met the locked corners only because their resistors follow their
transistors.

Vy now comes from a 4/4 um NMOS diode (MYD) on the 10 uA of MRY, divided by
RY1 and RY2 to 0.84 of its Vgs, less a copy of (vdd - Vgs) / RV that MNV2
draws from the tap. The resistors appear only as ratios, so Vy does not
follow their corner. It falls by 0.12 V for each volt of vdd and follows
the transistors (0.199 V at ``ff_1v08_hot``, 0.170 V at fast, 0.229 V at
typical, 0.274 V at slow_hot). M4 and M5 now keep 22.3 mV or more at every
crossing, the least being M4 at ``ff_wcs``.

``ss_bcs`` is still missed, by M2 at 15.8 mV. M2's source-drain voltage is
Vx's drop, 10 uA through RX in rppd, 0.186 V with low-resistance passives,
where M2 needs 0.19 V with ss transistors at 85 C. A longer RX (80.3 um,
Vx = vdd - 0.21 V, in csa_ref and in the baseline block's copy) gives M2
24.0 mV there, but the fold node then sits 10 mV lower at slow, where M3
needs that room for the 0.3 V step of 150 fC, and the INL up to 150 fC at
slow rises from 0.48 % (0.50 % with the divided Vy alone) to 0.74 %, so it
was not kept. A Vx drop that follows the PMOS process instead of the
resistor corner, in csa_ref and in the baseline block alike, would hold M2
without that cost and is not made.

Pole-zero ratio and the 2 fC undershoot
---------------------------------------

The row ``undershoot_small`` holds the undershoot after 2 fC, where the
ratio of Rpz to Mf shows more than after 100 fC. To show that it is a
pole-zero figure, Rpz was cut from eight copies of Mf to seven in a patched
copy of the leaf netlists outside the project tree (``pz.spice`` without
its instance ``XM7``, in ``/tmp/pz7/cells``, with a copy of
``signoff/sarpik.toml`` pointing its schematic at them), and the undershoot
bench was run on it with::

    signoff sim /tmp/pz7/pz7.toml undershoot --corner C --samples 0 -j 1 --out /tmp/pz7/run_C

The figures before come from the same bench on the project's netlists
(``signoff sim build/op_work/sarpik_op.toml undershoot --corner C -j 1
--out build/op_work/final/run_undershoot_C``, a copy of the project's
configuration under another name). Both are from the
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot, 2 fC, eight copies (%)
     - Seven copies (%)
     - Undershoot, 100 fC, eight copies (%)
     - Seven copies (%)
   * - typical
     - 0.091
     - 0.388
     - 0.087
     - 0.140
   * - slow
     - 0.055
     - 0.369
     - 0.044
     - 0.095
   * - slow_hot
     - 0.125
     - 0.411
     - 0.119
     - 0.184
   * - fast
     - 0.163
     - 0.451
     - 0.146
     - 0.201

A seventh fewer Rpz moves the 2 fC undershoot by 0.29 to 0.31 % of the peak
at every corner, and the 100 fC undershoot by only 0.05 to 0.07 %.

Operating point after the second phase
--------------------------------------

After the cascode over M1, the folded NMOS-side FVF, Vx from the drain of
M2R, the MOS filter capacitors and the cascoded shaper input, op was run
again at the ten crossings on the schematic, one bench and one corner a run
with the commands of ``make crossings``. csa_gain, loops and undershoot were
not run again at the crossings.

.. list-table:: Least margin over saturation, mV
   :header-rows: 1

   * - Crossing
     - M1
     - M1C
     - M2
     - M3
     - M4
     - M5
   * - ``ss_1v32_cold``
     - 187.0
     - 670.0
     - 103.9
     - 403.4
     - 228.6
     - 157.5
   * - ``ff_1v08_hot``
     - 100.8
     - 446.3
     - 37.8
     - 325.6
     - 73.2
     - 41.4
   * - ``ff_1v08_cold``
     - 124.7
     - 507.0
     - 68.6
     - 306.1
     - 172.2
     - 106.3
   * - ``sf_1v08_hot``
     - 120.5
     - 419.9
     - 57.4
     - 219.1
     - 114.0
     - 87.0
   * - ``sf_1v08_cold``
     - 142.7
     - 479.8
     - 89.0
     - 203.6
     - 206.9
     - 153.1
   * - ``fs_1v08_hot``
     - 118.1
     - 425.8
     - 39.6
     - 291.2
     - 100.8
     - 43.8
   * - ``fs_1v08_cold``
     - 141.2
     - 485.0
     - 73.4
     - 271.5
     - 194.4
     - 112.9
   * - ``ss_bcs``
     - 100.5
     - 477.2
     - 24.4
     - 214.5
     - 149.4
     - 85.9
   * - ``ff_wcs``
     - 165.9
     - 581.8
     - 83.0
     - 530.6
     - 63.4
     - 43.8
   * - ``ff_wcs_1v08``
     - 143.8
     - 369.0
     - 74.6
     - 297.0
     - 65.7
     - 43.4

The row ``csa_op_margin`` (at least 20 mV) holds at every crossing, least
at ``ss_bcs`` with 24.4 mV on M2.
