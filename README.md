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
| cal | input | test charge through the on-chip 200 fF Ctest, steps up to 0.75 V |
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
corners of the locked limits. In every bench the csa core is its extracted
layout (capacitance only) and the other blocks are their schematic netlists
with estimated wire loads, so each figure is from the extracted core in the
schematic channel. signoff's table marks every row "met on the schematic",
because those blocks stay schematic; `signoff run signoff/csa.toml` holds
csa_gain and the ENC as met on the extracted core alone, with the same
figures. CI makes both runs on every landing.

| Corner | Process | vdd (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| typical | tt | 1.2 | 27 | typical |
| slow | ss | 1.08 | -40 | high |
| slow_hot | ss | 1.08 | 85 | high |
| fast | ff | 1.32 | 85 | low |

| Row (bench) | Limit | typical | slow | slow_hot | fast |
|---|---|---|---|---|---|
| CSA open-loop gain (csa_gain) | at least 75 dB | 79.99 | 78.38 | 78.63 | 80.03 |
| CSA gain, 30 mismatch samples, least (csa_gain) | at least 75 dB | 77.61 | | | 77.93 |
| ENC at 5 pF (enc) | at most 600 e- | 471 | 427 | 534 | 495 |
| Conversion gain (channel) | 0.85 to 1.15 mV/fC at typical, 0.7 to 1.3 elsewhere | 0.978 | 0.907 | 0.876 | 1.061 |
| INL, 1 to 100 fC (channel) | at most 1 % | 0.033 | 0.034 | 0.044 | 0.064 |
| Peaking time (channel) | 63 to 117 ns | 82.1 to 82.7 | 92.8 to 93.5 | 102.7 to 103.6 | 71.5 to 72.0 |
| Undershoot after 100 fC (undershoot) | at most 2 % | 0.086 | 0.043 | 0.117 | 0.142 |
| Tail from 1.2 us after 100 fC (undershoot) | at most 1.5 % | 0.012 | 0.011 | 0.008 | 0.011 |
| Undershoot after 2 fC (undershoot) | at most 2 % | 0.082 | 0.033 | 0.114 | 0.145 |
| Power at 1.2 V, idle (power) | at most 3 mW | 2.58 | | | |
| Least margin of M1 to M5 over vdsat (op) | at least 20 mV | 71.9 | 88.9 | 53.2 | 26.5 |
| CSA loop phase margin (loops) | at least 60 deg | 73.3 | 72.0 | 73.3 | 75.8 |
| NMOS booster phase margin (loops) | at least 45 deg | 89.7 | 89.5 | 90.1 | 90.3 |
| PMOS booster phase margin (loops) | at least 45 deg | 88.9 | 89.6 | 89.1 | 92.3 |
| NMOS-side FVF phase margin (loops) | at least 45 deg | 87.9 | 92.4 | 91.4 | 104.6 |
| PMOS-side FVF phase margin (loops) | at least 45 deg | 111.0 | 119.2 | 142.8 | 112.7 |
| Shaper loop phase margin (loops) | at least 60 deg | 87.8 | 86.8 | 91.4 | 87.5 |
| Baseline follower phase margin (loops) | at least 60 deg | 95.0 | 94.6 | 95.5 | 95.7 |
| Baseline replica loop phase margin (loops) | at least 45 deg | 72.2 | 72.5 | 73.3 | 70.6 |
| M5R reference loop phase margin (loops) | at least 45 deg | 107.8 | 109.7 | 108.9 | 106.3 |
| Baseline mirror reference loop phase margin (loops) | at least 45 deg | 78.6 | 82.4 | 79.5 | 77.3 |
| Start-up, csa_out and out within 1 mV (startup) | at most 500 us | 193 | 235 | 227 | 136 |
| Model against transistors at 50 fC (model) | at most 3 % | 1.23 | 0.79 | 0.91 | 1.56 |
| Model charge gain at 50 fC (model) | 0.85 to 1.15 mV/fC | 0.990 | | | |

The peaking time is printed for each pulse from 1 to 100 fC, so each cell
gives the range. The mismatch runs (30 fixed-seed samples at typical) give
at most 0.22 % undershoot and 0.16 % tail after 100 fC, and 0.73 %
undershoot after 2 fC. The stretch rows give an ENC of 471 e- at typical
against 400 (missed) and an INL of 0.10 % up to 150 fC at typical against
0.5 % (met). A Rpz of seven Mf copies moves the undershoot after 2 fC by
about 0.3 % of the peak (`doc/crossings.rst`), so that row watches the
pole-zero match.

The charge of every test pulse is the source's step times Ctest as
simulated at that corner, measured by its admittance into the virtual ground
at 1 kHz, so the gain, INL and ENC follow the capacitor corner. The ENC is
taken on out - bl, because the next stage uses bl as the reference of out.
The runs at the crossings of the specification's ranges (`make crossings`,
on the schematic) are recorded in `doc/crossings.rst`. At one of them (ss
transistors with low-resistance passives at 1.08 V and 85 C) the least
margin of M1 to M5 is 15.8 mV (M2) against 20 mV; `signoff/pending` lists
it, and `doc/attempts/crossing_op_margin.rst` records the attempts.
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
least margin of M1 to M5 at 20 mV or more at every corner.

The figures below come from the op bench with the extracted core in the
schematic channel, at the four corners of the locked limits; the least
margin of M1 to M5 is 71.9, 88.9, 53.2 and 26.5 mV at typical, slow,
slow_hot and fast (`signoff run signoff/sarpik.toml`).

| Device | Role | typical | slow | slow_hot | fast |
|---|---|---|---|---|---|
| M1 | input | 843 | 756 | 710 | 864 |
| M2 | folding source, least of 11 slices | 72 | 89 | 53 | 131 |
| M3 | PMOS cascode | 398 | 205 | 226 | 518 |
| M4 | NMOS cascode | 113 | 199 | 108 | 26 |
| M5 | output sink | 95 | 160 | 89 | 42 |
| MBN | PMOS-side booster | 58 | 69 | 61 | 47 |
| MBP | NMOS-side booster | 171 | 141 | 157 | 187 |
| MLBP, MLBPC | booster load and its cascode | 61, 156 | 84, 321 | 56, 134 | 29, 20 |
| M2R, M5R | mirror references | 62, 80 | 97, 99 | 57, 79 | 30, 53 |
| MPC, MNC | level shifts of M2R and M5R (csa_ref) | 114, 176 | 197, 288 | 94, 167 | 25, 72 |
| MNB, MNBC | sink of the cascode gate cgp (csa_ref) | 60, 225 | 69, 58 | 47, 41 | 43, 414 |
| MN0 | NMOS mirror reference (baseline) | 54 | 85 | 52 | 22 |
| MN1, MN1C | Vx copy sink and its cascode (baseline) | 58, 250 | 81, 68 | 51, 58 | 35, 449 |
| MN3, MN3C | 10 uA share and its cascode (baseline) | 55, 147 | 87, 276 | 54, 137 | 23, 27 |
| MPREF, MPCR | source reference and its cascode (baseline) | 60, 111 | 99, 191 | 59, 87 | 26, 26 |
| MN2, MN2C | ib_csa_p sink and its cascode (bias) | 136, 296 | 219, 75 | 114, 121 | 57, 527 |

`make op` prints the rest. The devices below stay short of 20 mV at some
corner and were left so, because holding them would cost more than their
saturation is worth. Margins are in mV, from the same run. The measured
effects in the last column were taken before Vy was made from a diode, and
were not taken again.

| Device | typical | slow | slow_hot | fast | Measured effect |
|---|---|---|---|---|---|
| MFN (FVF input, NMOS side) | 75 | 396 | 269 | -210 | FVF loop gain 26.3 dB at fast against 40.6 dB at typical, fold 109 mV below Vx at fast |
| MFBN (FVF shunt, NMOS side) | 101 | -74 | -62 | 207 | FVF loop gain 30.6 and 32.4 dB at slow and slow_hot, fold within 9 mV of Vx there |
| MFP (FVF input, PMOS side) | 290 | 579 | 532 | -3 | src4 21 mV above Vy at fast |
| MLFP (FVF feed, PMOS side) | 224 | 78 | -24 | 376 | with MFBP below, src4 33 mV under Vy at slow_hot |
| MFBP (FVF shunt, PMOS side) | 22 | -122 | -178 | 165 | FVF loop gain 11.5 dB at slow_hot against 17.6 dB at typical |
| M7, M8 (shaper output sink) | -50, -49 | -40, -40 | -64, -63 | -58, -56 | shaper loop gain 42.6 dB at fast, pzo within 0.5 mV of bl |
| M7C (shaper sink diode cascode) | 76 | 210 | 58 | -48 | its Vds and M7's add up to Vgs(M7), 0.17 V at fast |

The FVF devices cannot all be saturated over the supply range, because the
FVF node follows vdd through its reference while the shunt device's gate is
set from ground (see `doc/failures.rst`). The boosters absorb the offsets
that they leave, and M5 keeps 89 mV at slow_hot and M4 26.5 mV at fast. Holding the
shaper's sink out of triode at rest (MNC of 3 um, so Vcn rises) raises the
shaper loop gain at fast from 42.6 to 49.0 dB, but doubles the INL at fast
(0.06 to 0.13 % up to 100 fC, 0.18 to 0.49 % up to 150 fC) and still leaves
M7C 120 mV in triode, so the sink keeps its low Vds.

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
misses a prerequisite fails CI. xschem,
ngspice, OpenVAF, Magic, KLayout with its Python, signoff and the IHP
SG13G2 kit come with the machine image.
