crossing_op_margin
==================

The row ``csa_op_margin`` holds the least margin of M1 to M5 over saturation
at 20 mV or more. At the crossings of the specification's ranges it was
missed on the schematic at four corners: 14.7 mV at ``ff_1v08_hot`` and
16.7 mV at ``fs_1v08_hot`` (M5), -4.3 mV at ``ss_bcs`` (M5, with M2 at
16.6 mV) and -10.6 mV at ``ff_wcs`` (M4). Every run below is one bench at one
corner, with the commands of ``make crossings`` for the crossings and
``signoff sim signoff/sarpik.toml BENCH --corner C`` for the locked corners.

Analysis
--------

src4 sits at Vy plus the offset of the booster on M4's gate, which rises
with the supply because that booster's PMOS-side FVF node follows vdd. Op runs on a copy of the op deck with vyf held by a source
give the range of Vy over which M4 and M5 both keep 20 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vy for 20 mV on M4 and M5 (V)
     - Vy from 10 uA through RY (V)
   * - fast (ff, 1.32 V, 85 C, low resistance)
     - 0.145 to 0.175
     - 0.172
   * - ``ff_wcs`` (ff, 1.32 V, 85 C, high resistance)
     - 0.147 to 0.177
     - 0.210
   * - ``ff_1v08_hot`` (ff, 1.08 V, 85 C, low resistance)
     - 0.177 to 0.212
     - 0.171
   * - ``fs_1v08_hot``
     - 0.194 to 0.263
     - 0.190
   * - ``sf_1v08_hot``
     - 0.183 or more
     - 0.190
   * - slow_hot (ss, 1.08 V, 85 C, high resistance)
     - 0.199 or more
     - 0.208
   * - ``ss_bcs`` (ss, 1.08 V, 85 C, low resistance)
     - 0.197 or more
     - 0.171
   * - typical
     - 0.150 or more
     - 0.188

The resistor corner hardly moves the range, while it moves a Vy made from
rppd by 10 %. With ff transistors at 85 C no Vy that is flat over the supply
fits both 1.08 and 1.32 V. Vy must follow neither the resistor corner nor
rise with the supply. The CSA gain moves by 1.2 dB at most for Vy from 0.16 to
0.40 V at the ss corners, so a higher Vy with ss transistors costs little.

Attempt 1: divided diode for Vy and a longer RX
-----------------------------------------------

Changed in csa_ref: RY replaced by MYD (NMOS diode, 4/4 um, on the 10 uA of
MRY) divided by RY1 (0.5/118 um) and RY2 (0.5/600 um) to the tap vyt, from
which MNV2 draws a copy of the current that RV (0.5/769 um, from vdd) puts
through the diode MNV. RYF filters vyt. RX in csa_ref and in the baseline
block from 76.5 to 80.3 um, Vx = vdd - 0.21 V, for M2 at ``ss_bcs``.

Run: op at every crossing on a copy of the op deck, then op, csa_gain,
undershoot, loops and channel at the four locked corners
(``build/crossfix/a1``).

Figures: on the op deck copy the least margin of M1 to M5 was 22.6 mV or
more at every crossing (M4 22.6 mV at ``ff_wcs``, M2 24.0 mV at ``ss_bcs``).
The locked corners gave 80.9, 98.9, 63.1 and 26.7 mV at typical, slow,
slow_hot and fast. The channel bench at slow gave an INL up to 150 fC of
0.739 %, against 0.477 % from the same bench on the previous netlists.

Why it was not kept: the fold node sits 10 mV lower, and at slow M3 needs
that room for the 0.3 V step of 150 fC. The longer RX holds the row by
taking swing, so it was reverted. The crossing runs were not made with it.

Attempt 2: divided diode for Vy alone
-------------------------------------

Changed: the Vy generator of attempt 1, with RX at 76.5 um in csa_ref and the
baseline block.

Run: op, csa_gain, undershoot, loops and channel at the four locked
corners, and op, csa_gain, loops and undershoot at the ten crossings
(``build/crossfix/a2``), plus enc at typical and startup at slow.

Figures (least margin of M1 to M5, mV):

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin
     - Least device
     - Vy (V)
   * - typical
     - 71.9
     - M2
     - 0.229
   * - slow
     - 88.9
     - M2
     - 0.290
   * - slow_hot
     - 53.2
     - M2
     - 0.274
   * - fast
     - 26.5
     - M4
     - 0.170
   * - ``ss_1v32_cold``
     - 111.2
     - M2
     - 0.260
   * - ``ff_1v08_hot``
     - 31.8
     - M4
     - 0.199
   * - ``ff_1v08_cold``
     - 69.1
     - M2
     - 0.217
   * - ``sf_1v08_hot``
     - 47.4
     - M2
     - 0.254
   * - ``sf_1v08_cold``
     - 80.0
     - M2
     - 0.271
   * - ``fs_1v08_hot``
     - 43.8
     - M5
     - 0.219
   * - ``fs_1v08_cold``
     - 75.6
     - M2
     - 0.236
   * - ``ss_bcs``
     - 15.8 (missed)
     - M2
     - 0.269
   * - ``ff_wcs``
     - 22.3
     - M4
     - 0.174
   * - ``ff_wcs_1v08``
     - 30.0
     - M4
     - 0.204

Every other row holds at the locked corners and the crossings: CSA gain
78.38 dB or more at the locked corners and 76.85 dB or more at the
crossings, conversion gain 0.876 to 1.061 mV/fC, INL up to 100 fC 0.064 %
or less, undershoot 0.146 % or less after 100 fC and 2 fC at the locked
corners, every loop's
phase margin met, ENC 471 e- at typical, start-up 235 us at slow. The INL up
to 150 fC at slow moves from 0.477 to 0.504 %, and the PMOS-side FVF loop
gain at slow_hot from 11.5 to 7.0 dB.

Why the row is still missed: M4 and M5 keep 22.3 mV or more at every
crossing, so ``ff_1v08_hot``, ``fs_1v08_hot`` and ``ff_wcs`` are met.
``ss_bcs`` is missed by M2, whose source-drain voltage is Vx's drop, 10 uA
through RX in rppd. With low-resistance passives it is 0.186 V, and M2 needs
0.19 V with ss transistors at 85 C. Kept.

Attempt 3: Vx from the drain of M2R
-----------------------------------

Changed in csa_ref: RX, MRX and MRXC (the 10 uA through 20 kOhm of rppd
that made Vx) are taken out, and the filter resistor RXF takes Vx from pa,
the drain of M2R. MPC holds M2R just over saturation with a Vsg that
follows the PMOS process and the temperature, so the fold node gives M2 the
source-drain voltage of M2R, whatever the resistor corner. It also saves
10 uA.

Run: op at the four locked corners and the ten crossings on the schematic
(``build/cx/op.CORNER``), then csa_gain at the locked corners and
``ss_bcs``, loops at typical and fast, enc and psrr at typical, startup and
channel at slow and channel and undershoot at typical, on the extracted
core.

Figures (least margin of M1 to M5, mV, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin
     - Least device
     - M2 (mV)
     - M2R (mV)
   * - typical
     - 76.8
     - M2
     - 76.8
     - 61.8
   * - slow
     - 88.5
     - M2
     - 88.5
     - 96.9
   * - slow_hot
     - 55.8
     - M2
     - 55.8
     - 57.3
   * - fast
     - 25.5
     - M4
     - 135.3
     - 30.3
   * - ``ss_1v32_cold``
     - 112.3
     - M2
     - 112.3
     - 102.6
   * - ``ff_1v08_hot``
     - 32.4
     - M4
     - 51.0
     - 26.4
   * - ``ff_1v08_cold``
     - 73.8
     - M2
     - 73.8
     - 64.4
   * - ``sf_1v08_hot``
     - 52.5
     - M2
     - 52.5
     - 42.5
   * - ``sf_1v08_cold``
     - 82.1
     - M2
     - 82.1
     - 81.4
   * - ``fs_1v08_hot``
     - 43.8
     - M5
     - 50.0
     - 41.7
   * - ``fs_1v08_cold``
     - 77.8
     - M2
     - 77.8
     - 80.0
   * - ``ss_bcs``
     - 23.3
     - M2
     - 23.3
     - 21.9
   * - ``ff_wcs``
     - 22.4
     - M4
     - 152.1
     - 66.3
   * - ``ff_wcs_1v08``
     - 30.2
     - M4
     - 82.6
     - 61.7

The other figures hardly move: CSA gain 80.05, 78.38, 78.65 and 80.05 dB at
typical, slow, slow_hot and fast and 78.45 dB at ``ss_bcs``, every loop's
phase margin met at typical and fast (FVF on the NMOS side 87.8 and
103.8 degrees), ENC 470.7 e- at typical, start-up 235 us at slow, INL up to
100 fC 0.033 % at typical and slow and up to 150 fC 0.493 % at slow (0.504 %
before), undershoot 0.086 % at typical.

Kept. The row holds at every locked corner and every crossing, with 22.4 mV
at ``ff_wcs`` (M4) as its least.

Where the row stands
--------------------

Met at every locked corner and every crossing since attempt 3. With the
channel of the second phase (M1C over M1, the folded NMOS-side FVF, the MOS
filter capacitors and the cascoded shaper input), op at the ten crossings
on the schematic gives 24.4 mV at ``ss_bcs`` (M2) as its least, and 37.8 mV
or more everywhere else; the locked corners give 41.9 mV or more in the
sign-off run.
