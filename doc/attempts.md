# Attempts at missed limits

Each attempt at a row of the specification that a run missed: what was tried, the figure, and the run that
gave it. All figures are from schematic simulations. The list of open items carries the row until it is met.

## function (the whole macro at every corner, at most 0 faults)

The row runs the macro command at tt, ss, ff, sf and fs, two mismatch samples each (see the macro run's
description in the README).

**Before any attempt.** CI's first full run (`signoff run signoff/nencell.toml` in CI on the previous submission) counted 1 fault
at fs (85 C), sample 1, and 0 in the other nine runs: cell 4 of the graded row lost a written 1 at code 49 in
the characterisation but held it at code 48 in the macro.

**Attempt 1: one time-step limit for every deck of the macro run.** The characterisation's staircase decks
stepped the hold in up to a fiftieth of the dwell (20 us at 85 C), the macro deck in a quarter of a slow cycle.
All decks now take at most a fifth of a slow cycle. `signoff sim signoff/nencell.toml macro --corner fs
--samples 2` then gave 0 faults in both samples. The next full run, CI on a clean clone on 2026-12-24
(10:03 to 11:15 UTC), gave 0 faults at tt, ff, sf and fs, and 1 at ss (-40 C), sample 2: cell 14 flipped at
code 12 in the macro and only from code 9 down in the characterisation. Figure: 1 fault in 10 runs.

**Attempt 2: the characterisation's restore edge (scratch runs, not adopted).** At ss, -40 C the graded codes
are 8, 12 and 16 (50 to 100 mV). In the characterisation of that sample the written node of cell 14 had leaked
from VARR to 46 mV at code 12 and 21 mV at code 9 by the end of the 5 s hold, and the read-back was decided
while VARR came back to VDD. The characterisation ramps VARR back in 50 ns. The macro's bypass brings it back
about 37 mV/ns at first (macro deck of the same run). The characterisation of this sample was rerun with
CI's decks and initialisation and a restore of 15 ns and of 500 ns, and scored against the graded records of
the CI run: 1 fault (15 ns), 1 fault (50 ns, the control, as in CI) and 5 faults (500 ns). A faster edge does
not remove the fault, and a slower one makes the characterisation disagree more, so the ramp stays at 50 ns.
Figure: 1 fault in 10 runs, unchanged.

**Attempt 3: the tolerances of a hold, and a cheaper macro run.** With abstol=1e-16 and reltol=1e-4 in every
deck of the macro run and the tree as landed otherwise, ss gave 1 fault in each sample (nencell design review
of the plan, Review of the stalled work, finding 20). With those tolerances and the cuts of the note Bench
times (staircases bounded by a DC retention sweep, a start from the solved reset state), ss gave 0 faults in
both samples, at 2,473 and 2,506 CPU-s a run against the 1,500 allowed (scratch `signoff sim`, 2026-12-25).
The cuts landed with ngspice's default abstol and reltol, which fit the allowance. At those tolerances
`signoff sim` at every corner, both samples (2026-12-25), gave 0 faults at tt, ss, ff and fs and 1 at sf
(-40 C), sample 1: cell 6 flipped at code 36 in the macro and held a written 1 at codes 36 and 37 in its
characterisation, which lost it at 38 to 43 and at scattered lower codes. 14 of that sample's 16 cells are
not monotonic in code, which is the solver noise of finding 20. Figure: 1 fault in 10 runs.

**Next.** The read-back of a cell whose written node has leaked close to VSS is set by the restore, not by
its retention. Two ways remain: the characterisation drives VARR through a copy of the regulator's bypass
and the array's load, so that its restore is the macro's; or the sequencer brings VARR back through the
regulator (code ramp) before it closes the bypass, so that such a cell settles as at a power-up in both.
The macro run now has the tolerances of a hold (abstol=1e-16, reltol=1e-4 in every deck that holds and
restores the row). At them the characterisation at sf, sample 2, still moved by up to four codes with the code
its staircase started from (Design failures, Bounded staircase broken at sf), so the reference itself is the
next thing to mend.

**Attempt 4: gear integration in the characterisation.** The one fault at sf, sample 2 (cell 13 kept its 1
at code 44 in the macro, lost from 45 down in the characterisation) came from the reference. In the staircase
decks the trapezoidal rule rang on the held 0 node at the hold's 5 ms steps, by tens of mV (Design failures,
Trapezoidal ringing in the hold at -40 C). With `method=gear` the staircases of that sample lost cell 13's 1
from code 43 down, which the macro's records at 44, 40 and 36 match, and no cell was out of order in code
(hand runs, 2026-12-25). The macro deck gave the same reads and records with gear, so it keeps the
trapezoidal rule. At tt and ss, sample 1 each, the characterisation with abstol, reltol and the largest step
halved once more (5e-17, 5e-5 and a tenth of a slow cycle) gave every outcome of both staircases unchanged
(hand runs of the decks of scratch `signoff sim` runs, 2026-12-25, schematic). The macro decks of tt
and ss, sample 1 each, with the same three halved, gave the same reads and records at 2,354 and 2,476 CPU-s
against 1,944 and 2,091. With gear
in the characterisation, both ss samples gave 0 faults (scratch `signoff sim`, 2026-12-25, 2,260 and 2,277
CPU-s a run), and the ss staircases took 60 to 84 CPU-s against 128 to 136 s on the trapezoidal rule.

**Attempt 5: the macro's own VARR in the power-up reference (scratch runs, not adopted).** Every fault
left is a power-up bit that the macro read otherwise than its characterisation. We reran the characterisation's
power-up deck of the graded row with its forced ramp replaced by the macro's own VARR (the macro deck's
`v(x1.vsense)` from the start of the clear, 54.45 us, points closer than 0.05 ns merged), in the run folders of
scratch `signoff sim signoff/nencell.toml macro --corner C --samples 2 -j 2` runs at tt, sf and ss
(2026-12-25, schematic, about 6 CPU-s a replay). The bits moved to the macro's for one cell only at tt sample 2
(cell 0 of cells 0, 3, 8 and 9) and one at sf sample 1 (cell 3 of cells 2, 3, 12 and 15), and for none at sf
sample 2. At tt sample 1 and both ss samples the replay read the characterisation's bits, as the macro did. So
the supply's waveform alone does not set these bits. What the single row lacks is the kick of all 16 wordlines
falling at the end of the clear, which a scratch deck of the whole array with the macro's VARR carried at tt
sample 2 at 104 to 144 CPU-s a deck (Design failures, Power-up reading on the slow clock). That deck has not been
run at the other samples and corners, and it would add about two minutes to a macro run already over its 25
CPU-minutes. The limit stays missed.

## CPU allowances (the plan's Benches and rows)

Not rows of the specification but allowances of the plan: a macro run 25 CPU-minutes, accuracy 6 s a run,
cell_mc 2.7 s a run, CI 400 CPU-minutes and 60 minutes on 8 cores. The open item bench_cpu carries them.

**Macro, attempt 1: cut the characterisation and the start (landed).** Staircases from four codes above the
highest fold of a DC retention sweep, and a start from the solved reset state. At the default tolerances ss
went from 1,589 and 1,617 CPU-s to 1,335 and 1,331 (scratch `signoff sim`, both samples, 2026-12-25).

**Macro, attempt 2: the tolerances of a hold with `bypass=1` in the macro deck (landed).** At ss, 2,473 and
2,506 CPU-s without bypass and 2,115 and 2,193 with it, every record equal. At sf, 1,619 and 2,532 CPU-s
(scratch runs of 2026-12-25; sample 2 ran its full staircase again, 207 s); the same sf deck rerun later gave
the same waveform point for point at 1,992 s against about 1,260 s the first time, so CPU figures on this
machine move by up to 60% with its load. In CI (clean clone, 2026-12-25, 09:18 UTC) the ten runs took
2,049 to 2,902 CPU-s, 389 CPU-minutes in all against 250. Figure: 2,902 CPU-s at sf, sample 2.

**Macro, attempt 3: levers on the macro deck's first 7 us (measured, not adopted).** At ss with the
tolerances and bypass (436 and 452 CPU-s): control bridges with 100 ps edges 409 and 477 s; gear 532 s;
`set xtrtol=7` 240 and 278 s. The last halves the cost but puts back ngspice's analog trtol of 7 in place of
the 1 it uses with XSPICE, which loosens the restore that cell_mc needed at trtol=1, so it is not used. In the
deck's first 7 us at ss, sample 2, 82% of the time points lie within 2 ns after a clock edge and 85% of the
steps are under 100 ps (from the run's written waveform): the cost is the circuit's own switching at these
tolerances. A tolerance cannot change inside one transient either: `option reltol`
between `stop` and `resume` left a test deck's step count unchanged.

**Accuracy, attempt 1: a DC sweep over the codes (2026-12-25, earlier session).** Did not converge (Design
failures, Accuracy as DC points): under `ngbehavior=hsa` ngspice solves each point of a .dc sweep from a cold
start, and the checkerboard cells fold.

**Accuracy, attempt 2: `bypass=1` on the transient.** 80 s a run at sf (earlier session); on the first 19.5 us
at sf, sample 11, 12.7 s against 9.9 s without it, with VARR at code 60 moved by 5.5 uV (hand runs,
2026-12-25). Not used.

**Accuracy, attempt 3: DC points with nodesets and tighter tolerances (hand runs at sf, sample 11,
2026-12-25).** The regulator and DAC alone converge in about 22 iterations a code from nodesets; with the
array a point needs 250 to 1,200 iterations or falls back to gmin stepping, and full 54-code sweeps took 6.5
and 8.7 minutes. Where a point converged, it agreed with the transient within 12 uV only at reltol=1e-5.
Nodesets on the 841 storage and loop nodes make an iteration about 40 times dearer, and parsing the deck alone
takes 5 to 6.6 s, so 6 s a run is out of reach for this deck; a failed DC point also falls back to a
transient operating point rather than stopping. Figure: 79 to 116 s a run on average at a corner (the two CI runs of 2026-12-25).

**Accuracy, attempt 4: fewer time points in the staircase (landed).** Of the 3,749 points the transient took at
ss, sample 1, about 2,900 were forced by its 50 ns largest step, and the matrix load took 78 of its 104 s. Steps of
up to 500 ns, code edges of 5 ns instead of 200 ps and 10 us for the first code (which starts from VARR at VDD)
took 1,063 points and 21.6 s. Against a reference with 50 ns steps and the same timing, every code moved by at
most 0.11 mV, a third of reltol x VARR. Halving the 2.5 us step as well moved code 10 by 0.28 mV (not settled),
steps of up to 1 us moved code 63 by 0.87 mV, and `bypass=1` saved nothing, so neither is used (hand runs at ss,
sample 1, 2026-12-25). With `signoff sim` on 2026-12-25 the deck took 24 s a run at ss and 29 s at ff against 77 s
at ff as before, both samples. The figures moved by at most 0.18 mV at ss (code 63 of sample 2, -2.44 to
-2.62 mV, the worst of the row) and 0.07 mV at ff. Figure: about 25 s a run, against 6.

**cell_mc, attempt 1: only what is read (landed).** The trials save q and qb after each `reset`, which drops
the save list, and the post-processing reads the sweeps with numpy's BLAS on one thread (it started a thread a
core at import). Python went from 0.81 to 0.29 CPU-s on CI's folder of ss, sample 1, with the same output (hand run,
2026-12-25). ngspice's part did not measurably change (3.3 to 4.3 s against 3.4 to 4.7 s, CI's ss
samples 1, 7 and 13 run twice each by hand), so a run costs about 4 s. Figure: about 4 s a run at ss.

**cell_mc, attempt 2: shorter hold sweeps and a reading without numpy (landed).** The hold butterflies swept
the forced node from -50 mV to VARR + 50 mV. Their stable points and lobes lie between VSS and VARR, so the
sweeps now run from the last point of that grid at or below -10 mV up to VARR + 10 mV, 1,693 points a sample
in place of 2,587. A start an ulp or two off the old grid moved drv0_mv by up to 6 uV in 6 of the 20 samples
(hand runs of the ss decks, 2026-12-25), so hold_bounds.awk writes the start in digits that ngspice reads back
as exactly the grid point. butterfly.py reads the sweeps in plain Python with numpy's arithmetic for
interpolation and rounding, which saves starting numpy in both of its calls. `signoff sim
signoff/nencell.toml cell_mc --corner ss --samples 20 -j 2` on the tree before (commit 76af903) and after,
run in turn five times each at a machine load of about 7 on 8 cores (2026-12-25, schematic), took 50.0 to
55.5 CPU-s before and 40.6 to 50.7 after, 2.64 and 2.22 s a run on average. Every printed figure of the 20
samples, the codes of the check trials and every sweep point the two trees share were the same. Only ss was
run. Figure: about 2.2 s a run at ss, against 2.7.
