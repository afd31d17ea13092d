# nencell

nencell is a 256-bit SRAM fingerprint macro for a SKY130 image sensor. A 16 × 16 array of 6T cells sits on its
own supply, VARR, which a regulator holds at any of 64 codes (6.25 mV a code from a 400 mV reference) or ties to
VDD through a bypass switch. A SystemVerilog sequencer reads each cell's power-up value and grades its strength on
chip: it writes the cell's less-preferred value, drops VARR to a code, holds it there, restores VDD and reads the
cell back, one code at a time downwards. The highest code at which the cell has flipped to its preferred value is
its strength, and the sensor builds its key from the strongest cells.

The circuits are hand-written SPICE on the kit's nfet_01v8, pfet_01v8 and res_high_po (the regulator's Miller
capacitor is a MIM capacitor of the kit). Three regular netlists (the array, the DAC string and the column mux) are
typed out by short scripts that sit beside them.

## Block diagram

```
 vref ──► dac (64 × res_high_po, tap tree) ──vdac──► OTA (PMOS input, Miller, nulling R) ──► pass gate
 ibias ─► bias mirror ─────────────────────────────►  ▲ feedback: sense line, or the replica while parked
                                                      │
     pass PMOS ──────────────┬── VARR (force) ──► 16 × 16 array, n-wells on VARR ──► sense line (far corner)
     replica pass 1:10 ──────┤   replica bleed
     bleed 100 kΩ ───────────┤   (bleed_en)
     bypass PMOS to VDD ─────┘   (byp_b)

 array columns ─► precharge, equaliser and clamps ─► 16:1 mux (two levels of 4:1) ─► write driver, sense amp ─► sa_q
 clk, rst_n, host port ─► sequencer (sky130_fd_sc_hd) ─► wl[15:0], sela/selb, pre_b, clamp, we, wd, sae_go,
                                                         code[5:0], dac_en, reg_en, byp_b, bleed_en, park
```

The feedback is taken at the far end of the VARR grid by its own sense line. While the bypass holds VARR at VDD,
the OTA regulates a 1:10 replica of the pass device into a replica bleed at the code (park), so the pass gate
waits at its operating point and VARR settles quickly when the bypass opens. Before each power-up reading the
sequencer discharges VARR through the bleed and clamps both bitlines of every column to VSS with all wordlines
high, which clears any remanence in the cells. It then enables the regulator and steps the DAC from code 0 to 63,
holding each code for 2^ramp clock cycles (the sequencer's `ramp` input), before the bypass closes at VDD. The
regulator is enabled only when the ramp starts, so at 20 MHz ramp must be 4 or more (16 cycles, 0.8 us a code).
At ramp = 0 (3.2 us in all) VARR stays within 1 mV of 0 V until the bypass closes, and the bypass edge, not a
ramp through the pass device, sets the power-up bits. At ramp = 4 (51.2 us) VARR stays near 0 V for about 14 us,
reaches 95 mV within 1.6 us and then follows the DAC a code late up to 390 mV. Settings 1 to 3 have not been run.
The figures are from schematic runs at tt of 2026-12-25, those at ramp = 4 from a scratch deck of sample 1
without the checkerboard (Design failures, Power-up reading on the slow clock).

## Files

| folder | contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file; cells/top/ holds the array, the column periphery and the analog top |
| bench/ | ngspice decks of the benches, the macro run's decks (bench/macro/) with their runner (bench/macro.py), and its co-simulation host (bench/cosim/) |
| rtl/ | the grading sequencer |
| flow/ | the Yosys script and the gate-netlist converter used by the current bench |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design review, design failures, attempts at missed limits, bench times, flip-time note |
| tests/ | pytest suite of the project's own measurement and netlist code |

### Macro run decks

The macro run is one command bench, bench/macro.py, which simulates seven ngspice decks kept in bench/macro/:
the power-up, the DC retention sweep and the grading staircase of the graded row (powerup.sp, retention.sp,
staircase.sp, sharing row.spice), and the reset and whole-macro decks (reset.sp, macro.sp, sharing top.spice).
row.spice and top.spice are regular netlists typed out by bench/macro/netlists.py (`make netlists`); the
graded row takes its wire loads from cells/top/array.py, so that it stays row 0 of the array.
Each deck runs in a folder of its own in the run folder (powerup, retention0, retention1, staircase0,
staircase1, reset, macro), where the runner places a copy of it and writes what depends on the run:

| file | contents |
|---|---|
| run.spice | the corner's header and netlist, the cells of the analog top, and the control variables (`$stop_time`, `$step_limit` and the like) |
| clamp, wordline, bitlines, varr, fine | PWL sources of the staircase and of the power-up ramp |
| host.spice | the co-simulation model with the host's plusargs (the picked codes) |
| state.spice | the reset deck's node voltages, as .ic lines |

A `{name}` in a deck (VDD, VREF, the clock thresholds and frequencies) is filled in by the runner as text in the
copy. We do not leave it to .param, because ngspice reads a substituted value back from 16 digits and lands an
ulp off for some values (0.4 V, 1.98 V), and the reset deck's operating point moved with that. A copy can be
rerun by hand in its folder with signoff's start-up file.

## Results

Every figure below is from one run, `signoff run signoff/nencell.toml` as CI made it on a clean clone on
2026-12-25 (09:18 to 10:41 UTC, commit 83e986b), on schematic netlists (no block is drawn or extracted yet). The worst value of
each row is given with where it fell; the typical column is the range at tt. Rows not met, and parts not built
yet, are listed in signoff/pending with their reasons.

| row | limit | worst (schematic) | where | at tt (schematic) | status |
|---|---|---|---|---|---|
| accuracy: VARR minus code × 6.25 mV, codes 10 to 63 | ±8 mV | −3.48 mV | sf, sample 11 (20 samples a corner) | −3.21 to +2.09 mV | met |
| settling from VDD to a code, within 2 mV | ≤ 5 µs | 4.21 µs | fs | 1.13 to 2.78 µs | met |
| loop phase margin, codes 10, 32, 63, both loads | ≥ 50° | 57.5° | ff | 72.2 to 86.5° | met |
| read access at 1.62 V | ≤ 6 ns | 1.27 ns | ss, −40 °C | (row runs at ss) | met |
| read SNM, mean − 4σ of 200 samples (goal) | ≥ 40 mV | 274.9 mV | sf | 325.9 mV | met |
| retention: both DRVs below 400 mV, 200 samples | ≥ 0.995 | 1.000 | every corner | 1.000 | met |
| function_tt: whole macro, faults | 0 | 0 | tt, both samples | 0 | met |
| function: whole macro at every corner, faults | 0 | 1 | sf (−40 °C), sample 2 | 0 | open |
| grading current at 1.8 V | ≤ 40 µA | not run in CI | | | open |
| agreement with the model | ≥ 45 of 48 | no model yet | | | open |
| ber_strong50 (model) | ≤ 0.01 % | no model yet | | | open |
| logic bench, reset test, flow rows | | not built yet | | | open |

The macro run at tt graded codes 19, 15, 11 (sample 1) and 21, 17, 13 (sample 2), with VARR held at 120.5, 95.5
and 70.6 mV and 130.3, 105.2 and 80.3 mV, and printed a VDD current during the clear of 2.0 µA. The
accuracy bench prints the OTA tail's source-drain voltage at code 63: 683 mV at tt, sample 1. CPU times of the
benches at every corner and CI's wall time are in the note Bench times. The macro run's decks that hold
and restore the row run at abstol=1e-16 and reltol=1e-4, without which the read-back after a hold at -40 C is
set by solver noise. The one fault at sf came from trapezoidal ringing in the characterisation's hold (Design
failures), so the characterisation's staircases have since moved to gear integration. The run also noted that an operating point of the
cell_mc bench converged only through ngspice's transient fallback; that bench has not been looked at for it yet.

Since that run the benches changed in four ways. The characterisation
integrates with gear. The macro run's clock slows only in a grade's settle and hold, so the power-up reading runs
at 20 MHz with ramp = 4. The fault count adds held VARR off its code, holds of the wrong length and lost sense
pulses. cell_mc adds lost_above_drv, a check trial two codes above each value's DC retention code, with a
value retained only where the cell is bistable. Scratch `signoff sim` runs of 2026-12-25 (schematic) gave 0
faults at ss in both samples before the clock moved, 0 and 4 record faults at tt after it (open item
function_tt), and lost_above_drv = 0 in 20 samples at every corner. CI on a clean clone of commit 651bdfc (schematic)
(2026-12-25, 14:49 to 15:56 UTC, 3,997 s of wall time) kept every met row above met, gave lost_above_drv = 0 in
all 1,000 samples, and counted 0 faults at ss, ff and fs and 4 and 0 at tt, 4 and 5 at sf, each one a power-up
bit read otherwise than the characterisation's. No grade outcome differed (open items function and
function_tt). CI on a clean clone of commit 76a1861 (schematic; 2026-12-25, 20:44 to 21:34 UTC, 2,948 s of
wall time) gave the same rows met, the same fault counts and the same faulty cells.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs every bench at every corner of the locked limits and judges the
  figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  failing item is on the list of open items in signoff/pending.
- ngspice 45 with XSPICE and its Icarus Verilog shim (d_cosim), Icarus Verilog 13, Yosys with read_slang, and the
  sky130A kit under `$PDK_ROOT`.
- Python 3 with numpy, scipy, matplotlib and pytest (requirements.txt).

## Commands

Run the whole macro at typical, two mismatch samples, and print its records (2,111 and 2,155 CPU-s for the two tt samples in CI of 2026-12-25, 09:18 UTC):

    make macro

Run the tests, as CI does (`.ci/run` installs the Python packages and calls this):

    make test

`make test` builds the sequencer's gate netlist and the co-simulation, runs the pytest suite, runs
`signoff run` on every configuration in signoff/ and prints the open items.
