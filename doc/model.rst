Behavioural model
=================

The channel has a behavioural model of three Verilog-A modules, one a
block: the CSA (``model/csa.va``, module ``sarpik_csa``), the pole-zero
network (``model/pz.va``, ``sarpik_pz``) and the shaper
(``model/shaper.va``, ``sarpik_shaper``). OpenVAF compiles them into
``build/model/*.osdi`` (``make model``), and ngspice loads them with
``pre_osdi``. Every module is continuous-time. You use the model where a
system simulation of many channels or long pulse trains cannot carry the
transistors. Its parameters are fitted at each corner from block benches of
the transistor channel, so a model always belongs to one corner.

Blocks and equations
--------------------

Voltages are taken from ``ref``, which sits at the CSA input's rest level.

CSA
~~~

``sarpik_csa`` has the ports ``in``, ``out`` and ``ref``. A
transconductance drives rout beside cout, so that the load on the output
sets its gain as in the folded cascode. Cf and the feedback MOS Mf are
placed between out and in, and a soft clamp takes the current beyond the
output's floor and ceiling::

    I(ref -> out)  = gm V(ref, in)
    I(out -> ref)  = V(out, ref) / rout + cout dV(out, ref)/dt
                   + gclamp corner [ s((V(out) - out_ceiling) / corner)
                                     - s((out_floor - V(out)) / corner) ]
    I(out -> in)   = cf dV(out, in)/dt + Imf(V(out, in))

    s(u) = ln(1 + exp(u))

    Imf(v, vs) = g(vs) isat (1 - exp(-v / ut))                       v >= 0
    Imf(v, vs) = g(vs) isat ut_rev / ut (1 - exp(-v / ut_rev))       v < 0
    g(vs)      = exp(vs / Vt),  vs = V(ref, in),  Vt = kT/q

The signal direction (electrons into in, csa_out rising) is v >= 0, where
Mf saturates at isat while in stays at rest. The law against it has its own
ut_rev and the same slope at zero. Mf's gate is held, so its current grows
as exp(vs/Vt) when its source, in, falls below rest. Both exponents are
limited to 40.

Pole-zero network
~~~~~~~~~~~~~~~~~

``sarpik_pz`` has the ports ``a`` (csa_out), ``b`` (the shaper input) and
``ref``. C0 is placed beside copies of Mf's law, because Rpz is eight copies
of Mf, with its source b taken against ref::

    I(a -> b) = c0 dV(a, b)/dt + copies Imf(V(a, b), V(ref, b))

Shaper
~~~~~~

``sarpik_shaper`` has the ports ``in``, ``ref`` and ``out``. The input is a
virtual ground behind R0. The current through R0 passes through two
first-order sections, the RC of the feedback and the lag of the OTA's
finite loop gain, and out is held softly above its floor::

    i                           = V(in, ref) / r0
    tau_rc dV(rc)/dt + V(rc)    = -rsh i
    tau_lag dV(lag)/dt + V(lag) = V(rc)
    V(out)                      = V(ref) + lo + corner s((V(lag) - lo) / corner)
    lo                          = out_floor - V(ref)

Parameters
~~~~~~~~~~

The values below are those that ``make model-check`` fitted at typical and
slow (model bench runs in ``build/model_check/typical/fit`` and
``build/model_check/slow/fit``). The benches that they come from run the
transistor channel with the extracted CSA core and the other blocks as
schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Module
     - Taken from
     - typical
     - slow
   * - gm (mS)
     - csa
     - open-loop sweep with in held, up to 50 MHz, loaded as in the model
     - 15.6012
     - 16.5331
   * - rout (MOhm)
     - csa
     - same fit
     - 0.9925
     - 0.7075
   * - cout (pF)
     - csa
     - same fit
     - 2.5535
     - 2.4740
   * - cf (pF)
     - csa
     - closed-loop transfer from cal at 100 kHz, finite gain taken out
     - 0.5051
     - 0.5550
   * - out_floor (V)
     - csa
     - least csa_out under 1 pC of holes through 2 pF
     - 0.0192
     - 0.0251
   * - out_ceiling (V)
     - csa
     - DC sweep upwards with in held by a source and stepped down from rest,
       the output where the local gain falls to 1 % of the open-loop gain
     - 0.9399
     - 0.8455
   * - csa_overload_v (V), not a parameter
     - csa
     - highest csa_out under 1 pC of electrons through 2 pF
     - 1.1651
     - 1.0558
   * - isat (nA)
     - csa, pz
     - DC sweep of the current drawn from in, in held at rest by the loop
     - 2.7236
     - 2.2122
   * - ut, ut_rev (mV)
     - csa, pz
     - same sweep, least squares by golden section
     - 35.364, 27.674
     - 29.743, 21.532
   * - c0 (pF)
     - pz
     - admittance of the pole-zero branch at 1 MHz, driven from a 50 Ohm source
     - 4.1317
     - 4.5448
   * - r0, rsh (kOhm)
     - shaper
     - step of 50 mV into the pole-zero network, fitted by simplex
     - 14.921, 21.345
     - 16.391, 23.343
   * - tau_rc, tau_lag (ns)
     - shaper
     - same fit
     - 60.83, 13.53
     - 73.41, 12.17
   * - out_floor (V)
     - shaper
     - least out under a 0.6 V step into the pole-zero network
     - 0.1493
     - 0.2460
   * - copies
     - pz
     - fixed, the eight Mf copies of Rpz
     - 8
     - 8
   * - corner (V), gclamp (S)
     - csa, shaper
     - fixed at their defaults
     - 0.01, 1
     - 0.01, 1

Fitting the parameters
----------------------

The command bench ``model`` fits every parameter at the corner it runs at::

    signoff sim signoff/sarpik.toml model --corner C --out FOLDER

It prints each figure as ``name = value`` in ``FOLDER/spec/model/C/command.log``. The fits are in
``measure/modelfit.tcl``. Mf's law comes first, because the amplifier and
shaper fits load their blocks with it. The bench then runs model and
transistors side by side at 50 fC and prints ``peak_err_pct``, which the
row ``model_match`` holds at 3 % at every corner. In the runs above it
gave 1.228 % at typical and 0.788 % at slow, and the model's peak is the
higher at both.

Using the model in a deck
-------------------------

``modeldeck::channel FIGURES`` in ``measure/modeldeck.tcl`` returns the deck
lines of the behavioural channel: the three model cards, the 5 pF detector
(param ``cdet``), the kit's Ctest (cap_cmim from cal to in), Rcal of 50 Ohm
from calsrc to cal, ref at the fitted rest level of in, and the 1 pF load
on out. FIGURES is a dict of the model bench's figures, for example from
``table::values LOG [modeldeck::required]``. ``modeldeck::load ROOT``
returns the ``pre_osdi`` lines of the ``.control`` block. Start the deck
with the corner's model header, ``FOLDER/spec/model/C/header.spice``,
because Ctest needs the kit's libraries, and copy the kit's
``libs.tech/ngspice/.spiceinit`` beside the deck with ``PDK=ihp-sg13g2``
set (``ngspice::run`` in ``measure/ngspice.tcl`` does both). The nodes are in,
csa_out, pzo, out and ref. The peak of a pulse is read on out less ref.

Model check
-----------

``make model-check`` compares the model with the transistors at typical and
slow. It runs outside CI and took 20.5 minutes on this machine for both
corners. ``tclsh model_check/model_check.tcl typical`` runs one corner. At each
corner it runs:

#. The model bench and the channel bench side by side
   (``build/model_check/C/fit`` and ``build/model_check/C/channel``). The
   channel bench's post log gives the transistors' peaks at 1, 2, 5, 10, 20,
   50, 75, 100 and 150 fC.
#. Two transistor pile-up runs in the background
   (``model_check/sarpik_model_check.toml``, benches ``pileup_15khz`` and
   ``pileup_60khz``, run in ``build/model_check/C/pileup``).
#. A charge sweep of the model, 200 charges from 0.5 to 150 fC equally
   spaced in their logarithm, and the model under pulse trains at 5, 10,
   15, 20, 25, 30, 40, 50, 60, 80 and 100 kHz
   (``build/model_check/C/model``).

It fails, with its message, when a bench fails, a file or figure is
missing, a pulse is not found, Ctest of the model deck is not the model
bench's, the step for 150 fC exceeds 0.75 V, the transistors' INL differs
from the channel bench's, the highest model rate is short of three times
Mf's limit, or the transistor rates do not lie either side of that limit. Its figures are written to
``build/model_check/C/summary.log``.

Charge sweep and INL
~~~~~~~~~~~~~~~~~~~~

Each charge is injected through Ctest by a falling step of calsrc with a
5 ns edge, one transient of 2.5 us a charge. ngspice resets to the rest
point before every charge (``alterparam`` and ``reset`` in one session), so
every pulse starts from rest. The step is scaled by Ctest as simulated in
the same deck (its admittance at 1 kHz). Ctest is 200.22 fF at typical and
220.00 fF at slow, so 150 fC needs 0.749 V and 0.682 V. The peak is the depth of out below its mean
over the 70 ns before the edge. These runs use ``reltol=1e-6 trtol=1`` and a
0.2 ns step limit.

The INL of each point is its distance from the best straight line through
the points from 1 to 100 fC, in percent of that line's value at 100 fC.
The transistors' INL is taken in the same way from the channel bench's nine
pulses, so it matches the bench's ``inl_pct`` up to 100 fC. The bench's own
``inl150_pct`` refits its line up to 150 fC and is a different figure. For a
like comparison, the model's peaks are also interpolated at the channel
bench's charges and fitted through those nine points alone.

Pile-up
~~~~~~~

A detector is modelled as a current source drawing from in beside the 5 pF
detector, with cal held at 1.0 V through Rcal. Each pulse is 100 fC in
20 uA for 5 ns with 1 ns edges, and pulses that overlap add up. The
arrival times form a Poisson train: exponential gaps of unit mean from a
Park and Miller generator with seed 12345, divided by the rate. Every
rate therefore has the same pattern of gaps, and the train starts after
2 us of rest. The model runs 200 pulses at every rate. The transistors run
the first 100 pulses of the same gaps at 15 kHz (below Mf's limit at both
corners) and 60 kHz (beyond it), and the model runs those two trains
again for a pulse-by-pulse comparison.

For each pulse the peak is the depth of out below its rest (the mean of
out less bl, or out less ref in the model, over the microsecond before the
first arrival) within 400 ns of the arrival. The mean csa_out level is the
time average from the first arrival to the last. These runs use
``reltol=1e-5 trtol=1`` and a 200 ns step limit, because at the sign-off's
``reltol=1e-4`` the peaks read about 1 % high.

While in stays at rest, Mf empties Cf at no more than isat, so the mean
input current must stay well below it (datasheet "Sarpik charge-readout
channel", section "Mean input current"). With 100 fC pulses it is
reached at 27.24 kHz at typical and 22.12 kHz at slow (isat of the model
bench runs above), an upper bound on the rate.

Records
~~~~~~~

The records in ``doc/model_check/`` are read by the datasheet generator.
They hold only the run that made them, so rerun ``make model-check`` after
any change to a block or to the model.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
     - Contents
   * - ``sweep_C.csv``
     - charge_fc, peak_mv, inl_pct
     - model, 200 charges
   * - ``transistor_inl_C.csv``
     - charge_fc, peak_mv, inl_pct
     - transistors, the channel bench's nine charges
   * - ``pileup_C.csv``
     - rate_khz, mean_input_na, source, pulses, peak_mean_mv, peak_min_mv,
       csa_out_mean_mv
     - model at every rate (source model), transistors at 15 and 60 kHz
       (source transistors); csa_out_mean_mv is the absolute level

Results
-------

The records in ``doc/model_check/`` come from a ``make model-check`` run on
the channel of the second phase (M1 under its cascode, the folded NMOS-side
FVF, the MOS filter capacitors and the cascoded shaper input). That run
gives a model INL of at most 0.045 % up to 100 fC at typical and 0.478 % at
slow, against 0.031 and 0.045 % for the transistors. At 150 fC, against
the line through 1 to 100 fC, the model lies 0.127 % off at typical but
30.75 % at slow, where the transistors lie 0.33 and 4.15 % off: the fitted
ceiling of csa_out compresses far too early at slow, now that csa_out rests
higher. Under pile-up at 60 kHz at typical the model's
mean peak is 12.7 mV against the transistors' 27.8 mV. The figures in the
rest of this section and in the parameter table above come from the run
before the second phase and were not taken again; the datasheet quotes the
new records.

Every figure below comes from the ``make model-check`` run before the second
phase, with its run folders in ``build/model_check/``. Figures marked as transistors come from the
extracted CSA core in the schematic channel, and the others come from the
model.

Gain and INL
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - Gain, model, best line 1 to 100 fC (mV/fC)
     - 0.9904
     - 0.9149
   * - Gain, transistors, best line 1 to 100 fC (mV/fC)
     - 0.9777
     - 0.9071
   * - Largest \|INL\| up to 100 fC, model sweep (%)
     - 0.0461
     - 0.0348
   * - Largest \|INL\| up to 150 fC, model sweep (%)
     - 0.1287
     - 14.7947
   * - Largest \|INL\| from 0.5 to 1 fC, model sweep (%)
     - 0.0176
     - 0.0188
   * - Largest \|INL\| up to 100 fC, transistors (%)
     - 0.0328
     - 0.0338
   * - \|INL\| at 150 fC, transistors (%)
     - 0.3624
     - 1.8739
   * - Largest \|INL\| up to 100 fC, model at the bench's charges (%)
     - 0.0271
     - 0.0230
   * - Largest \|INL\| up to 150 fC, model at the bench's charges (%)
     - 0.0868
     - 14.8128
   * - Model peak against transistors, 1 to 100 fC (%)
     - +0.873 to +1.365
     - +0.549 to +0.902
   * - Model peak against transistors, 150 fC (%)
     - +1.622
     - -7.945

Up to 100 fC the INL of both stays under 0.05 %, and the model's INL at
the bench's charges is within 0.058 % (typical) and 0.049 % (slow) of the
transistors' at every charge. The two curves bend in opposite directions,
though. The transistors' 100 fC point lies 0.033 % (typical) and 0.034 % (slow)
under their line, and the model's points near 100 fC lie up to 0.046 % (typical) and
0.035 % (slow) over its own. The model's gain is 1.3 % high at typical and
0.9 % high at slow, and its error grows with charge, from 0.9 % at 1 fC to
1.4 % at 100 fC at typical.

Pile-up
~~~~~~~

Mean peak, least peak and mean csa_out under 100 fC pulses. The model rows
hold 200 pulses, the transistor rows 100.

.. list-table:: typical
   :header-rows: 1

   * - Rate (kHz)
     - Mean input (nA)
     - Source
     - Mean peak (mV)
     - Least peak (mV)
     - Mean csa_out (mV)
   * - 5
     - 0.500
     - model
     - 98.384
     - 15.795
     - 474.29
   * - 10
     - 1.000
     - model
     - 97.082
     - 7.465
     - 507.31
   * - 15
     - 1.500
     - model
     - 92.051
     - 4.759
     - 555.94
   * - 15
     - 1.500
     - transistors
     - 96.477
     - 41.869
     - 546.20
   * - 20
     - 2.000
     - model
     - 82.924
     - 3.261
     - 618.06
   * - 25
     - 2.500
     - model
     - 68.579
     - 2.619
     - 682.18
   * - 30
     - 3.000
     - model
     - 54.870
     - 2.316
     - 733.04
   * - 40
     - 4.000
     - model
     - 34.704
     - 2.036
     - 817.49
   * - 50
     - 5.000
     - model
     - 20.152
     - 1.877
     - 861.13
   * - 60
     - 6.000
     - model
     - 12.955
     - 1.768
     - 881.42
   * - 60
     - 6.000
     - transistors
     - 31.282
     - 6.498
     - 1017.73
   * - 80
     - 8.000
     - model
     - 7.328
     - 1.618
     - 898.78
   * - 100
     - 10.000
     - model
     - 5.387
     - 1.517
     - 905.27

.. list-table:: slow
   :header-rows: 1

   * - Rate (kHz)
     - Mean input (nA)
     - Source
     - Mean peak (mV)
     - Least peak (mV)
     - Mean csa_out (mV)
   * - 5
     - 0.500
     - model
     - 85.152
     - 5.570
     - 577.84
   * - 10
     - 1.000
     - model
     - 77.194
     - 4.056
     - 609.24
   * - 15
     - 1.500
     - model
     - 65.970
     - 3.397
     - 646.44
   * - 15
     - 1.500
     - transistors
     - 81.300
     - 23.656
     - 662.61
   * - 20
     - 2.000
     - model
     - 53.018
     - 2.776
     - 681.60
   * - 25
     - 2.500
     - model
     - 41.971
     - 2.425
     - 710.83
   * - 30
     - 3.000
     - model
     - 33.881
     - 2.238
     - 733.99
   * - 40
     - 4.000
     - model
     - 20.718
     - 2.012
     - 771.28
   * - 50
     - 5.000
     - model
     - 13.083
     - 1.867
     - 789.13
   * - 60
     - 6.000
     - model
     - 9.178
     - 1.762
     - 799.15
   * - 60
     - 6.000
     - transistors
     - 21.882
     - 5.403
     - 960.49
   * - 80
     - 8.000
     - model
     - 5.732
     - 1.609
     - 808.65
   * - 100
     - 10.000
     - model
     - 4.442
     - 1.500
     - 812.33

At 100 kHz the model's mean of in lies 28.6 mV (typical) and 25.8 mV (slow)
below its rest.

Agreement on the same trains
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistors and the model ran the same 100 arrivals at 15 and 60 kHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical, 15 kHz
     - typical, 60 kHz
     - slow, 15 kHz
     - slow, 60 kHz
   * - Mean peak, model (mV)
     - 93.122
     - 13.249
     - 70.014
     - 9.281
   * - Mean peak, transistors (mV)
     - 96.477
     - 31.282
     - 81.300
     - 21.882
   * - Least peak, model (mV)
     - 5.976
     - 1.768
     - 3.397
     - 1.762
   * - Least peak, transistors (mV)
     - 41.869
     - 6.498
     - 23.656
     - 5.403
   * - Mean csa_out, model (mV)
     - 548.55
     - 877.93
     - 644.50
     - 799.59
   * - Mean csa_out, transistors (mV)
     - 546.20
     - 1017.73
     - 662.61
     - 960.49
   * - Mean of in, model (mV)
     - 450.20
     - 433.94
     - 551.74
     - 536.29
   * - Mean of in, transistors (mV)
     - 450.40
     - 440.76
     - 552.36
     - 539.73
   * - Rms of the pulse-by-pulse peak difference (mV)
     - 13.795
     - 20.722
     - 18.091
     - 14.313

Where the model and the transistors disagree
--------------------------------------------

Single pulses up to 100 fC agree within 1.4 % in peak and 0.06 % in INL.
The model departs from the transistors wherever csa_out climbs high.

csa_out compresses at a lower level in the model
   The model's csa_out follows the charge over Cf up to out_ceiling and
   clamps there. The held-in sweep places that ceiling at 0.940 V (typical)
   and 0.846 V (slow), where 1 pC reaches 1.165 V and 1.056 V. The
   transistors' closed loop keeps its gain above the held-in ceiling, and
   at 60 kHz their csa_out averages 1.018 V at typical and 0.960 V at slow,
   78 mV and 115 mV above the model's ceiling. The model's csa_out averages
   140 mV (typical) and 161 mV (slow) lower, and its mean peak is 42 % of
   the transistors' at both corners (13.2 against 31.3 mV at typical, 9.3
   against 21.9 mV at slow).

Pile-up below Mf's limit
   At 15 kHz clusters already drive the model into its ceiling. Its mean
   peak is 3.5 % low at typical and 13.9 % low at slow, and its least peak
   is 6.0 mV and 3.4 mV where the transistors give 41.9 mV and 23.7 mV on
   the same train (rms difference 13.8 and 18.1 mV). Clusters clip the
   model even at 5 kHz, where its least peak is 15.8 mV at typical and
   5.6 mV at slow. No transistor run covers that rate.

Pile-up beyond Mf's limit
   At 60 kHz the model's in falls 6.8 mV (typical) and 3.4 mV (slow)
   further than the transistors' to carry the same mean current through
   Mf, and single pulses differ by 20.7 mV and 14.3 mV rms.

150 fC
   At typical the model's 150 fC point lies 0.13 % of full scale over its
   line, where the transistors' lies 0.36 % under theirs, and the model's
   peak is 1.6 % high. At slow the model's pulse reaches the ceiling. Its
   INL is -0.71 % at 119 fC and -14.8 % at 150 fC, against -1.87 % for the
   transistors at 150 fC, and its peak is 7.9 % under the transistors'.

Use the model for single pulses up to 100 fC. Do not use it for pile-up
at any rate that lets pulses stack, or for charges above 100 fC.
