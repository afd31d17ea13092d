# Bench times

CI runs every bench at every corner of the locked limits, eight runs at a time on 8 cores, one ngspice thread a
run. The budget is 400 CPU-minutes of simulation and 60 minutes of wall time, split into an allowance for each
bench so that the parts not built yet (the extracted regulator, the model, the planted faults) still fit. A
macro run may take at most 25 CPU-minutes and any other run 5, because signoff starts runs in row order and a
long run left last sets the wall time.

ngspice's times below are its "Total analysis time" (`rusage time` at the end of each deck). The macro command
prints its own CPU time and that of its simulations as cpu_s. Every figure comes from schematic netlists.

## Allowances and CI

| bench | runs in CI | allowance, CPU-minutes in all | a run | before: CPU a run, mean (longest) at tt, ss, ff, sf, fs | after: the same | CPU-minutes in all, before and after |
|---|---|---|---|---|---|---|
| macro | 10 (2 samples at 5 corners) | 250 | 25 min | 1,152 (1,179), 1,276 (1,287), 1,192 (1,205), 1,451 (1,456), 1,332 (1,362) s | 2,133 (2,155), 2,419 (2,504), 2,078 (2,108), 2,773 (2,902), 2,251 (2,261) s | 213 and 389 |
| cell_mc | 1,000 (200 samples at 5 corners) | 45 | 2.7 s | about 4.9 s at ss | about 2.2 s at ss (see below) | about 80 and about 37 |
| accuracy | 100 (20 samples at 5 corners) | 10 | 6 s | 84 (97), 79 (94), 89 (97), 100 (118), 94 (107) s | 97 (121), 116 (128), 108 (130), 106 (118), 108 (126) s | 149 and 178 |
| settling | 5 | 15 | 3 min | 109, 99, 105, 112, 115 s | 125, 125, 117, 133, 127 s | 9 and 10 |
| stability | 5 | 6 | 72 s | 46, 56, 34, 73, 32 s | 45, 63, 39, 81, 40 s | 4 and 5 |
| read | 2 (ss at -40 and 85 C) | 1 | 30 s | 29 and 32 s at ss | 35 and 38 s at ss | 1 and 1 |

"After" is CI on a clean clone on 2026-12-25 (`.ci/run` with an empty HOME, 09:18 to 10:41 UTC, commit
83e986b), which printed "CI wall time: 4950 s" and the verdict SIGNOFF OPEN. Its macro runs are the first at
the tolerances of a hold (abstol=1e-16, reltol=1e-4) with `bypass=1` in the macro deck; sf, sample 2 ran its
staircase of 0s again from code 63 after the bounded one broke its bound. Its simulations took about 650
CPU-minutes against the 400 of the budget, and its wall time (83 minutes) lies beyond the 60 but within CI's
120: the ten macro runs take two waves of 35 to 48 minutes on 8 cores. The other benches did not change,
so their rise against "before" (accuracy by 15 to 45% at a corner) is the machine's spread, which is as
large for one deck run twice (The macro run at sf, below). cell_mc's DC sweeps print no analysis time; its
figure comes from hand runs (below).

The latest CI on a clean clone (2026-12-25, 20:44 to 21:34 UTC, commit 76a1861, `.ci/run` with an empty HOME)
printed "CI wall time: 2948 s" and SIGNOFF OPEN, with the same fault counts as the run of 651bdfc below. Its macro
runs took 1,342 and 1,430 CPU-s at tt, 1,601 and 1,585 at ss, 1,417 and 1,451 at ff, 1,747 and 1,807 at sf and
1,493 and 1,497 at fs, 256 CPU-minutes in all against 250; ss and sf are over the 1,500 of a run. Accuracy took
2,636 s of analysis time over its 100 runs (44 CPU-minutes against 10), settling 350 s, stability 193 s and read
37 s. With cell_mc at about 2.2 s a run (37 CPU-minutes), the simulations came to about 350 CPU-minutes against
400, and the wall time to 49 minutes against 60. The machine had been restarted shortly before; the same macro
runs took up to a quarter longer in the run of 651bdfc, so these figures move with the machine.
A second CI on a clean clone, of 537a49d (the same tree with these figures written in) and with the locked
limits beside it (2026-12-25, 21:40 to 22:30 UTC), printed "CI wall time: 2985 s", LOCK PASS and SIGNOFF OPEN
with the same fault counts. Its macro runs took 1,491 to 1,880 CPU-s (266 CPU-minutes in all), accuracy 2,336 s
over its 100 runs (39 CPU-minutes), settling 350 s, stability 188 s and read 39 s: about 350 CPU-minutes with
cell_mc's estimate.

A third CI on a clean clone, of 770c2ab (2026-12-26, 06:39 to 08:03 UTC, `.ci/run` with CI=true, an empty HOME
and the locked limits beside it), ran decks whose text differs from 537a49d's only in comment lines. It printed
"CI wall time: 5015 s", LOCK PASS and SIGNOFF OPEN with the same fault counts. Its macro runs took 2,668 and
2,778 CPU-s at tt, 2,964 and 2,974 at ss, 2,671 and 2,791 at ff, 3,229 and 3,251 at sf and 2,242 and 2,275 at fs
(464 CPU-minutes in all), and accuracy 3,789 s over its 100 runs (63 CPU-minutes). Summed "Total analysis time"
of settling was 120 to 133 s a corner (638 s), of stability 35 to 78 s (253 s) and of read 33 and 30 s. With
cell_mc's estimate that is about 580 CPU-minutes against 400, and 84 minutes of wall time against 60, both over
on this machine for the same decks. A fourth, of 3b40cbd (2026-12-26, 08:11 to 09:16 UTC, the same decks, the
locked limits copied beside the clone), printed "CI wall time: 3886 s", LOCK PASS and SIGNOFF OPEN with the same
fault counts; its macro runs took 1,904 to 2,382 CPU-s (342 CPU-minutes in all) and accuracy 3,417 s (57
CPU-minutes).

The CI on a clean clone before it (2026-12-25, 14:49 to 15:56 UTC, commit 651bdfc) printed "CI wall time: 3997 s"
and SIGNOFF OPEN. Its macro runs, with the power-up reading on the 20 MHz clock and the staircases on gear, took
1,653 and 1,758 CPU-s at tt, 1,917 and 1,925 at ss, 1,701 and 1,693 at ff, 2,115 and 2,028 at sf and 1,768 and
1,744 at fs, 305 CPU-minutes in all against 250. Accuracy took 8,997 s of analysis time over its 100 runs (150
CPU-minutes), settling 686 s, stability 268 s and read 67 s. With cell_mc at about 4 s a run, the simulations
came to about 530 CPU-minutes against 400, and the wall time to 67 minutes against 60.

"Before" is CI on a clean clone earlier on 2026-12-25 (04:33 to 05:30 UTC, commit ee3679c), with the macro
run at ngspice's default abstol and reltol, which printed "CI wall time: 3376 s"; cell_mc's figure there is
`signoff sim signoff/nencell.toml cell_mc --corner ss` timed with /usr/bin/time at 2 and 6 samples (10.7 and
30.1 CPU-s, so about 4.9 s a run with its post-processing). CI on 2026-12-24 (10:03 to 11:15 UTC), before the
macro rows came first, took about 430 CPU-minutes and 4,300 s of wall time.

The accuracy bench now takes steps of up to 500 ns with 5 ns code edges, and gives its first code 10 us.
With `signoff sim` on 2026-12-25, both samples, it took 24 s a run at ss and 29 s at ff, against 77 s at ff for
the deck before, and the figures moved by at most 0.18 mV (Attempts at missed limits, Accuracy, attempt 4). That
is still about four times its 6 s. A DC point at each code, which the allowance assumes, did not converge (Design
failures, Accuracy as DC points).

## The macro run at ss

Each line is a scratch `signoff sim signoff/nencell.toml macro --corner ss --samples 2 -j 2` on 2026-12-25,
with six to eight runs sharing the machine's 8 cores.

| tree | abstol, reltol | CPU a run, samples 1 and 2 | faults | graded codes |
|---|---|---|---|---|
| as landed before (full staircases, transient operating point) | defaults | 1,589 and 1,617 s | 0 and 1 | 16, 12, 8 and 16, 12, 8 |
| with the cuts below, as landed now | defaults | 1,335 and 1,331 s | 0 and 0 | 16, 12, 8 and 17, 13, 9 |
| the cuts and `bypass=1` in the macro deck | defaults | 1,130 and 1,139 s | 0 and 0 | as above |
| the cuts, tolerances of a hold | 1e-16, 1e-4 | 2,473 and 2,506 s | 0 and 0 | 16, 12, 8 and 16, 12, 8 |
| the cuts, tolerances of a hold and `bypass=1` | 1e-16, 1e-4 | 2,115 and 2,193 s | 0 and 0 | as above |
| the same, staircases on gear (commit 1de79de) | 1e-16, 1e-4 | 2,260 and 2,277 s | 0 and 0 | 16, 12, 8 and 16, 12, 8 |

In sample 1 as landed before, the decks took 5 s (power-up), 165 and 166 s (staircases) and 1,252 s (macro deck,
with the transient operating point). As landed now they take 4 s (power-up), 4 and 4 s (DC retention sweeps),
81 and 66 s (staircases), 7 s (reset state) and 1,170 s (macro deck).

On gear (the last line) the ss staircases took 83.6 and 60.7 CPU-s in sample 1 and 70.0 and 60.2 s in sample
2, and the macro deck 2,091 s in sample 1. The power-up deck at tt on the 20 MHz clock took 2.6 to 4.5 CPU-s
(scratch `signoff sim` at tt, both samples, 2026-12-25).

The cuts are these:

- The characterisation's staircases start four codes above the highest VARR at which a DC sweep of the row
  loses a cell's value, at codes 23 to 26 at ss, in place of code 63. A code above that bound keeps every
  cell at DC, so it counts as kept. The command fails if a cell flips within two codes of the top.
- The macro deck starts from the reset state solved at ngspice's default tolerances, and its operating point
  converges (the command prints `operating points: converged`). Before, it fell back to a transient one.

`bypass=1` in the macro deck is not used. At the default abstol and reltol it changed outcomes: with it, cell 0
of sample 1 never flipped where it flipped at code 8 without it, and cell 4 of sample 2 flipped at code 9
against 13 without it. At abstol=1e-16 and reltol=1e-4 every record of both samples was the same with and
without it. At the default tolerances the restore of a cell left near balance is decided by solver noise, so
the old tree and the cut one already differ in the characterisation (sample 1, codes losing a 0: cell 0 at 8
against 11, cell 3 at 9 against 6, cell 8 at 5 against never) and in three records, with the same fault count.
At the tolerances of a hold, the bounded staircases gave sample 1 the codes losing a 0 that a full staircase
gave (nencell design review of the plan, Review of the stalled work, finding 20) in 15 of 16 cells, and
cell 6 one code higher (3 against 2).

In CI on 2026-12-25 the landed macro run took 1,265 and 1,287 CPU-s at ss, with 0 faults, and every run's
operating points converged. At the tolerances of a hold, with `bypass=1`, CI's ss runs
(09:18 UTC) took 2,334 and 2,504 CPU-s, with 0 faults and the graded codes 16, 12, 8 in both samples.

The macro run now runs at the tolerances of a hold, abstol=1e-16 and reltol=1e-4 in the power-up deck, the
staircases and the macro deck, with `bypass=1` in the macro deck alone (the last line of the table). The DC
retention sweeps keep the default abstol and reltol (Design failures, DC retention sweep at the hold's
tolerances), and so does the reset state, which only starts the macro deck. That costs a run at ss 2,115
and 2,193 CPU-s against the 1,500 allowed: the open item bench_cpu.

## The macro run at sf

Scratch `signoff sim signoff/nencell.toml macro --corner sf --samples 2 -j 2` on 2026-12-25 at the
tolerances of a hold with `bypass=1`, on the tree as landed (each deck's CPU is printed by the command):

| run | power-up, retention, staircases, reset | macro deck | CPU a run | faults |
|---|---|---|---|---|
| first, sample 1 (6 runs on the machine) | 4, 4 and 3, about 150 and 141 s (wall), 9 s | about 1,260 s (wall) | 1,619.5 s | 0 |
| first, sample 2 | staircase of 0s broke its bound (Design failures) | | failed | |
| again, sample 1 (2 runs on the machine) | 3.5, 3.6 and 3.4, 176.3 and 167.2, 11.4 s | 1,991.5 s | 2,359.1 s | 0 |
| again, sample 2 | 3.7, 3.1 and 4.0, 173.3 then 206.6 (full) and 139.5, 8.6 s | 1,989.8 s | 2,532.1 s | 1 |

The first and second runs of sample 1 wrote the same waveform, point for point (54,635 time points), yet
its macro deck took about 1,260 s of CPU the first time and 1,992 s the second. CPU figures on this machine
thus move by up to 60% with what else runs on it; the runs of one table were made together. At sf the
bounded staircases start at code 48 to 50, so they save only about 35 s each against a full one.
The time-out of a macro run is 90 minutes, since at these tolerances a run took up to 48 CPU-minutes in CI.

Levers measured on the macro deck's first 7 us (reset and checkerboard) at ss, samples 1 and 2, with
abstol=1e-16, reltol=1e-4, `bypass=1` and the start from the reset state (scratch `signoff sim`, 2026-12-25):

| change | CPU, samples 1 and 2 | time points | reads |
|---|---|---|---|
| none | 436 and 452 s | 10,038 and 10,638 | the 16 written bits |
| control bridges with 100 ps edges in place of 1 ps | 409 and 477 s | 9,697 and 10,277 | the same |
| `set xtrtol=7` (ngspice's trtol, which it lowers to 1 in a deck with XSPICE devices) | 240 and 278 s | 5,071 and 5,296 | the same |
| `method=gear` | 532 s (sample 1) | 12,958 | the same |

In the fast-clock phases most time points fall within about 1.5 ns of each clock edge, at steps below 0.1 ns.
trtol=1 thus doubles the deck's points. It is not raised, because it is the stricter setting, and cell_mc's
restore needed trtol=1 before its outcomes stopped depending on the solver (below), so the characterisation's
staircases, which run at ngspice's default trtol of 7, may need it too. A tolerance cannot be changed inside
one transient: `option reltol=1e-6` between `stop` and `resume` left the step count of a test deck unchanged
(hand run, 2026-12-25), so the fast phases cannot run at looser tolerances than the holds.

## cell_mc at ss

The short-hold trials now run at gmin=1e-16, abstol=1e-16 and reltol=1e-4, and the restore piece at trtol=1.
On 20 samples at ss (scratch `signoff sim ... cell_mc --corner ss --samples 20 -j 2`, 2026-12-25) the hold
figures changed in 19 samples, and the DC retention voltages, the read SNM and the retention outcome did not
change. Each trial's outcome at all 64 codes then equalled that of a reference with abstol, reltol and every
step halved, where the old deck agreed in 13 of 40 trials. A run took 2 to 4% more CPU (3 repeats of old and
new decks by hand with /usr/bin/time on a loaded machine, 3.50 against 3.63 s at ss, 3.22 against 3.19 s at tt).

The trials now save only q and qb after each `reset` (which drops the save list), and butterfly.py starts numpy
with one BLAS thread, since it started a thread a core at import. On CI's folder of ss, sample 1, the
post-processing went from 0.81 to 0.29 CPU-s with the same output. ngspice's part did not measurably change:
the decks of CI's ss samples 1, 7 and 13, run twice each by hand with and without the save lines on an idle
machine (10:45 UTC), took 3.3 to 4.3 s and 3.4 to 4.7 s of CPU with the same printed figures. So a run costs
about 4 s at ss against the 2.7 allowed.


Each value now gets one check trial two codes above its DC retention code (lost_above_drv) before its
bisection, and the trial's outcome bounds the bisection. On ss, sample 1, a run thus takes 8 short-hold trials
in place of 12. The deck calls butterfly.py once for the trial codes, which costs about 0.3 CPU-s, mostly
Python and numpy starting. The decks of ss samples 1, 9 and 18 (from `signoff sim ... cell_mc --corner ss
--samples 20 -j 2`, 2026-12-25, schematic), run three times each by hand on a machine shared at a load of 7 to
9, took 2.97 CPU-s before and 3.05 after on average, with the Python call. Over the whole scratch run of 20
samples, with post-processing and signoff's own work, the CPU went from 61.0 to 65.1 s (3.05 and 3.26 s a
run). The estimates hold0_est_mv and hold1_est_mv equalled the old hold figures in all 20 samples.

With a value retained only where the cell is bistable, both values share the weak value's retention voltage,
so the strong value's check trial runs at a higher code and its bisection takes one or two trials more. Over
20 samples at ss the decks ran 1,635 transients against 1,539 (three to a trial). The decks of ss samples 1, 9
and 18 (scratch `signoff sim ... cell_mc --corner ss --samples 20 -j 2`, 2026-12-25, schematic), each run three
times by hand beside the previous deck at a load of about 5.5, took 2.96 CPU-s on average against 2.72. The
whole scratch run of 20 samples took 65.8 CPU-s (3.29 s a run) against 65.1 before. So a run still costs about
4 s at ss, with every printed figure but drv0_mv and drv1_mv unchanged in all 20 samples.

The hold sweeps now run from -10 mV to VARR + 10 mV on the grid of the old sweeps from -50 mV to VARR + 50 mV,
and butterfly.py no longer starts numpy (Attempts at missed limits, cell_mc, attempt 2). `signoff sim
signoff/nencell.toml cell_mc --corner ss --samples 20 -j 2` on the tree before (commit 76af903) and after, run
in turn five times each at a load of about 7 (2026-12-25, schematic), took 52.8 and 44.4 CPU-s on average, 2.64
and 2.22 s a run, with every printed figure of the 20 samples unchanged. A sixth run of the tree after, alone,
took 54.4 CPU-s. The decks of ss samples 1, 9 and 18, run three times each by hand in turn, took 2.97 and 2.41
CPU-s in ngspice (with the call for the trial codes) and 0.27 and 0.15 s in the post-processing. The tree before
thus took about 2.7 s a run here against the 4 s of the earlier hand runs, which is the spread of this machine's
load. So a run costs about 2.2 s at ss against the 2.7 allowed, and CI's 1,000 runs about 37 CPU-minutes if ss
is typical of the corners.
