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
     - 15.55
     - 16.58
   * - rout (MOhm)
     - csa
     - same fit
     - 1.076
     - 0.639
   * - cout (pF)
     - csa
     - same fit
     - 2.522
     - 2.462
   * - cf (pF)
     - csa
     - closed-loop transfer from cal at 100 kHz, finite gain taken out
     - 0.5051
     - 0.5550
   * - out_floor, out_ceiling (V)
     - csa
     - extremes of csa_out under 1 pC of each sign through 2 pF
     - 0.0192, 1.1648
     - 0.0251, 1.0556
   * - isat (nA)
     - csa, pz
     - DC sweep of the current drawn from in, in held at rest by the loop
     - 2.7158
     - 2.2175
   * - ut, ut_rev (mV)
     - csa, pz
     - same sweep, least squares by golden section
     - 35.68, 27.60
     - 29.06, 21.79
   * - c0 (pF)
     - pz
     - admittance of the pole-zero branch at 1 MHz, driven from a 50 Ohm source
     - 4.132
     - 4.544
   * - r0, rsh (kOhm)
     - shaper
     - step of 50 mV into the pole-zero network, fitted by simplex
     - 14.92, 21.35
     - 16.39, 23.34
   * - tau_rc, tau_lag (ns)
     - shaper
     - same fit
     - 60.83, 13.52
     - 73.38, 12.17
   * - out_floor (V)
     - shaper
     - least out under a 0.6 V step into the pole-zero network
     - 0.1496
     - 0.2464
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

It takes about three minutes a corner and prints each figure as
``name = value`` in ``FOLDER/spec/model/C/command.log``. The fits are in
``tcl/modelfit.tcl``. Mf's law comes first, because the amplifier and
shaper fits load their blocks with it. The bench then runs model and
transistors side by side at 50 fC and prints ``peak_err_pct``, which the
row ``model_match`` holds at 3 % at every corner. At typical and slow it
gave 1.222 % and 0.792 % in the runs above, where the model's peak is the
higher.

Using the model in a deck
-------------------------

``modeldeck::channel FIGURES`` in ``tcl/modeldeck.tcl`` returns the deck
lines of the behavioural channel: the three model cards, the 5 pF detector
(param ``cdet``), the kit's Ctest (cap_cmim from cal to in), Rcal of 50 Ohm
from calsrc to cal, ref at the fitted rest level of in, and the 1 pF load
on out. FIGURES is a dict of the model bench's figures, for example from
``table::values LOG [modeldeck::required]``. ``modeldeck::load ROOT``
returns the ``pre_osdi`` lines of the ``.control`` block. Start the deck
with the corner's model header, ``FOLDER/spec/model/C/header.spice``,
because Ctest needs the kit's libraries, and copy the kit's
``libs.tech/ngspice/.spiceinit`` beside the deck with ``PDK=ihp-sg13g2``
set (``ngspice::run`` in ``tcl/ngspice.tcl`` does both). The nodes are in,
csa_out, pzo, out and ref. The peak of a pulse is read on out less ref.

Model check
-----------

``make model-check`` compares the model with the transistors at typical and
slow. It runs outside CI and took 15.9 minutes on this machine for both
corners. ``tclsh tcl/model_check.tcl typical`` runs one corner. At each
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
bench's, the step for 150 fC exceeds 0.75 V, or the transistor rates do not
lie either side of Mf's limit. Its figures are written to
``build/model_check/C/summary.log``.

Charge sweep and INL
~~~~~~~~~~~~~~~~~~~~

Each charge is injected through Ctest by a falling step of calsrc with a
5 ns edge, one transient of 2.5 us a charge. ngspice resets to the rest
point before every charge (``alterparam`` and ``reset`` in one session), so
every pulse starts from rest. The step is scaled by Ctest as simulated in
the same deck (its admittance at 1 kHz), and 150 fC needs 0.749 V at
typical and 0.682 V at slow. The peak is the depth of out below its mean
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
input current must stay below it. With 100 fC pulses that limit is
27.16 kHz at typical and 22.17 kHz at slow (isat of the model bench runs
above).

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

Every figure in this section comes from the ``make model-check`` run whose
records stand in ``doc/model_check/``, with its run folders in
``build/model_check/``. Figures marked as transistors come from the
extracted CSA core in the schematic channel; the others come from the
model.

Gain and INL
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
   * - Gain, model, best line 1 to 100 fC (mV/fC)
     - 0.9905
     - 0.9149
   * - Gain, transistors, best line 1 to 100 fC (mV/fC)
     - 0.9777
     - 0.9069
   * - Largest \|INL\| up to 100 fC, model sweep (%)
     - 0.046
     - 0.048
   * - Largest \|INL\| up to 150 fC, model sweep (%)
     - 0.128
     - 0.128
   * - Largest \|INL\| from 0.5 to 1 fC, model sweep (%)
     - 0.017
     - 0.020
   * - Largest \|INL\| up to 100 fC, transistors (%)
     - 0.034
     - 0.038
   * - \|INL\| at 150 fC, transistors (%)
     - 0.367
     - 2.735
   * - Largest \|INL\| up to 100 fC, model at the bench's charges (%)
     - 0.027
     - 0.028
   * - Largest \|INL\| up to 150 fC, model at the bench's charges (%)
     - 0.087
     - 0.085
   * - Model peak against transistors, 1 to 100 fC (%)
     - +0.88 to +1.37
     - +0.53 to +0.94
   * - Model peak against transistors, 150 fC (%)
     - +1.63
     - +2.82

Up to 100 fC the INL of both stays under 0.05 %, and the model's INL at
the bench's charges is within 0.061 % of the transistors' at every charge.
The two curves bend in opposite directions, though: the transistors' 100 fC
point lies 0.034 % (typical) and 0.038 % (slow) under their line, and the
model's points near 100 fC lie 0.046 % and 0.048 % over its own. The
model's gain is 1.3 % high at typical and 0.9 % high at slow, and its error
grows with charge, from 0.9 % at 1 fC to 1.4 % at 100 fC at typical.

The model misses the transistors' compression at 150 fC. The transistors'
150 fC pulse falls 0.37 % of full scale under the line at typical and
2.74 % at slow, where the model's lies 0.13 % over it at both corners. At
150 fC the model's peak is 1.6 % (typical) and 2.8 % (slow) above the
transistors'.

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
     - 0.5
     - model
     - 99.21
     - 98.22
     - 475.3
   * - 10
     - 1.0
     - model
     - 99.16
     - 74.94
     - 509.7
   * - 15
     - 1.5
     - model
     - 98.40
     - 19.00
     - 569.6
   * - 15
     - 1.5
     - transistors
     - 96.25
     - 41.78
     - 547.7
   * - 20
     - 2.0
     - model
     - 93.39
     - 3.74
     - 659.0
   * - 25
     - 2.5
     - model
     - 80.17
     - 2.74
     - 777.3
   * - 30
     - 3.0
     - model
     - 64.65
     - 2.33
     - 866.7
   * - 40
     - 4.0
     - model
     - 37.70
     - 2.03
     - 1015.3
   * - 50
     - 5.0
     - model
     - 21.06
     - 1.88
     - 1073.8
   * - 60
     - 6.0
     - model
     - 13.80
     - 1.76
     - 1094.9
   * - 60
     - 6.0
     - transistors
     - 31.32
     - 6.55
     - 1016.7
   * - 80
     - 8.0
     - model
     - 8.35
     - 1.62
     - 1113.7
   * - 100
     - 10.0
     - model
     - 6.57
     - 1.51
     - 1121.8

.. list-table:: slow
   :header-rows: 1

   * - Rate (kHz)
     - Mean input (nA)
     - Source
     - Mean peak (mV)
     - Least peak (mV)
     - Mean csa_out (mV)
   * - 5
     - 0.5
     - model
     - 91.14
     - 22.36
     - 580.6
   * - 10
     - 1.0
     - model
     - 89.83
     - 10.06
     - 623.7
   * - 15
     - 1.5
     - model
     - 83.58
     - 4.02
     - 692.4
   * - 15
     - 1.5
     - transistors
     - 80.38
     - 24.45
     - 664.2
   * - 20
     - 2.0
     - model
     - 69.68
     - 2.83
     - 775.7
   * - 25
     - 2.5
     - model
     - 54.70
     - 2.43
     - 840.7
   * - 30
     - 3.0
     - model
     - 42.91
     - 2.24
     - 896.5
   * - 40
     - 4.0
     - model
     - 23.64
     - 2.02
     - 965.4
   * - 50
     - 5.0
     - model
     - 14.71
     - 1.87
     - 991.8
   * - 60
     - 6.0
     - model
     - 10.26
     - 1.76
     - 1005.1
   * - 60
     - 6.0
     - transistors
     - 22.09
     - 5.45
     - 959.4
   * - 80
     - 8.0
     - model
     - 6.71
     - 1.61
     - 1016.5
   * - 100
     - 10.0
     - model
     - 5.30
     - 1.50
     - 1021.0

The model's in stays within 28.4 mV (typical) and 25.4 mV (slow) of its
rest up to 100 kHz, 200 pulses.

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
     - 99.00
     - 15.02
     - 86.58
     - 11.29
   * - Mean peak, transistors (mV)
     - 96.25
     - 31.32
     - 80.38
     - 22.09
   * - Least peak, model (mV)
     - 57.88
     - 1.77
     - 5.75
     - 1.76
   * - Least peak, transistors (mV)
     - 41.78
     - 6.55
     - 24.45
     - 5.45
   * - Mean csa_out, model (mV)
     - 558.4
     - 1079.8
     - 681.6
     - 1001.8
   * - Mean csa_out, transistors (mV)
     - 547.7
     - 1016.7
     - 664.2
     - 959.4
   * - Mean of in, model (mV)
     - 451.0
     - 434.9
     - 553.0
     - 537.3
   * - Mean of in, transistors (mV)
     - 451.0
     - 441.1
     - 552.9
     - 540.1
   * - Rms of the pulse-by-pulse peak difference (mV)
     - 5.3
     - 19.7
     - 12.4
     - 13.6

Where the model and the transistors disagree
--------------------------------------------

At 15 kHz, below Mf's limit, the model's mean peak is 2.9 % high at
typical and 7.7 % high at slow, and single pulses differ by up to 26.9 mV
at typical and 36.0 mV at slow (rms 5.3 and 12.4 mV). At 60 kHz, beyond
the limit, the model's mean peak is about half of the transistors' (15.0
against 31.3 mV at typical, 11.3 against 22.1 mV at slow), although the
mean of in agrees within 6.3 mV. Both misses come from csa_out.

csa_out compresses before the model's ceiling
   The model's csa_out rises by the full charge over Cf up to out_ceiling
   (1.165 V at typical, 1.056 V at slow), taken from a 1 pC overdrive. In
   the transistors the step already shrinks below that level. In the
   15 kHz train at typical the pulse at 966.7 us arrives with csa_out at
   0.818 V and lifts it by 0.162 V, where 100 fC on Cf gives 0.198 V, and
   its peak is 79.6 mV. The model lifts its csa_out from 0.840 V by
   0.196 V, and its peak is 99.3 mV. This is also the 150 fC compression
   that the INL above shows. It makes the transistors' least peak at
   15 kHz at typical (41.8 mV) lower than the model's (57.9 mV), and it
   lowers the transistors' mean peak at 15 kHz at both corners.

csa_out sits higher and clips harder in the model
   At 60 kHz csa_out averages 1.082 V at the pulses' arrivals in the model
   and 1.014 V in the transistors at typical (0.997 and 0.955 V at slow).
   An average model pulse therefore meets the clamp at out_ceiling after
   83 mV of its 198 mV rise at typical, and after 59 mV of 180 mV at slow.
   52 of the model's 100 pulses at typical and 56 at slow peak under 5 mV,
   and none of the transistors'. The model's in falls 6.3 mV (typical) and
   2.8 mV (slow) further than the transistors' to carry the same mean
   current through Mf. At 15 kHz at slow, after a cluster clips csa_out,
   the model's least peak is 5.7 mV where the transistors give 24.4 mV on
   the same train.

Clusters clip the model even at low rates. At 5 kHz at slow, four pulses
within 28 us (7.350 to 7.378 ms of that train) drive the model's csa_out to
1.018 V and the last of them peaks at 22.4 mV. No transistor run covers
that rate.

Use the model for single pulses up to 100 fC and for mean rates well
below Mf's limit. Do not use it for pile-up near or beyond the limit, for
clusters that stack csa_out above about 0.8 V, or for charges above
100 fC.
