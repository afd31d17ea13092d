# Flip time of the bitcell

Grading writes a cell's weak value at VDD, drops VARR to a code with the wordline low and both bitlines
clamped at VSS, holds it there for t_settle + t_hold and restores VDD before the read. This note records how
long that hold must be before the weak value is actually lost, and which hold the macro should use by
default. All figures are schematic.

## What sets the time

When VARR falls from VDD to a low code, the high storage node does not follow it. Its pull-up, whose gate
sits at the low node near 0 V, turns off once the node has fallen to about one PMOS threshold, so the node is
left stranded near 0.3 to 0.5 V. From there it only leaks away through subthreshold and junction currents of a
few pA or less into about 2 fF. Near the trip point the latch itself also regenerates on subthreshold current.
Both take milliseconds at 27 C and seconds at -40 C. Until the node has leaked down, restoring VARR brings the
written value straight back, whatever the code. A cell read back before its nodes have crossed is graded by
where the restore resolves a half-finished flip, not by its retention.

## Runs

The trials are those of the cell_mc testbench (wordline low, bitlines at VSS, VARR from a 100 Ohm source), run
by hand on the decks that `signoff sim` wrote for cell_mc's samples, so each sample has the mismatch of its
cell_mc seed. Each trial writes the value at VDD, ramps VARR to the code in 1 us, holds it, and restores VDD in
0.5 us, in three transient pieces joined by .ic as in cell_mc. Every piece runs at the tolerances of a hold
(gmin=1e-16, abstol=1e-16, reltol=1e-4), and the restore at trtol=1 as well. The dwell at the code is the
sequencer's settle and hold at 20 MHz, 5 us x (2^hold + 1). A trial counts as a flip when the cell reads back
the other value after the restore. The DC retention voltage of the weak value (the higher of drv0_mv and
drv1_mv) comes from cell_mc on the same deck. The crossing times come from the hold piece of the longest hold,
without a restore.

All four runs were made on 2026-12-25 on schematic netlists.

| run | corner | cell_mc samples | hold setting | codes |
|---|---|---|---|---|
| A | tt, 27 C, 1.62 V | 1 to 10 | 0 to 12 | 40 down to 0 |
| B | tt, -40 C, 1.8 V | 1 to 4 | 10 to 24 | 48 down to 0 |
| C | ss, -40 C, 1.62 V | 1 to 10 | 14 to 24 | DC retention code + 2 down to 0 |
| D | tt, 85 C, 1.62 V | 1 to 10 | 0 to 10 | DC retention code + 2 down to 0 |

An earlier version of this study used ngspice's default abstol and reltol. At 27 C it gave nearly the same
bands, but at -40 C its outcomes near the retention voltage were erratic and were not quoted.

## Results

The band is the code just below the retention voltage minus the highest code at which the weak value
flipped, so a band of 0 means the cell is graded at its DC retention voltage.

At 27 C (run A):

| hold | dwell | cells flipped at any code | band, median (range) |
|---|---|---|---|
| 0 to 4 | 10 to 85 us | 0 of 10 | none |
| 5 | 165 us | 1 of 10 | 16 |
| 6 | 325 us | 5 of 10 | 10 (7 to 17) |
| 7 | 645 us | 8 of 10 | 5.5 (3 to 10) |
| 8 | 1.29 ms | 9 of 10 | 2 (1 to 8) |
| 9 | 2.57 ms | 9 of 10 | 1 (0 to 3) |
| 10 | 5.13 ms | 9 of 10 | 0 (0 to 1) |
| 11 | 10.3 ms | 10 of 10 | 0 (0 to 1) |
| 12 | 20.5 ms | 10 of 10 | 0 (0 to 1) |

At 85 C (run D):

| hold | dwell | cells flipped at any code | band, median (range) |
|---|---|---|---|
| 0 | 10 us | 7 of 10 | 14 (10 to 24) |
| 1 | 15 us | 7 of 10 | 7 (5 to 12) |
| 2 | 25 us | 8 of 10 | 3 (2 to 11) |
| 3 | 45 us | 9 of 10 | 2 (1 to 5) |
| 4 | 85 us | 9 of 10 | 1 (0 to 2) |
| 5 to 10 | 165 us to 5.13 ms | 10 of 10 | 0 (0 to 1) |

At -40 C (runs B and C):

| hold | dwell | B: cells flipped, band | C: cells flipped, band |
|---|---|---|---|
| 10 to 14 | 5.13 to 82 ms | 0 of 4 | 0 of 10 (hold 14 only) |
| 15 | 164 ms | 1 of 4, 10 | 0 of 10 |
| 16 | 328 ms | 3 of 4, 4 (3 to 9) | 0 of 10 |
| 17 | 655 ms | 4 of 4, 2 (1 to 4) | 1 of 10, 14 |
| 18 | 1.31 s | 4 of 4, 1 (0 to 1) | 7 of 10, 7 (3 to 11) |
| 19 | 2.62 s | 4 of 4, 0.5 (0 to 1) | 8 of 10, 1.5 (1 to 5) |
| 20 | 5.24 s | 4 of 4, 0 (0 to 1) | 9 of 10, 1 (0 to 5) |
| 21 | 10.5 s | 4 of 4, 0 (0 to 1) | 9 of 10, 0 (0 to 1) |
| 22 | 21.0 s | 4 of 4, 0 (0 to 1) | 10 of 10, 0 (0 to 1) |
| 23 and 24 | 42 and 84 s | 4 of 4, 0 (0 to 1) | 10 of 10, 0 (0 to 0) |

Without a restore the nodes cross over in place at 27 C (run A, hold 12) after 2.1 to 10.4 ms at the first code
below the retention voltage (6 of 10 cells within 20 ms), 1.3 to 6.8 ms one code lower and 0.6 to 2.3 ms eight
codes lower. At -40 C (run B, hold 20) they take 1.1 to 2.9 s at the first code below (3 of 4 cells) and 0.4 to
1.1 s three codes lower, about 400 times longer than at 27 C. At 85 C (run D, hold 10) they take 50 to 330 us
at the first code below (8 of 10 cells).

Most cells lose the weak value at every code below their highest flip. In sample 5 of runs A and C and samples
3 and 5 of run D, the weak value is lost only in a band of two to seven codes just below the retention voltage
and comes back at every lower code, where both nodes end the hold near balance and the restore resolves them
to the written value. Such a cell is still graded at its retention voltage, but a bisection over codes can miss
its band, which is why cell_mc's hold0_est_mv and hold1_est_mv are only estimates. The strong value was
tried in run A at holds 7 to 12 and was lost only in sample 5, at codes up to 4 after 1.3 ms and up to 8 from
5.1 ms. Between 40 and 60 mV that cell has a single stable point, on the side of the strong value but only
about 3 mV from balance, and the restore resolves it to the weak value. cell_mc's check trial reported this
case as lost_above_drv until its DC retention read counted a value held only where the cell is bistable.

## The hold at -40 C

At tt, 1.8 V (run B) the 5.24 s hold grades every cell within one code of its DC retention voltage, the same
bands as 84 s. At ss, 1.62 V it does not. In run C it grades 8 of 10 cells within one code, one (sample 8) five
codes low, and misses one (sample 5), whose weak value is lost only at codes 11 and 12 and only from 21 s. At
5.24 s the weak value of sample 1 is still on its way over at the first code below retention (code 9, its 0 node
at 6 mV and its 1 node at 33 mV with VARR at 56 mV).

The graded row of the macro shows the same. In its characterisation at ss, sample 1 (the macro run's
characterisation alone, run through `signoff sim` on 2026-12-25 with the dwell of bench/hold.spice and with it
scaled by 4 and 16), cell 11 ends the 5 s hold at code 12 with its 0 node at 29.8 mV of 75 mV, and at code 18,
the highest code at which it loses its 0, at 18.8 mV of 112.5 mV. Its flip is still under way at both, and the
restore resolves it. Over both samples, 27 of the row's 64 grades (16 cells, each value) move when the dwell
grows from 5 s to 20 s. 25 rise by one to three codes, one falls by a code, and one cell that kept its 0 at 5 s
loses it from code 14. From 20 s to 80 s only 5 grades move, four by one code and one 1 newly lost at code 10.

So at -40 C and the slow corner the 5 s hold grades a flip time, about one code below the DC retention voltage
for a typical cell and up to five codes for a slow one. A hold of about 20 s (hold = 22, 21.0 s at 20 MHz) grades
every cell of run C within one code of its DC retention voltage. The sequencer takes at most hold = 20
(HOLD_MAX), and its period counter has 21 bits, so hold = 22 needs HOLD_MAX = 22 and a 23-bit counter. Until the
sequencer allows it, bench/hold.spice keeps 5 s at -40 C, because the benches must use a hold the sequencer can
make.

## Choice

A hold of 5 to 85 us grades nothing at 27 C, so the grade's hold must be milliseconds long. We use 10 ms from the
opening of the bypass to its closing at 27 C (at 20 MHz, hold = 11 gives 10.3 ms with t_settle), which grades
every cell of run A within one code of its DC retention voltage. At 85 C we use 1 ms (hold = 8, 1.3 ms), which
run D shows is ample. At -40 C we use 5 s (hold = 20, the longest that the sequencer takes, gives 5.2 s), which
at ss grades a flip time for some cells, as above. These three times are kept in bench/hold.spice, which
cell_mc (its short-hold trials) and the macro run both read.

The macro run cannot simulate millions of 50 ns cycles, so its clock slows in a grade's settle and hold, and the
sequencer's 100 cycles of t_settle and 100 of t_hold (hold = 0) then last the time above. Everywhere else, the
power-up reading included, the clock runs at 20 MHz.
