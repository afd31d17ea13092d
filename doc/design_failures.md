# Design failures

Each note gives what failed, its cause and the fix. All runs are schematic simulations at the corner named.

## Bitcell

**Retention at sf, -40 C.** The first cell had a 0.42/0.3 pull-up. Its retention voltage reached 417 mV at sf,
-40 C (cell_mc, 20 samples), because the long pull-up was too weak against the NMOS leakage. A 0.15 um pull-up
pushed fs, 85 C to 389 mV through its own leakage, and a 0.84 um wide one broke the write at fs, 85 C. We use
0.42/0.18, which balances the two skewed corners.

**Write at fs, 85 C.** With the stronger pull-up the write driver's 2 um pull-downs no longer flipped the far
cell through the mux. They are 3 um wide now.

**Retention faked by gmin.** ngspice's default gmin of 1 pS on every junction pulled the storage nodes toward
mid-supply at -40 C, where the real leakage is a few fA, and gave retention voltages near 400 mV. It also
moved the retention voltage at tt by about 30 mV. Every deck that holds a cell on leakage (cell_mc, the macro
run and its characterisation) sets gmin to 1e-16 S.

**Butterfly lobes past the stable points.** At low VARR the read and hold butterflies produced false lobes
beyond the stable points. The lobe search now splits each lobe at the metastable crossing, and the sweeps run
50 mV past both rails.

## Regulator and DAC

**Wind-up when the bypass opens.** The OTA saw vsense at about 1.2 V as soon as park fell, pulled the pass
gate about 100 mV too far, and VARR fell to 24 mV at code 10 (settling, tt). Code 1 took 11.7 us. The sense
switch now moves from the replica to vsense about 1 us after park falls, timed by a small current into a MOS
capacitor, and moves back at once when park rises.

**Replica mismatch.** A 2/0.5 replica pass had about 17% current sigma. It is one 4/1 unit of the ten that
make up the pass device.

**Input pair out of saturation at low codes.** A strong-inversion 2/10 load left the input pair 60 mV of
drain-source voltage at code 1, and VARR settled 2.6 mV high. The load is an 8/4 device in weak inversion.

**Systematic offset.** The second stage ran at another current density than the load, which gave -0.6 mV of
offset. It is now 30/1.

**Bypass leakage.** A 4/0.15 bypass PMOS leaked 144 nA into VARR at ff, 85 C, against 60 nA, and code 1 sat at
12.8 mV. The bypass is 2/0.5 now and leaks a few pA.

**DAC gain error.** With the string's enable switch at the top, the error reached -1.09 mV at tt. At the
bottom its 0.3 mV drop cancels part of the drop on vref's 100 Ohm source.

## Benches and simulation

**Cells held at their metastable point.** In the first macro characterisation 10 of the 16 cells ended a
power-up with both nodes at 0.69 V and VARR at VDD. With time steps of 20 ns the trapezoidal rule does not let a
cell leave an unstable balance. The same happened in the read bench (ten minutes and 1.4 GB at first) and in
the cell's restore. Decks now keep steps at 1 to 2 ns wherever a cell can be left near its balance point
(VARR coming back to VDD, a read's first cycle), and start arrays from a written state.

**Nothing flips in a short hold.** With holds of 5 to 80 us no cell lost its value at any code at 27 C: the
high node stops near a PMOS threshold and then leaks away over milliseconds (flip-time note). The macro run
therefore slows its clock in a grade's settle and hold, so that the sequencer's 200 cycles there last 10 ms at
27 C, 1 ms at 85 C and 5 s at -40 C.

**A floating bias node crashed ngspice.** The first characterisation deck had the bias current source on a
node that nothing else loaded. With an .ic line ngspice died with a segmentation fault. The characterisation
decks hold only the row and its clamps and carry no bias source.

**PWL times rounded.** A staircase of 64 codes at 5 s each was written with nine significant digits, so times
1 ns apart coincided and ngspice reported non-increasing PWL points. Times are written with 15 digits.

**d_cosim ports wider than 32 bits.** A 40-bit output port hung ngspice at full load. The Icarus shim packs a
port into 32 bits, so the host has two control vectors.

**Clock made inside the Verilog host.** A clock generated in the host ran its slow half period out after the
bypass closed, which added 25 us to every restore, and every rejected ngspice step was reported as a time
reversal. The clock is now an ngspice oscillator controlled by the host's slow_clock output. The shim still reports
reversals of a few ns around fast edges, which the macro run counts and prints.

**Characterisation steps too coarse for cells at their limit.** In CI's first full run the macro at fs, 85 C,
sample 1 counted one outcome fault: cell 4 of the graded row had lost a written 1 at code 49 in the
characterisation but held it at code 48 in the macro. The characterisation's staircase decks took steps of up to
a fiftieth of the dwell (20 us at 85 C), the macro's deck a quarter of a slow cycle (1.25 us). A cell held just
below its retention limit drifts slowly during the hold, and its value after the restore depends on how far the
drift has got, so the coarse steps moved the characterised limit. In scratch runs outside signoff (ngspice's
own defaults: several threads, and another mismatch draw of the row), the characterised outcomes did not change
between 1 us and 0.2 us steps or between the code lists 52 to 36 and 63 to 36, while 20 us steps gave other
outcomes for some cells.
All macro decks now take steps of at most a fifth of a slow cycle (a thousandth of the dwell). Rerun with
`signoff sim signoff/nencell.toml macro --corner fs --samples 2`: the characterised limits of cells 0, 4 and 7
moved by one code or more, and both samples gave 0 faults.

**Read-back decided by the restore at ss, -40 C (open).** In CI's run of 2026-12-24 the macro at ss, -40 C,
sample 2 counted one outcome fault: cell 14 flipped at code 12 in the macro and only from code 9 down in the
characterisation. At codes 8 to 16 the written high node leaks to tens of mV during the 5 s hold, so the cell
is close to collapse and the VARR restore edge decides what it reads back. Scratch characterisations with 15
and 500 ns restores gave 1 and 5 faults against the same records. No fix yet; the function row stays open.

**Operating point of the macro deck.** At gmin=1e-16 the whole-macro deck's operating point failed direct
Newton, gmin stepping and source stepping at ss, and ngspice fell back to a transient operating point, which
took 64 to 113 s of CPU and can leave latches metastable. With initial conditions on the 512 storage nodes
alone, direct Newton still failed and gmin stepping began (that run was stopped there). The same circuit in reset, with the control lines on sources at their reset levels, converges by
gmin stepping in about 5 s at ngspice's default gmin (scratch runs at ss, both samples, 2026-12-25). The macro
command now solves that reset deck first and starts the macro deck from its node voltages as initial
conditions, and the control bridges put out the reset levels until the host drives them.

**DC retention sweep at the hold's tolerances.** The sweep of VARR that bounds the characterisation's
staircases failed to converge from point to point at abstol=1e-16 and reltol=1e-4. ngspice then solved those
points afresh and landed cells on their other state at 1.35 to 1.45 V (ss, both samples). At the default
abstol and reltol it follows each cell's state down to its fold. Only the highest fold is used, since a
point solved afresh can only make a cell look weaker.

**Retention read from a lone stable point.** cell_mc's DC retention read counted a value as held at any VARR
level where the hold butterfly had a stable point more than 1 mV off balance on that value's side. Just below
the cell's retention voltage the cell is monostable, and for some cells its one stable point, on the strong
value's side, lay only 1.2 to 2.6 mV from balance. The strong value thus got a retention voltage far below the
weak value's, and the check trial two codes above it lost the value in 1, 3, 2 and 3 of 20 samples at tt, ff,
sf and fs (scratch `signoff sim signoff/nencell.toml cell_mc --corner C --samples 20 -j 2`, 2026-12-25,
schematic). The cell ended the hold 1 to 4 mV from balance and the restore resolved it to the weak value. At
tt, sample 5, this held for restore edges of 50 ns to 5 us, at abstol=1e-17 and reltol=1e-5, and with gear.
A level now retains a value only where the cell is bistable, with a stable point on each side more than 20 mV
from balance, so both values share the weak value's retention voltage. Rerun on the same 20 samples at each
of the five corners, every sample kept both values in its check trials. Apart from lost_above_drv, only the
strong value's retention voltage moved.

**Bounded staircase broken at sf (fallback).** At the tolerances of a hold, the macro run at sf, -40 C, sample 2
failed its own bound: the staircase of 0s from code 50 (four above the DC sweep's highest fold, 45.2 codes)
found cell 15 losing its 0 at code 50 while it kept it at 45 to 49 (scratch `signoff sim`, 2026-12-25). The
same deck rerun by hand from code 52 lost it at 50 again and moved cell 13's highest loss from 13 to 17; from
code 63 cell 15 lost its 0 from 45 down, cell 3 from 47 (kept at 46) and cell 13 from 13. So at -40 C the
characterisation's outcome near a cell's limit still depends on the steps that came before, by up to four
codes, even at abstol=1e-16 and reltol=1e-4 (open, with the function row). A DC sweep at those tolerances
is no better an estimate (above). The characterisation now runs the full staircase from code 63 wherever a
bounded one breaks its bound, and says so in the run's output.
The cause was the integration method (Trapezoidal ringing in the hold at -40 C, below), and with gear the
same bounded staircase kept cell 15's 0 down to code 45.

**Trapezoidal ringing in the hold at -40 C.** The bounded staircase of 0s at sf, sample 2, lost cell 15's
0 at its top code 50 (DC retention about 43 codes) and kept it at 45 to 49. Its 0 node did not stay at 0 V
in the hold: at the hold's 5 ms steps the trapezoidal rule rang on it, from -30 mV to +53 mV in the first
20 ms, until the cell flipped at 13 ms. At the next codes it swung by 5 to 20 mV and held. The cause is the
integration method, not the tolerances. The same deck with `method=gear` kept the node within 0.01 mV of 0,
every cell's outcome was monotonic in code, and cell 15 lost its 0 from code 44 down, next to its DC
retention. With `trtol=1`, as ngspice sets it in a deck with XSPICE parts, the node still swung by up to
8 mV. In the staircase of 1s of the same sample, gear moved cell 13's highest loss from 45 to 43 and made
cell 1 monotonic (39 in place of 44 with a gap). The macro had kept cell 13's 1 at code 44 and lost it at
40, so the one fault of that run came from the reference (hand runs of the decks of a scratch `signoff
sim` at sf, both samples, 2026-12-25, schematic). Gear cost 155 and 149 s against 144 and 150 s a staircase.
The staircases now integrate with gear. The macro deck keeps the trapezoidal rule at the trtol of 1 that
XSPICE sets: rerun with gear, the macro deck of the same sample gave the same reads and records and took
2,696 CPU-s against 2,192.

**The characterisation's restore is not the macro's.** The characterisation brings VARR back to VDD with a
forced linear edge of 50 ns through 100 Ohm (10, 50 and 90% at 5, 25 and 45 ns). The macro brings it back
through the bypass into the whole array and the regulator's output. Read from the sense line of the macro run
at sf, sample 2, its edge after the holds at codes 44 and 40 reaches 10% at 5 ns, 50% at 19 ns and 90% at 58
to 60 ns, so it starts faster and ends slower. Both staircases of that sample were run again with gear and
with every forced edge replaced by the macro's measured one (scaled from the hold's level to VDD). Every
outcome that a grade uses was the same. Only cell 13's loss of its power-up value 0 moved, from code 12 to
18, where the cell has collapsed and the restore sets it as a power-up would (hand runs, 2026-12-25,
schematic). So the forced edge stays. The one fault of that sample came from trapezoidal ringing in the
reference (above), not from the edge.

**A name lost in a merge.** When the scoring moved to its own module and the power-up clock changed beside
it, the held-VARR average called a window function that the other change had replaced. The unit tests never
reach the end of the macro run, so every macro run of a CI run on a clean clone (2026-12-25, commit d134153)
crashed after its macro deck. The held VARR now uses the same window level as the clear current, and a unit
test fails on any name that the run's Python reads but nothing defines (it fails on the old file).

**Staircase end lost to rounding.** With the staircases bounded, the one at sf, -40 C ends after 54 codes at
about 270 s. The deck stopped 1 ns after its last sample, and the table prints time to about 1e-8 s there, so
the last sample lay past the table's end and both sf runs failed (scratch `signoff sim`, 2026-12-25). The
staircase decks now run 1 us past their last sample.

**Accuracy as DC points.** A DC operating point at each code, in place of the transient staircase, did not
converge over the codes at any corner tried (scratch runs at tt, sf and fs, 2026-12-25). The checkerboard
cells fold anywhere from 60 to 400 mV, each point of a .dc sweep starts afresh under ngspice's hsa behaviour,
and the loop with the DAC needed 65 to 250 Newton iterations a point with the Sparse solver (KLU failed).
The best full sweep reached 39 of 54 codes at tt in 213 s. At code 63 of sf, sample 2, one DC point agreed
with the transient within 1 uV. The transient staircase stays.

**Hold sweep started off its grid.** When cell_mc's hold butterflies were shortened to start near -10 mV, a
start typed in ordinary digits lay an ulp or two off the grid of the old sweep from -50 mV, and drv0_mv moved
by up to 6 uV in 6 of 20 samples at ss (hand runs of the ss decks, 2026-12-25, schematic). ngspice adds the
step once a point, so the points are not the decimal ones. bench/hold_bounds.awk now steps the old grid to
its start and writes it in 17 digits that read back as exactly that point; the 20 samples then gave every
figure of the full sweep (the note Attempts at missed limits, cell_mc, attempt 2).

**Run values read back through .param.** With the macro run's decks in files under bench/macro, VDD, VREF
and the like given to a deck as .param values do not arrive as typed: ngspice reads a substituted value back from 16
digits and lands an ulp off for some (0.4, 1.98, 3e-07), and the reset deck's operating point moved with
that (scratch runs of the reset deck, 2026-12-25, schematic). The runner now fills each {name} in as text
in its copy of the deck, and a unit test (test_values_are_filled_in_as_typed) checks the text.

**Power-up reading on the slow clock.** The macro deck's clock slowed whenever byp_b was high, and byp_b is high
in the discharge, clear and ramp of the power-up reading as well as in a grade's settle and hold. The reading
took 10.2 ms at 27 C against 10.2 us on chip, VARR sat near 0 V for milliseconds, and leakage alone erased the
checkerboard, so a clear that never raised the wordlines would have passed. The host now puts out slow_clock,
high only in the sequencer's HOLD phase (a grade's settle and hold), and the deck's oscillator follows it. The
macro run checks that the slow stretches are exactly the holds, and its power-up deck runs on the 20 MHz clock.

On the fast clock the ramp setting matters. At ramp = 0 (3.2 us) the regulator, just enabled, left VARR within
1 mV of 0 V until the bypass closed, and the closing edge set the power-up bits. In a scratch deck at ramp = 4
(51.2 us, the shortest setting in use) VARR stays near 0 V for about 14 us, jumps to 95 mV within 1.6 us and
then follows the DAC a code late up to 390 mV (tt, sample 1, without the checkerboard). The macro run now uses
ramp = 4, and the characterisation forces a straight ramp a code late.

Run `signoff sim signoff/nencell.toml macro --corner tt --samples 2` on 2026-12-25 (schematic, ramp = 4): sample 1
gave 0 faults, with power-up bits 1111001000110111 in both the macro and its characterisation. Sample 2 gave 4
record faults and no other. The macro read 1000010111011101 where the characterisation has 0001010100011101
(cells 0, 3, 8 and 9). The runs took 1,958 and 1,992 CPU-s (47,286 and 47,394 time points in the macro deck),
against about 2,100 on the slow clock. A run of the same command at ramp = 0 gave 2 and 4 record faults. No
other corner has been run on the fast power-up clock yet.

The differences in sample 2 come from the end of the clear. When the 16 wordlines fall, they kick every storage
node to about -220 mV, and on the fast clock the nodes are still at -60 to -110 mV, up to 30 mV apart within a
cell, when VARR starts to rise 15 us later. In cells 3, 8 and 9 the higher node at that time is the one that
wins in the macro (scratch deck without the checkerboard, sample 2). The characterisation's row of 16
cells, with one wordline and one cell a bitline, kicks its nodes to only -142 mV. Replayed with the macro's own
VARR, it still reads 1001010100011101 (only cell 0 follows the VARR's shape). The macro deck without the
checkerboard read the same bits as the run, so remanence plays no part.

Both causes were then tried together on the same sample. A power-up deck that holds the whole array with its
column periphery and 16 wordline drivers, array first so that every cell draws its macro mismatch, read
1000010110011101 with the forced straight ramp (only cell 9 differs from the macro) and 1000010111011101, the
macro's bits exactly, with the macro's own VARR replayed from its sense line. At sample 1 the same array deck
with the forced ramp missed cell 15, where the one-row deck had matched (hand runs, 2026-12-25, schematic, 104
to 144 CPU-s a deck against about 4 s). So the power-up reference needs the array and VARR as the regulator
brings it up from its enable, not a forced ramp. A third deck held the whole analog top (array, column, wordline
drivers, DAC and regulator) from the reset state, with every control of the power-up reading as a source that
follows the sequencer's phases cycle by cycle through the same buffers. It read sample 2's 16 bits exactly and
again missed cell 15 of sample 1, which it left firmly at 0 where the macro read 1, at 303 and 328 CPU-s a deck
(hand runs, 2026-12-25, schematic). On the 20 MHz clock a power-up bit is set by the clear's kick and the
regulator's start-up, not by retention, so the record check's premise that retention decides a cell's
preference needs a second look as well. None of these decks is in the bench yet (function_tt).

**Clear current read through trapezoidal ringing.** idd_clear_ua averaged VDD's branch current over the middle of
the clear, with the window's ends interpolated. Between events that current rings from one time point to the
next with a constant amplitude, which the trapezoidal rule leaves undamped on a stiff node. In the run at
ramp = 0 above it rang by 0.38 and 2.5 mA around -2.0 uA, and the figure read -45 and +437 uA. A scratch deck of
the clear on the slow clock at ss, -40 C, sample 1 (a header written by hand from the tt one, no checkerboard)
rang by 4.1 mA at the default abstol and reltol and by 1.4 mA at abstol=1e-16 and reltol=1e-4, and the figure
read -5.1 and +2.7 uA. Every step's mean there was -2.000 uA, except the step in which the ringing stopped. We
take CI's figures at ss (-5.2 and -3.1 uA, and later 4.6 and 4.3 uA) for the same error. VDD delivers the
current, so the figure's sign is positive, and its value is the 2 uA bias with some nA of leakage. The figure
is now the time-weighted median of the step means in the window, and read 2.015 and 2.016 uA at tt.

## Sequencer and its netlist

**Supplies renamed on a long instance line.** On the current deck's sequencer instance, a node named like a
parameter (vdd) that stood past about the hundredth place was renamed by ngspice to `{vdd}`, which left every
cell unpowered (idd = 0). The supplies now come first in the sequencer's subcircuit.

**Two ports on one net.** Yosys merged flops with equal inputs (byp_b with bleed_en, dac_en with reg_en), and two
ports of a SPICE subcircuit can't share a net. The synthesis script puts a buf_2 on each output port.

**Isolation cells mapped.** ABC picked the kit's lpflow isolation cells for plain logic. They are excluded from
mapping.

**Icarus limits.** Icarus lacks `inside` and the streaming concatenation and warns on constant selects in
`always_comb`. The RTL uses explicit decodes, `always @*` and loops.

**The grading-current deck is far too slow.** The 1313-cell gate netlist costs 4 to 40 s of CPU a clock cycle
and about 10 GB in ngspice, because every kit transistor carries its own copy of the binned models. From reset
into the hold is about 570 cycles. The deck runs outside CI as `make current` (an open item).
