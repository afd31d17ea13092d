Design review
=============

Each row is a failing case found in the plan or later, with its severity, the fix (or the reason for none) and
the test or run that covers it. Bench names are those of ``signoff/nencell.toml``. The first nine rows come from
the review of the plan before any design work. Rows 10 to 12 come from a second reading of the plan. Nothing in
either review was simulated. The cases were worked by hand from the specification and the plan. Rows 19 to 24
and 26 to 29 come from the reviews of the first landing and of the work after it (nencell design review of the plan,
sections Review of the first landing and Review of the stalled work, findings 10, 18, 20, 22, 23, 24, 21, 12, 11 and 13).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - While the bypass holds VARR at VDD, the OTA sits at its rail. At 50 degrees of margin at code 63 it slews
       at a few hundredths of a volt a microsecond, so the pass gate needs 3 to 28 us to come back while the
       bleed empties VARR in about 1 us. Every grading step dips to 0 V.
     - Breaks settling and grading
     - A sense switch feeds the OTA a replica node while bypassed, and the OTA regulates a 1:10 replica pass into
       a replica bleed at the code, so the pass gate waits at its operating point (``park``).
     - ``settling`` at every code step, with ``varr_min_mv`` printed; ``macro``
   * - 2
     - The loop gain spreads 10 to 15 times over codes and temperature (pass gain V/(nU\ :sub:`T`) is 15 at code 63,
       -40 C and 1.6 at code 10, 85 C), so code 10 at fs crosses near 41 kHz and misses 5 us.
     - Breaks settling or phase margin
     - One of the two cures of the plan in the regulator: a constant sink on VARR or a nulling resistor in series
       with the Miller capacitor. Settling is budgeted as discharge plus recovery plus linear settling at code 10.
     - ``stability`` at codes 10, 32 and 63 with both loads; ``settling`` at codes 1 to 63
   * - 3
     - Near its trip point a cell flips on subthreshold currents in about a millisecond at 27 C and far longer at
       -40 C. With a 5 us hold almost nothing flips, while a model built on the DC retention voltage predicts
       half the row, so the agreement reads about 30 of 48.
     - Breaks agreement, and grading at cold
     - Programmable hold; a flip-time run on the cell; the characterisation of the graded row and the model use the
       retention that a cell shows for the run's own hold and bias.
     - ``cell_mc`` short-hold retention (``hold0_est_mv``, ``hold1_est_mv``); flip-time record; ``macro``
       characterisation
   * - 4
     - About 200 flops clocked at 20 MHz draw about 100 uA against the 40 uA grading-current row.
     - Breaks grading_current
     - Everything but the prescaled hold timer and the state is clock-gated with sky130_fd_sc_hd__dlclkp during
       settle and hold. The bleed is off while VARR is at VDD.
     - ``current`` with the gate netlist on kit transistors, in a hold at code 63
   * - 5
     - For the clear, a write driver with both pull-downs on would turn on both cross-coupled PMOS and draw about
       160 uA for the whole clear and hold, with the bitlines above VSS.
     - Breaks grading_current
     - Per-column NMOS clamps in the precharge hold both lines at VSS for the clear and the hold. The write driver
       never drives both lines low.
     - ``current``; ``macro`` prints the VDD current during the clear (``idd_clear_ua``)
   * - 6
     - At ss and sf, -40 C, 1.62 V a long PMOS input pair leaves the tail 40 to 50 mV at code 63.
     - Risks accuracy, settling and phase margin at codes 54 to 63
     - A wide weak-inversion input pair with L near 0.5 um in its own n-well tied to its source.
     - ``accuracy`` prints the tail's source-drain voltage at code 63 (``tail_vsd_mv``)
   * - 7
     - 1 kOhm of vref source resistance with the 5 uA string puts code 63 4.9 mV low.
     - Risks accuracy
     - vref is driven from at most 100 Ohm, a port condition, and every bench uses 100 Ohm.
     - Every bench that uses vref
   * - 8
     - Measured against its own final value only, a dead regulator whose bleed takes VARR to 0 V settles in
       1.4 us at every code.
     - A row that cannot fail
     - Settling is also held to k x 6.25 mV. A final value more than 8 mV off, or VARR that never leaves VDD, prints
       the whole step (20 us).
     - ``settling``
   * - 9
     - A macro run of 2,900 cycles on 2,300 devices, separate function and agreement runs and a long current deck
       put CI at 90 to 120 minutes.
     - Risks CI
     - One macro command serves the function and agreement rows, only the graded row is characterised, the current
       deck starts from reset with short clear and ramp, and the clock enters the co-simulation as a digital source.
     - CPU time of each bench at typical and CI's wall time, in the note Bench times (CI run of 2026-12-24: about
       72 minutes, over the plan's 40; open item bench_cpu)
   * - 10
     - The longest hold of a 4-bit hold field is 164 ms, while a cell near its trip point at -40 C needs about a
       second. Cold grading would give too low a code.
     - Breaks grading at cold
     - hold is 5 bits wide and its timer reaches 100 x 2^20 cycles (5.2 s) or more.
     - Sequencer; its self-checking bench is not built yet
   * - 11
     - At -40 C with a short hold no cell may flip at any code, every record reads code 0, and the function row
       counts no fault. A VARR that never leaves VDD gives the same records.
     - A row that cannot fail
     - The macro run slows its clock in the settle and hold, so that they last 10 ms at 27 C,
       1 ms at 85 C and 5 s at -40 C, and the characterisation holds the row for the same time. The macro command
       counts a fault for a row that shows no flip, one that shows no hold, and every cell whose graded outcome
       differs from its characterisation outside one code of a change of that outcome.
     - ``macro`` (``faults``, ``flips_high``, ``flips_mid``, ``flips_low``), with unit tests of the count
   * - 12
     - Settling is required from VDD to any code, but only codes 10 to 63 were stepped. Below code 10 the loop is
       slower still.
     - Risks settling
     - The settling bench also steps to codes 1, 4 and 7, held to the same rules.
     - ``settling``
   * - 13
     - When the bypass opens, the OTA sees VARR at VDD on the sense line before the bleed has pulled it down, winds
       the pass gate up, and VARR undershoots to 24 mV at code 10. Code 1 took 11.7 us (settling, tt).
     - Breaks settling
     - The sense switch moves from the replica to the sense line about 1 us after park falls.
     - ``settling`` (``varr_min_mv``)
   * - 14
     - A minimum-length bypass PMOS leaks 144 nA into VARR at ff, 85 C, against 60 nA, and code 1 sits at 12.8 mV.
     - Breaks accuracy at low codes, hot
     - The bypass is 2/0.5 um.
     - ``stability`` prints the array's leakage at 85 C; ``settling`` at ff
   * - 15
     - A cell whose power-up bit depends on the shape of the VARR ramp powers up one way in a forced-ramp
       characterisation and the other way in the macro. Graded against the wrong written value it counts as a
       fault, although the macro did its job.
     - A row that fails a working macro
     - The characterisation ramps VARR as the DAC and regulator do, grades both written values, and takes another
       power-up bit as a fault only where the cell's retention prefers its characterised bit by two codes or more.
     - ``macro`` (``record_faults``), with unit tests
   * - 16
     - The grading-current deck runs the sequencer's 1313 cells on kit transistors from reset into the hold, about
       570 cycles at 4 to 40 s of CPU a cycle and 10 GB, far beyond the plan's 15 minutes.
     - Breaks CI time
     - Open. The deck runs outside CI as ``make current``, with its output recorded.
     - ``make current``; signoff/pending
   * - 17
     - The macro run's characterisation simulated the hold with steps of 20 us at 85 C, against 1.25 us in the
       macro's deck. A cell at its retention limit then flipped at a code in one and not in the other, and the
       function row counted a fault at fs, sample 1, in CI's first full run.
     - A row that fails a working macro
     - Every deck of the macro run takes steps of at most a fifth of a slow cycle.
     - ``macro`` at fs (``signoff sim``, both samples 0 faults; CI run of 2026-12-24, both samples 0 faults)
   * - 18
     - At ss, -40 C the row is graded at 50 to 100 mV, where the written node leaks to tens of mV during the 5 s
       hold. The read-back is then decided while VARR comes back to VDD, and the characterisation's restore is
       not the macro's: cell 14 of sample 2 flipped at code 12 in the macro and from code 9 in the
       characterisation.
     - Fails the function row at ss; grades near the collapse depend on the restore edge
     - Open, three attempts recorded (Attempts at missed limits, section function). Candidate fixes: the
       characterisation restores VARR through a copy of the bypass and the array's load, or the sequencer
       restores through the regulator before closing the bypass.
     - ``macro`` at ss (CI run of 2026-12-24, 1 fault in sample 2; CI run of 2026-12-25, 0 faults in both
       samples and 1 at sf, sample 1, at the default abstol and reltol; CI run of 2026-12-25 at 09:18 UTC, at
       the tolerances of a hold, 0 at ss and 1 at sf, sample 2); signoff/pending
   * - 19
     - The default abstol (1 pA) lies far above the fA currents of a hold at -40 C, so a storage node drifts on
       solver error. cell_mc at ss, sample 57, graded the weak value at 168.75 mV against a DC retention of
       118 mV, which no DC-stable cell can give.
     - Breaks grading at cold
     - cell_mc's short-hold trials run at gmin=1e-16, abstol=1e-16 and reltol=1e-4, and the restore piece at
       trtol=1 as well. The macro run's power-up deck, staircases and macro deck run at them too (row 21).
     - ``cell_mc`` at every corner in CI. At ss, 20 samples, each trial's outcome at all 64 codes equalled that
       of a reference run with abstol, reltol and every step halved (scratch runs, 2026-12-25); the DC figures
       and the retention row did not change. The project row ``lost_above_drv`` (row 26)
   * - 20
     - CI took 72 to 82 minutes on 8 cores and about 430 CPU-minutes. The ten macro runs came last because
       signoff starts runs in row order, and the accuracy bench's transient staircase costs 76 to 105 s a run.
     - Risks every landing
     - The locked limits list the macro rows first. The macro run is cut as in row 23. The accuracy bench is
       not cut, because a DC point at each code did not converge (Design failures, Accuracy as DC points).
     - CI's wall time and CPU in the note Bench times; open item bench_cpu
   * - 21
     - At -40 C a cell ends the 5 s hold a few mV from balance, and at the default reltol the restore resolves
       it on solver noise. The characterisation's first staircase at ss, sample 1, moved for 13 of 16 cells with
       bypass or abstol alone, and 8 cells were not monotonic in code.
     - The function row at cold cannot be trusted, met or not
     - Every deck of the macro run that holds and restores the row runs at abstol=1e-16 and reltol=1e-4, the
       macro deck with ``bypass=1`` as well, which left every record of both ss samples equal. CI on a clean
       clone (2026-12-25, 09:18 UTC) gave 0 faults at tt, ss, ff and fs and 1 at sf, sample 2. That fault and
       the dependence on the staircase's first code (row 25) came from trapezoidal ringing on the held node, and
       the characterisation now integrates with gear (row 28). Halving abstol, reltol and the largest step once
       more changed no outcome of the characterisation or the macro deck at tt and ss, sample 1 each.
     - ``macro`` at every corner in CI (note Bench times); hand runs of 2026-12-25 (note Attempts at missed
       limits, function, attempt 4); open items function and bench_cpu
   * - 22
     - The macro deck's operating point fails gmin and source stepping, and the transient fallback takes about a
       minute of CPU and can leave latches metastable.
     - Costs a minute a run and leaves the start undefined
     - The macro command first solves the macro in reset, with the control lines on sources at their reset
       levels and ngspice's default tolerances, and starts the macro deck from its node voltages. The control
       bridges put out the reset levels until the host drives them.
     - ``macro``: its output line ``operating points`` reads ``converged`` when neither deck fell back
   * - 23
     - No macro run fitted its allowance of 25 CPU-minutes with the tolerances of a hold (37 to 45 CPU-minutes).
     - Sets CI's wall time
     - The characterisation's staircases start four codes above the highest fold of a DC sweep of VARR, in
       place of code 63, and the macro deck starts from the reset state (row 22). ``bypass=1`` changed two
       records at the default tolerances, and none at the tolerances of a hold, so the macro deck uses it only
       with those. A run still takes 27 to 42 CPU-minutes at ss and sf (scratch runs, 2026-12-25).
     - Note Bench times (ss, both samples, before and after); open item bench_cpu
   * - 24
     - The CPU allowances did not add up to the budget once the parts still to come were counted.
     - No later part could land within budget
     - One budget of 400 CPU-minutes and 60 minutes on 8 cores, split into an allowance for each bench (macro
       250, cell_mc 45, accuracy 10, settling 15, stability 6, read 1, and room for the model and the faults).
     - Note Bench times, table of allowances and CI's figures against them; open item bench_cpu
   * - 25
     - At the tolerances of a hold, a bounded staircase at sf, sample 2, found cell 15 losing its 0 at its top
       code 50 while it kept it at 45 to 49; run by hand from 52 and from 63 the same deck gave other codes for
       cells 3, 13 and 15, by up to four codes.
     - Failed a macro run at sf; the reference at -40 C depends on the steps before a code
     - Where a bounded staircase breaks its bound, the characterisation runs the full staircase from code 63
       and says so in its output. The dependence on earlier steps stays open with the function row.
     - ``macro`` at sf (``signoff sim``, 2026-12-25, Design failures, Bounded staircase broken at sf); unit test
       ``test_a_broken_bound_falls_back_to_the_full_staircase``; open item function
   * - 26
     - A scan of all 64 codes in every cell_mc run, to bound the short-hold grade against the DC retention
       voltage, would cost about ten times a run.
     - Would break the CI budget
     - Each value gets one short-hold trial two codes above its DC retention code (the voltage rounded up to
       the code grid), where it must be kept. A loss there is an error of the bench or the restore. The trial's
       outcome also bounds the bisection, so a run costs about the same as before.
     - Project row ``lost_above_drv`` at every corner; unit tests in ``test_butterfly.py``. Missed at tt, ff,
       sf and fs in scratch runs of 20 samples (2026-12-25), where every lost value took its DC retention
       voltage from a lone stable point within 3 mV of balance. With a value retained only where the cell is
       bistable (Design failures, Retention read from a lone stable point) the same runs gave 0 at every
       corner (2026-12-25, schematic)
   * - 27
     - The function row's fault count cannot fail on a wrong grade: a host with c0 and c1 swapped grades codes
       21, 17 and 13 at 22, 18 and 14 and every outcome falls within one code of a change, a halved hold moves
       the band by about a code, and a sense pulse dropped by a time-step reversal leaves sa_q at the last read
       (finding 12).
     - A row that cannot fail
     - The count adds a fault for a hold whose VARR level over its last 100 slow cycles is more than 8 mV from
       code x 6.25 mV, for a hold whose length between the bypass edges is off by more than one slow cycle,
       and for a count of sense-enable pulses at the sense amplifier that differs from the dry run's. The
       swapped c0 and c1 still pass, because one code is inside 8 mV (open item grading_faults).
     - Unit tests in ``test_score.py``; ``macro`` at tt, both samples (``signoff sim``, 2026-12-25, schematic):
       0 of each, 80 sense pulses in each sample
   * - 28
     - The characterisation's restore is a forced 50 ns linear edge through 100 Ohm at trtol 7, while the macro
       restores through the bypass into the array at trtol 1 (finding 11). At sf, sample 2, the macro kept cell
       13's 1 at code 44 and the characterisation lost it from 45 down.
     - Failed the function row at sf
     - Read from the macro's sense line, its restore reaches 10, 50 and 90% at 5, 19 and 58 ns. Replaying that
       edge in both staircases of the sample changed no outcome a grade uses, so the forced edge stays. The
       fault came from trapezoidal ringing of the held 0 node in the characterisation, which swung it by tens of
       mV, so the staircases integrate with gear, under which cell 13 is lost from code 43 down as the macro's
       records show. The macro deck, with the same reads and records under gear, keeps the trapezoidal rule.
     - Hand runs at sf, sample 2, 2026-12-25 (Design failures, Trapezoidal ringing in the hold at -40 C, and
       The characterisation's restore is not the macro's); ``macro`` at ss, both samples, 0 faults (scratch
       ``signoff sim``); open item restore_reference for the other corners
   * - 29
     - The macro run's clock slowed whenever the bypass was open, so the power-up reading took 10.2 ms at 27 C
       against 10.2 us on chip and leakage alone erased the checkerboard: a clear that never raised the
       wordlines would have passed (finding 13).
     - A part that was never tested
     - The host puts out slow_clock, high only in a grade's settle and hold, and the deck's clock follows it.
       The power-up reading runs at 20 MHz with ramp = 4, and the run fails if the slow stretches are not
       exactly the holds. On the fast clock the one-row power-up reference missed 4 bits at tt, sample 2: the
       clear's kick and the regulator's start-up set the bits, and only a deck with the whole array and the
       macro's own VARR read them all.
     - ``macro`` at tt, both samples (scratch ``signoff sim``, 2026-12-25); unit tests of the deck's clock and the slow windows in
       ``test_macro.py`` and ``test_score.py``; open item function_tt
   * - 30
     - After the scoring and the power-up clock were merged, the macro run called a window function that no
       longer existed, and every macro run of a clean-clone CI run crashed after its macro deck.
     - No function figure at any corner
     - The held VARR uses the window level of the clear current. A unit test fails on any name that the
       macro run's Python reads but nothing defines.
     - ``test_every_name_read_is_defined`` in ``test_macro.py`` (fails on the file before the fix); CI on a
       clean clone of 651bdfc, 2026-12-25, schematic
   * - 31
     - cell_mc's shortened hold sweeps started an ulp or two off the grid of the full sweep, and drv0_mv moved
       by up to 6 uV in 6 of 20 samples at ss.
     - Figures of the DC retention rows moved by less than their printed digits, but not repeatably
     - bench/hold_bounds.awk writes the start in 17 digits that read back as the grid point (Design failures,
       Hold sweep started off its grid).
     - ``signoff sim`` of cell_mc at ss, 20 samples, before and after (2026-12-25, schematic): every figure the
       same; CI on a clean clone of 76a1861, 2026-12-25, schematic, all five corners
   * - 32
     - Run values given to the macro decks as .param values arrive an ulp off (0.4, 1.98, 3e-07), and the
       reset deck's operating point moved with them.
     - The reset state, and every deck started from it, would depend on ngspice's reading of a number
     - The runner fills each {name} in as text in its copy of the deck (Design failures, Run values read back
       through .param).
     - ``test_values_are_filled_in_as_typed`` in ``test_macro.py``; CI on a clean clone of 76a1861,
       2026-12-25, schematic
   * - 33
     - The graded row and the analog top of the macro decks were kept as typed copies of regular netlists, the
       row repeating row 0 and the wire loads of the array without their reasons, so that a change of the
       array's loads would not reach the characterisation.
     - The characterisation could drift from the macro it stands for
     - bench/macro/netlists.py types out row.spice and top.spice, the row with the wire loads of
       cells/top/array.py.
     - ``test_committed_macro_netlists_are_the_generated_ones`` in ``test_netlists.py`` (fails on the files
       before the fix)
   * - 34
     - No document named the ramp setting; ramp = 0 leaves VARR at 0 V until the bypass closes.
     - Host default unspecified
     - README: ramp = 4 or more at 20 MHz.
     - Schematic runs at tt, 2026-12-25 (Design failures, Power-up reading on the slow clock)
