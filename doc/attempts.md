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
Before either, the macro run needs the tolerances of a hold, or its characterisation is not monotonic in code
at -40 C, and that needs a macro deck cheaper than 25 CPU-minutes at them.
