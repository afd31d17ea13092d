# Flip time of the bitcell

Grading writes a cell's weak value at VDD, drops VARR to a code with the wordline low and both bitlines
clamped at VSS, holds it there for t_settle + t_hold and restores VDD before the read. This note records how
long that hold must be before the weak value is actually lost, and which hold the macro should use by
default. All figures are schematic.

## What sets the time

When VARR falls from VDD to a low code, the high storage node does not follow it. Its pull-up, whose gate
sits at the low node near 0 V, turns off once the node has fallen to about one PMOS threshold, so the node is
left stranded near 0.3 to 0.5 V. From there it only leaks away through subthreshold and junction currents of a few pA or
less into about 2 fF. Near the trip point the latch itself also regenerates on subthreshold current. Both
take milliseconds at 27 C. Until the node has leaked down, restoring VARR brings the written value straight
back, whatever the code.

## Runs

The runs use one bitcell under the grading bias of the cell_mc testbench (wordline low, bitlines at VSS,
VARR from a 100 Ohm source), with ngspice's gmin lowered to 1e-16 S. The default of 1e-12 S is larger than
the leakage near the trip point, and it moved the retention voltage by about 30 mV at 27 C.

Each trial writes the value at VDD, ramps VARR to the code in 1 us, holds it, and restores VDD in 0.5 us.
The hold is simulated with coarse time steps. The VARR edges use steps of at most 2 ns, because a restore
simulated with 20 ns steps flipped cells that finer steps keep. A trial counts as a flip when the cell reads
back the other value after the restore. The retention voltage of the weak value (the higher of drv0_mv and
drv1_mv) comes from cell_mc on the same seed.

| run | corner | samples | hold at the code | codes |
|---|---|---|---|---|
| flip-time scratch deck, restore after each hold | tt, 27 C, VDD 1.62 V | 10 (seeds 1 to 10) | 5 us x 2^hold, hold 0 to 12 | 40 down to 0 |
| the same deck, longer holds | tt, -40 C, VDD 1.8 V | 4 (seeds 1 to 4) | hold 0 to 20 | 48 down to 0 |

## Results at 27 C

The band is the code just below the retention voltage minus the highest code at which the weak value
flipped, so a band of 0 means the cell is graded at its DC retention voltage.

| hold | t_hold | cells flipped at any code | band (median, range) |
|---|---|---|---|
| 0 to 4 | 5 to 80 us | 0 of 10 | none |
| 5 | 160 us | 1 of 10 | 18 codes |
| 6 | 320 us | 6 of 10 | 11.5 (7 to 13) |
| 7 | 640 us | 9 of 10 | 6 (2 to 10) |
| 8 | 1.28 ms | 9 of 10 | 2 (1 to 7) |
| 9 | 2.56 ms | 10 of 10 | 1 (0 to 5) |
| 10 | 5.12 ms | 10 of 10 | 0.5 (0 to 2) |
| 11 | 10.24 ms | 10 of 10 | 0.5 (0 to 1) |
| 12 | 20.48 ms | 10 of 10 | 0 (0 to 1) |

Without a restore the nodes cross over in place after 2.1 to 10.4 ms at the first code below the retention
voltage (6 of 10 cells within 20 ms), 1.2 to 6.8 ms one code lower, and 0.6 to 2.4 ms far below it. The strong value is also lost at low
codes (up to code 10) after holds of 640 us or more, because by then both nodes have leaked to nearly the
same level and the restore decides like a power-up.

## Results at -40 C

The in-place crossing takes 1.1 to 2.9 s at the first code below the retention voltage and 0.4 to 1.1 s three
codes lower, about 400 times longer than at 27 C. Outcomes after a restore were erratic within a few codes of
the retention voltage. One cell with a retention voltage of 51 mV (code 8) flipped at code 12 after some
holds and not after longer ones, so these outcomes are not quoted here. They need a rerun with tighter
tolerances.

## Choice

A hold of 5 to 80 us grades nothing at 27 C, so the grade's hold must be milliseconds long. We use 10 ms from the
opening of the bypass to its closing at 27 C (at 20 MHz, hold = 11 gives 10.3 ms with t_settle), which grades a
typical cell within one code of its DC retention voltage. At -40 C the time must be about 400 times longer, and we
use 5 s (hold = 20, the longest that the sequencer takes, gives 5.2 s). At 85 C we use 1 ms (hold = 8, 1.3 ms). These three times are kept in
bench/hold.spice, which cell_mc (hold0_mv and hold1_mv) and the macro run both read.

The macro run cannot simulate millions of 50 ns cycles, so its clock slows in a grade's settle and hold, and the
sequencer's 100 cycles of t_settle and 100 of t_hold (hold = 0) then last the time above. Everywhere else, the
power-up reading included, the clock runs at 20 MHz.
