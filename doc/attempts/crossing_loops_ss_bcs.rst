crossing_loops_ss_bcs
=====================

At the crossing ``ss_bcs`` (ss transistors, low-resistance passives, 1.08 V,
85 C) the loops bench stopped at the PMOS-side FVF probe run, where ngspice
reported a singular matrix at lgp, so fvf_p, shaper, baseline, replica,
ngr_ref and bl_mirror were not measured there.

Analysis
--------

The probe deck of that run was solved again with its control block replaced
by an op and a print of 21 nodes, beside the op bench's deck at the same
corner. Both gave the same operating point to seven digits (csa_out
0.4762 V, bl 0.4741 V, src4 0.1430 V, xp 0.7543 V, fp 0.1479 V, lgp
0.4237 V), which is the working channel. The warning came before
"Starting dynamic gmin stepping", from ngspice's plain Newton start, and the
gmin stepping then converged. The op deck and the four probe decks that
ran before it at that corner also give up the plain start for gmin
stepping, without the warning. Both AC runs of the failed probe wrote all 201 rows, and their data
give 117.1 degrees at 267 MHz with 12.4 dB of loop gain. lgp has a DC path
through RLG, so no node floats. The stop came from the bench, which takes
every "singular matrix" line in the log for a failed run, and not from the
circuit.

Attempt 1: skip the plain Newton start and check the rest state
-----------------------------------------------------------------

Changed in the bench: the loops bench adds ``.options noopiter`` to every
probe deck, so ngspice goes straight to gmin stepping, and passes
``tian::measure`` control lines that solve the operating point first and
quit when csa_out or in sits more than 20 mV from bl, as the op bench does.
The failing run is then reported as "operating point is not a working
channel". ``tests/tian.test`` has a case for checks that hold and one for a
check that stops the run.

Run: ``signoff sim crossings/sarpik_crossings.toml loops --corner ss_bcs
--schematic --samples 0`` on the netlists of the failed run
(``build/crossfix/loops.ss_bcs.bench``).

Figures: all ten loops measured. csa 78.88, boost_p 87.07, boost_n 91.57 and
fvf_n 90.03 degrees, the same as in the failed run, and fvf_p 117.08,
shaper 90.80, baseline 95.44, replica 71.03, ngr_ref 107.05 and bl_mirror
78.59 degrees, every one over its limit.

The same bench then ran at the four locked corners and the ten crossings
with the divided Vy (``build/crossfix/a2``). Every loop was measured
everywhere, and at ``ss_bcs`` fvf_p has 157.0 degrees with 6.6 dB of loop
gain. Met.
