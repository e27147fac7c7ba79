# Sarpik

Sarpik is one charge-readout channel for a multichannel silicon-strip
spectroscopy ASIC on IHP SG13G2, built from sg13_lv MOS only. It runs from one
supply of 1.08 to 1.32 V over -40 to 85 C and takes its 10 uA bias reference
from outside. Electron charge from a 5 pF strip is integrated by a
gain-boosted folded-cascode charge-sensitive amplifier (CSA) on a 0.5 pF
feedback capacitor. A pole-zero network, whose MOS resistor is a scaled copy of
the CSA's feedback MOS, cancels the CSA's slow decay, and an inverting CR-RC
shaper turns the step into a pulse of about 90 ns peaking time that falls from
a DC baseline by about 1 mV/fC.

The CSA's cascodes are regulated. Each booster is a common-source stage whose
source sits on the low-impedance node of a flipped voltage follower, and the
follower's matched input device sits on a reference. Vx is taken from the
drain of the folding source's mirror reference M2R, so that M2 keeps the
source-drain voltage of M2R at every process, temperature and resistor
corner, and Vy (0.17 to 0.27 V over the corners) from an NMOS diode less a
supply term, so that it follows the transistors and not the resistors. The
cascode sources therefore settle at the references without any follower in
the signal path, and csa_out can rise the 0.2 V of a 100 fC pulse above its
rest level with the low supply. The input transistor M1 works under a
cascode M1C whose gate vc1 is a ground-referenced, filtered diode stack in
csa_ref. M1's drain d1 then sits near 0.28 V whatever the supply does,
so the folding node, which follows vdd, no longer reaches the input through
M1's output conductance.

The baseline block makes the shaper's reference bl from a replica of one
finger of the input transistor, under its own cascode on vc1, at M1's
current density and terminal voltages, so the pole-zero MOS and the feedback
MOS see the same terminal voltages at every corner. A diode-connected
replica of the feedback MOS drives the gates of both. Only the capacitors
that set a gain or a time constant are MIM (Cf, C0, Csh, Ctest and Ccomp);
every filter on a reference or gate line is a MOS capacitor, so that a chip
can hold many channels under the kit's recommended MIM total.

```
 cal --||-- Ctest 200 fF
            |
 strip 5 pF +-- in --[ csa (drawn): M1, M1C, M2..M5, boosters, Cf 0.5 pF, Mf, Ccomp ]-- csa_out
                    [ csa_ref: reference currents, Vx, Vy, vc1, gate filters ]
                                                                             |
                 +------------[ pz: C0 8 x 0.5 pF || Rpz = 8 x Mf ]-----------+
                 |
                pzo --[ shaper: R0 -> OTA(-), Rsh || Csh, band-limited output ]-- out
                                       OTA(+) = bl
 [ baseline: M1 finger replica under its cascode, follower, Mf replica ] -- bl (shaper OTA(+), port bl)
                                                                         -- vfb (gates of Mf and Rpz)
 ibias 10 uA --[ bias: mirror tree ]-- 10 uA lines to csa, shaper, baseline
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | 0 V and substrate |
| in | input | strip electrode, DC-coupled, electrons flow in |
| cal | input | test charge through the on-chip 200 fF Ctest, a falling step of up to 0.75 V injects electrons |
| ibias | input | 10 uA reference current, drawn into the channel |
| out | output | shaped pulse, falls from bl by about 1 mV/fC, load 1 pF |
| bl | output | baseline voltage, the reference of out for the next stage |

## Drawn core

The csa cell is drawn in Magic Tcl (`layout/csa.tcl`, `make layout`) with the
kit's own Magic device generators: M1, its cascode M1C, M2 to M5, M2R and
M5R, both boosters and their FVFs with their loads, level shifts and
degeneration resistors, Cf, Mf, Ccomp and CBN. The drawing primitives
(rectangles, wires, via stacks, placing a kit device, labels) are in
`layout/draw.tcl`, which the script sources and which refuses two device
sizes that Magic would give one cell name. The CSA's reference currents,
its Vx, Vy and vc1 references and the filters of the M2, M5, Vx, Vy and vc1
gates stand in the schematic-only cell csa_ref, so the core stays compact.
The script takes every device size from the schematic netlist
`build/csa.spice`.

The matching that the core needs is drawn as follows. M1's 26 fingers stand
in one row with a dummy finger inside its ring at each end, tied to vss,
and M1C's 26 fingers stand in a row over them at the same pitch. The
eleven M2 slices stand in one row with the two halves of M2R beside the
centre slice, so that the mirror ratio holds against gradients, and a
Metal5 strap feeds vdd along the row. MBN and MFN, and MBP and MFP, are
common-centroid pairs (ABBA). M5R stands between the two halves of M5. Cf
sits under M1, so that in runs straight down from M1's gate bar to its
bottom plate, with Mf and Ccomp beside it. CBN, the PMOS booster's
compensation, is a PMOS capacitor in inversion (gate on g3, source, drain
and well on vdd), so the core's only MIM is Cf and Ccomp. Every port and
every inner net that a bench probes is labelled on metal in the top cell.

`signoff run signoff/csa.toml` (kind analog) ends in SIGNOFF PASS: zero
errors in the kit's KLayout DRC, an LVS match, and csa_gain and the ENC on
the extracted core inside the schematic channel at every corner, with the
planted layout slip (one M2 slice's drain strapped to vdd) caught by LVS.
`doc/csa_layout.png` is made from the GDS by `make picture`
(`layout/picture.py`).

![Drawn CSA core](doc/csa_layout.png)

## Results

Every figure below comes from `signoff run signoff/sarpik.toml` at the four
corners of the locked limits, which ended in SIGNOFF PASS on the channel as
committed. In every bench the csa core is its extracted layout (capacitance
only) and the other blocks are their schematic netlists with estimated wire
loads, so each figure is from the extracted core in the schematic channel.
signoff's table marks every row "met on the schematic", because those blocks
stay schematic; `signoff run signoff/csa.toml` holds csa_gain and the ENC as
met on the extracted core alone, with the same figures, and ended in SIGNOFF
PASS with a core of 25,150 um2. CI makes both runs on every landing.

| Corner | Process | vdd (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| typical | tt | 1.2 | 27 | typical |
| slow | ss | 1.08 | -40 | high |
| slow_hot | ss | 1.08 | 85 | high |
| fast | ff | 1.32 | 85 | low |

| Row (bench) | Limit | typical | slow | slow_hot | fast |
|---|---|---|---|---|---|
| CSA open-loop gain (csa_gain) | at least 75 dB | 81.69 | 81.17 | 81.44 | 80.27 |
| CSA gain, 30 mismatch samples, least (csa_gain) | at least 75 dB | 78.64 | | | 77.64 |
| ENC at 5 pF (enc) | at most 600 e- | 482.6 | 441.6 | 550.4 | 517.2 |
| Conversion gain (channel) | 0.85 to 1.15 mV/fC at typical, 0.7 to 1.3 elsewhere | 0.978 | 0.915 | 0.888 | 1.041 |
| INL, 1 to 100 fC (channel) | at most 1 % | 0.031 | 0.045 | 0.038 | 0.060 |
| Peaking time (channel) | 63 to 117 ns | 80.6 to 81.4 | 88.1 to 89.1 | 96.6 to 97.6 | 73.4 to 74.1 |
| Undershoot after 100 fC (undershoot) | at most 2 % | 0.053 | 0.010 | 0.030 | 0.161 |
| Tail from 1.2 us after 100 fC (undershoot) | at most 1.5 % | 0.005 | 0.006 | 0.010 | 0.008 |
| Undershoot after 2 fC (undershoot) | at most 2 % | 0.046 | 0.005 | 0.028 | 0.139 |
| Power at 1.2 V, idle (power) | at most 3 mW | 2.61 | | | |
| Gain from vdd to out - bl, 1 kHz to 20 MHz, highest (psrr) | at most -30 dB | -38.61 | -38.40 | -31.95 | -33.96 |
| out - bl after a 10 mV vdd step, 1 ns edge (psrr) | at most 0.3 mV | 0.094 | 0.086 | 0.192 | 0.158 |
| cap_cmim of one channel (cap_area) | at most 10,000 um2 | 5,190 | | | |
| Least margin of M1 to M5 and M1C over vdsat (op) | at least 20 mV | 66.2 | 95.0 | 60.6 | 41.9 |
| CSA loop phase margin (loops) | at least 60 deg | 64.4 | 62.9 | 62.3 | 67.5 |
| NMOS booster phase margin (loops) | at least 45 deg | 89.7 | 89.5 | 90.1 | 90.3 |
| PMOS booster phase margin (loops) | at least 45 deg | 88.2 | 88.5 | 87.3 | 87.8 |
| NMOS-side FVF phase margin (loops) | at least 45 deg | 60.0 | 66.1 | 70.8 | 62.9 |
| PMOS-side FVF phase margin (loops) | at least 45 deg | 111.2 | 120.1 | 142.3 | 112.7 |
| Shaper loop phase margin (loops) | at least 60 deg | 81.6 | 74.7 | 81.6 | 86.3 |
| Baseline follower phase margin (loops) | at least 60 deg | 95.6 | 95.7 | 96.2 | 96.1 |
| Baseline replica loop phase margin (loops) | at least 45 deg | 74.2 | 72.6 | 72.3 | 75.1 |
| M5R reference loop phase margin (loops) | at least 45 deg | 102.4 | 104.3 | 104.3 | 101.2 |
| Baseline mirror reference loop phase margin (loops) | at least 45 deg | 78.6 | 82.4 | 79.6 | 77.2 |
| Start-up, csa_out and out within 1 mV (startup) | at most 500 us | 188 | 237 | 213 | 131 |
| Model against transistors at 50 fC (model) | at most 3 % | 1.30 | 0.78 | 0.99 | 1.23 |
| Model charge gain at 50 fC (model) | 0.85 to 1.15 mV/fC | 0.991 | | | |

The peaking time is printed for each pulse from 1 to 100 fC, so each cell
gives the range. The mismatch runs (30 fixed-seed samples at typical) give
at most 0.22 % undershoot and 0.16 % tail after 100 fC, and 0.83 %
undershoot after 2 fC. The stretch rows give an ENC of 482.6 e- at typical
against 400 (missed) and an INL of 0.088 % up to 150 fC at typical against
0.5 % (met). Up to 150 fC the INL is 1.13 % at slow, where no row holds it,
because csa_out rests higher with M1 under its cascode and has less room
under the fold node. A Rpz of seven Mf copies moves the undershoot after
2 fC by about 0.3 % of the peak (`doc/crossings.rst`), so that row watches
the pole-zero match.

One channel holds 5,190 um2 of cap_cmim (Cf and Ccomp 589 um2 in csa, C0
2,664 in pz, Csh 1,804 in the shaper and Ctest 132 in the channel top).
The kit's layout rules recommend at most 174,800 um2 of MIM on a whole chip
(MIM.gR), so 33 channels fit on a chip, where the first release's
72,720 um2 let only 2 fit. The filters are MOS capacitors, and the shaper's
band limit at out is about 24 pF of thin-oxide MOS capacitance, two devices
of 48 pF in series on a gate line held near vdd.

The channel rejects its supply by at least 31.95 dB from 1 kHz to 20 MHz at
every corner, least at slow_hot, and a 10 mV supply step with a 1 ns edge
moves out - bl by at most 0.19 mV, about 0.2 fC. The datasheet gives the
rejection over frequency at every corner and the share of each block and
device in the noise (`make noise` prints it for one corner).

The charge of every test pulse is the source's step times Ctest as
simulated at that corner, measured by its admittance into the virtual ground
at 1 kHz, so the gain, INL and ENC follow the capacitor corner. The ENC is
taken on out - bl, because the next stage uses bl as the reference of out.
The runs at the crossings of the specification's ranges (`make crossings`,
on the schematic) are recorded in `doc/crossings.rst`, and
`doc/attempts/crossing_op_margin.rst` records the three attempts that
brought M2 over 20 mV with ss transistors and low-resistance passives.
Figures that are not yet met or not yet built stand in `signoff/pending`.

## Operating point

The op bench (`make op`, or `signoff sim signoff/sarpik.toml op --corner C`)
solves the channel's operating point and prints, for every device that
`benches/op.txt` lists, its margin over saturation in mV, which is vds less
vdss as the PSP model reports them (source to drain for PMOS). `benches/op.tcl`
finds each device inside its subcircuit by its model and the nets on its
drain, gate, source and bulk, so it finds the renumbered fingers of the
extracted core, and it takes the least margin where several fingers or
slices match. It fails when a listed device matches nothing and when the
channel does not rest in a working state. The row `csa_op_margin` holds the
least margin of M1 to M5 and M1C at 20 mV or more at every corner.

The figures below come from the op bench with the extracted core in the
schematic channel, at the four corners of the locked limits; the least
margin of M1 to M5 and M1C is 66.2, 95.0, 60.6 and 41.9 mV at typical, slow,
slow_hot and fast (`signoff run signoff/sarpik.toml`).

| Device | Role | typical | slow | slow_hot | fast |
|---|---|---|---|---|---|
| M1, M1C | input and its cascode | 140, 558 | 160, 461 | 139, 403 | 119, 663 |
| M2 | folding source, least of 11 slices | 66 | 95 | 61 | 45 |
| M3 | PMOS cascode | 363 | 170 | 183 | 559 |
| M4 | NMOS cascode | 153 | 227 | 144 | 72 |
| M5 | output sink | 96 | 160 | 89 | 42 |
| MBN | PMOS-side booster | 58 | 68 | 60 | 55 |
| MFN, MLS, MSK | NMOS-side FVF input, level shift and its sink | 230, 263, 213 | 331, 90, 318 | 244, 69, 226 | 123, 426, 117 |
| MBP | NMOS-side booster | 173 | 142 | 159 | 190 |
| MLBP, MLBPC | booster load and its cascode | 61, 154 | 84, 320 | 56, 132 | 29, 18 |
| M2R, M5R | mirror references | 62, 80 | 97, 99 | 57, 79 | 30, 53 |
| MPC, MNC | level shifts of M2R and M5R (csa_ref) | 114, 176 | 197, 288 | 94, 167 | 25, 72 |
| MNB, MNBC | sink of the cascode gate cgp (csa_ref) | 60, 225 | 69, 58 | 47, 41 | 43, 415 |
| MRV | vc1 reference current (csa_ref) | 272 | 81 | 90 | 476 |
| MR, MRC | M1 finger replica and its cascode (baseline) | 140, 569 | 161, 465 | 142, 411 | 117, 687 |
| MN0 | NMOS mirror reference (baseline) | 54 | 85 | 52 | 21 |
| MN3, MN3C | 10 uA share and its cascode (baseline) | 57, 188 | 87, 304 | 55, 173 | 24, 77 |
| MPREF, MPCR | source reference and its cascode (baseline) | 60, 111 | 99, 191 | 59, 87 | 26, 26 |
| MN2, MN2C | ib_csa_p sink and its cascode (bias) | 136, 296 | 219, 75 | 114, 121 | 57, 527 |

`make op` prints the rest. The devices below stay short of 20 mV at some
corner and were left so, because holding them would cost more than their
saturation is worth. Margins are in mV, from the same run. The measured
effects of the PMOS-side FVF and the shaper's sink were taken before Vy was
made from a diode, and were not taken again.

| Device | typical | slow | slow_hot | fast | Measured effect |
|---|---|---|---|---|---|
| MFBN (FVF shunt, NMOS side) | 137 | -32 | -54 | 308 | its Vds is xn, about 0.1 V at slow; fold within 3 mV of vxf there |
| MFP (FVF input, PMOS side) | 290 | 579 | 532 | -4 | src4 21 mV above Vy at fast |
| MLFP (FVF feed, PMOS side) | 224 | 78 | -24 | 377 | with MFBP below, src4 33 mV under Vy at slow_hot |
| MFBP (FVF shunt, PMOS side) | 22 | -122 | -178 | 165 | FVF loop gain 11.5 dB at slow_hot against 17.6 dB at typical |
| MLBPC (booster load cascode) | 154 | 320 | 132 | 18 | 2 mV short at fast only |
| MIN, MIP (shaper input pair) | 11, 10 | 9, 9 | -29, -30 | 14, 13 | under their cascodes MINC and MIPC; shaper loop phase margin 81.6 deg at slow_hot |
| MINC, MIPC (their cascodes) | 169, 168 | 57, 57 | 2, 1 | 306, 305 | headroom between ga and tail at slow_hot |
| MLAC, MLBC (load cascodes) | 103, 105 | 239, 240 | 109, 111 | -27, -25 | wider loads at W/L 80 leave them less Vsg at fast |
| M7, M8 (shaper output sink) | -50, -48 | -40, -39 | -65, -63 | -58, -54 | shaper loop gain 42.6 dB at fast, pzo within 0.5 mV of bl |
| M7C (shaper sink diode cascode) | 76 | 210 | 58 | -49 | its Vds and M7's add up to Vgs(M7), 0.17 V at fast |

The PMOS-side FVF devices cannot all be saturated over the supply range,
because the FVF node follows vdd through its reference while the shunt
device's gate is set from ground (see `doc/failures.rst`). The NMOS-side
FVF is folded: MLS holds its node fa one Vsg above xn and drives the shunt
gate fg, with MSK as its sink and MST freeing it at power-up, so MFN stays
saturated at every corner and the fold node follows vxf. The boosters
absorb the offsets that the others leave, and M5 keeps 89 mV at slow_hot
and M4 72 mV at fast. Holding the shaper's sink out of triode at rest (MNC
of 3 um, so Vcn rises) raises the shaper loop gain at fast from 42.6 to
49.0 dB, but doubled the INL at fast and still left M7C 120 mV in triode,
so the sink keeps its low Vds.

In csa_ref, MNC is a diode from ibn to na, so it no longer shares Vgs(M5R)
with M5R. ngr hangs 0.2 V under ibn on RNC, whose 1.2 uA MPS returns to
ibn, so M5R keeps its 10 uA within 1.5 %. MPC and M2R still share
Vsg(M2R), and MPC is 28 um with its n-well on vdd, which keeps its Vsg at a
lower Vdsat. ib_csa_p draws M2R's current through RPS, 20 mV under pgr,
while MPC's gate cgp and the booster load gates lgp come from their own
branch (MPD, RPC, MNB and MNBC), so the bias tree's stacked sink keeps
0.53 V at slow. In the baseline block the NMOS mirror runs at W/L 20 with
cascodes at W/L 40, and its gate line n0 hangs 0.17 V under the cascode
gate on RNB, so MN0 and every output sit at 0.16 to 0.20 V of Vds. Two
devices then fit under vgc at slow and under vg (0.33 V) at fast. With
ib_csa_p at its full 10 uA at slow and slow_hot, M1 carries 1.001 to
1.018 mA over the corners on the schematic, the most at slow_hot.

## Behavioural model

`model/` holds the channel as three Verilog-A modules, one a block, built
by OpenVAF (`make model`) into `build/model/` and loaded by ngspice through
`[spice] osdi`. The CSA (`sarpik_csa`) is a transconductance gm into rout
and cout, so that its load sets its gain as in the folded cascode, with Cf
across it, a soft clamp at the floor and ceiling of csa_out, and Mf as
I_sat (1 - exp(-V/Ut)) in the signal direction and the same law with its
own Ut_rev the other way. The pole-zero network (`sarpik_pz`) is C0 beside
eight copies of that law. The shaper (`sarpik_shaper`) takes the current
through R0 into its virtual ground, passes -Rsh times it through the RC
time constant and the lag of its finite loop gain, and clamps out softly
at its floor. Every module is continuous-time.

The command bench `model` (`benches/model.tcl`) takes every parameter from
block benches of the transistor channel at the corner it runs at: Ctest, Cf
and Rf from the closed loop at 100 kHz, gm, rout and cout from the loaded
open-loop sweep, the ceiling of csa_out where the gain of a held-input
sweep falls to 1 % and its floor from 1 pC of holes, I_sat, Ut and Ut_rev
from a DC sweep of the current drawn from in, C0 and R0 from the pole-zero
branch's admittance at 1 MHz, and Rsh and the two time constants from a
step into the pole-zero network and shaper. The fits are in
`measure/modelfit.tcl`. The bench then runs model and transistors side by side
at 50 fC and prints `peak_err_pct`, which the row `model_match` holds at
3 % at every corner, and the model's own charge gain, which the row
`model_gain_typical` holds at 0.85 to 1.15 mV/fC at typical. The model
agrees with the transistors up to 100 fC, but its ceiling compresses
pulses at other levels than the transistors do, so it misses at 150 fC and
under pile-up beyond Mf's current limit. `doc/model.rst` gives the
equations and what `make model-check` found, misses included.

The datasheet, `doc/datasheet.rst`, is written by `make datasheet`
(`datasheet/datasheet.tcl`, template `datasheet/sarpik.rst.in`) from the sign-off run, its own benches in
`datasheet/sarpik_datasheet.toml` and the model-check records.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, OpenVAF,
Magic, KLayout's Python (`$PYTHON_EXE`), tclsh with tcllib, gnuplot and
`signoff`. Every target builds what it needs from a fresh clone. The main
commands are:

    make sim CORNER=slow       # whole channel, 1 to 150 fC pulses
    make enc                   # ENC from .noise
    make noise CORNER=typical  # share of each block and device in the noise
    make layout extract        # Magic Tcl core, then post-layout benches
    make model-check           # Verilog-A model against transistors
    make datasheet             # doc/datasheet.rst and its plots
    make check                 # tests, then signoff run on every configuration

`make sim` takes typical, slow, slow_hot or fast and refuses any other name.
It prints each pulse's delivered charge, peak and peaking time, then the gain
of the best-fit line, the INL from 1 to 100 fC and the INL up to 150 fC.
`make enc` prints the ENC at the typical corner with the 5 pF detector it
assumed. `make noise` prints the total noise of out - bl, the share of
flicker noise, the share of each block and the twelve leading devices, from
the generator totals of ngspice's noise analysis on the schematic netlists,
where every device keeps its name. `make netlist` writes the leaf netlists
into `build/`, and `make test` runs the tcltest cases of the measurement
code and the datasheet generator. `make layout` draws the core into
`build/layout/csa.gds`, `make extract` runs `signoff run signoff/csa.toml`
(DRC, LVS, csa_gain and the ENC on the extracted core) and prints its table,
`make picture` remakes `doc/csa_layout.png`, `make op` prints the saturation
margins at every corner, and `make crossings` runs the crossing corners
outside CI. `make model` compiles the Verilog-A model. `make model-check`,
outside CI, fits the model at typical and slow and runs its 200-point charge
sweep and pile-up at rising rates against the transistors, and writes its
records into `doc/model_check/`. `make datasheet` runs the sign-off of
`signoff/sarpik.toml` when its results are missing, then the datasheet's own
benches, and writes `doc/datasheet.rst` and its plots from the template
`datasheet/sarpik.rst.in`, the sign-off run, those benches and the
model-check records; CI runs it after the sign-off.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it to run its
checks. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. The limits are locked in
`signoff/*.limits.toml` and are never changed; the limits of csa_ref, pz,
the shaper, the baseline block, the bias tree and the assembled channel
are copied already and wait for their layouts, which `signoff/pending`
lists as not drawn. `signoff/sarpik.toml` (kind models) lists the leaf
blocks with their built netlists, gives the csa core its layout key with
`parasitics = "c"`, so that every bench simulates the extracted core, and
holds the benches, the project's own rows, the Rpz fault and the two
entries of the Cf fault. Its project rows hold the supply rejection
(`psrr_band`, at most -30 dB from vdd to out - bl from 1 kHz to 20 MHz, and
`psrr_step`, at most 0.3 mV at out - bl after a 10 mV step with a 1 ns
edge) and the channel's MIM (`cap_cmim_area`, at most 10,000 um2 of
cap_cmim from the netlists, bench `cap_area`). `signoff/csa.toml` (kind
analog) holds DRC, LVS, csa_gain and the ENC on the extracted core and the
layout fault; its decks include the other leaf netlists through
`benches/leaves.inc`. Every bench is a plain ngspice deck except loops, op,
cap_area and model, which are command benches. loops inserts a Tian probe
into a copy of the netlist at each break point listed in
`benches/loops.txt` and runs the two probe analyses for each loop. loops
and op find each device by its model and terminal nets, because the
extracted core renumbers its devices and writes one device a finger.

The planted faults are patches that signoff applies to a copy. The Rpz
gates drawn on vdd must fail the row tail. Cf drawn as two units in the
schematic and the layout script (`tests/faults/cf_two_units.patch`, LVS
still matches) must fail gain_typical on the extracted core and
model_gain_typical on the model fitted from it, which shows that a slip in
the circuit moves the model. One M2 slice's drain strapped to vdd must fail
LVS in `signoff/csa.toml`.

## Files

| Path | Contents |
|---|---|
| `cells/` | leaf blocks as xschem schematics: csa, csa_ref, pz, shaper, baseline, bias |
| `top/sarpik.sp` | channel top level with Ctest and the wire loads between blocks |
| `model/` | Verilog-A model, one module a block |
| `layout/` | Magic Tcl script of the csa core, its drawing primitives (`draw.tcl`), the EXTBlock step and the picture script |
| `benches/` | ngspice decks, their common fixture, the loop and op device lists, and the scripts that the benches run (post scripts and command benches) |
| `measure/` | measurement procedures with their tcltest cases: ENC integrator, noise budget, INL fit, pulse, settling, rejection and recovery measures, MIM area, netlist reader, Tian loop probe, model fits and decks, records |
| `datasheet/` | datasheet template, its generator (inputs, plots, fields) with its tests, and the configuration of the datasheet's own benches |
| `model_check/` | `make model-check` script, its pile-up bench and configuration |
| `tests/` | test runner, the inputs of the tests in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, outside CI |
| `doc/` | datasheet and its plots, model guide and model-check records, design review, design failures, crossing runs, recorded attempts and the layout picture |

## Packages

CI installs make, patch, tcl, tcllib and gnuplot-nox from Debian, prints its
wall time and the CPU-minutes of user time of the whole run, and builds
`make enc` on its clean clone before `make check`, so that a target that
misses a prerequisite fails CI. On a clean clone of commit 941ccdd on 8
cores it took 26 min 28 s and 160.2 CPU-minutes, against a budget of 30 minutes
and 200 CPU-minutes, so that it also lands on a 2-core machine within its
2-hour limit. xschem,
ngspice, OpenVAF, Magic, KLayout with its Python, signoff and the IHP
SG13G2 kit come with the machine image.
