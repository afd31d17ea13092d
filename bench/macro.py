#!/usr/bin/env python3
"""Whole-macro run at one corner and mismatch sample: characterise the graded row, then grade it in co-simulation."""

import dataclasses
import math
import os
import pathlib
import re
import resource
import statistics
import subprocess
import sys

from score import (COLUMNS, REVERSAL, SimulationFailed, Timeline, flips_at, hold_faults, outcome_faults, parse_host,
                   read_faults, record_faults, reversals, sense_faults, varr_faults)

ROOT = pathlib.Path(__file__).resolve().parent.parent


class BoundBroken(SimulationFailed):
    """A bounded staircase found a cell losing its value next to the top, where its DC retention should have kept it."""


# The graded row is row 0, whose cells are the first devices of the analog top. A characterisation deck that
# starts with the same 16 cells then draws the same mismatch for them while simulating only the row.
ROW = 0
CODES = 64
CYCLE = 50e-9

# sequencer settings of the run, and its fixed times in cycles. The power-up ramp runs on the 20 MHz clock at
# the shortest setting in use (51.2 us for 64 codes). At ramp = 0 the regulator, just enabled, does not lift VARR
# at all within the 3.2 us ramp, and the closing bypass then decides the power-up bits.
RAMP = 4
HOLD = 0
STEP = 4
SETTLE = 100
RESTORE = 20
CLEAR = 40


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is no number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def hold_table(path=ROOT / "bench" / "hold.spice"):
    """Time from the opening of the bypass to its closing (settle and hold) by temperature, as the cell benches
    use it. The macro run slows its clock in a grade's settle and hold, so that this takes the sequencer's cycles."""
    values = {name: spice_number(value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", pathlib.Path(path).read_text())}
    try:
        return {values[name]: values[f"hold_{name}"] for name in ("cold", "room", "hot")}
    except KeyError as missing:
        raise SimulationFailed(f"{path} has no {missing}") from None


HOLD_TIME = hold_table()

# The bleed empties VARR with a time constant near 220 ns and the bypass restores it within about 50 ns,
# so the characterisation forces those edges.
FALL = 200e-9
RISE = 50e-9
STAIR_EDGE = 1e-6


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vref: float
    ibias: float
    seed: str
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path

    @property
    def lsb(self):
        return self.vref / CODES


def corner_from_environment(environment=os.environ):
    try:
        return Corner(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]),
                      float(environment["SIGNOFF_VREF"]), float(environment["SIGNOFF_IBIAS"]), environment.get("SIGNOFF_SEED", ""),
                      pathlib.Path(environment["SIGNOFF_DIR"]), pathlib.Path(environment["SIGNOFF_HEADER"]),
                      pathlib.Path(environment["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise SystemExit(f"macro: {missing} is not set; run this through signoff") from None


def max_step(slow):
    """Largest time step of the decks that hold: a fifth of a slow clock cycle, a thousandth of the dwell. A cell
    held just below its retention limit drifts slowly and its outcome after the restore depends on where the drift
    has got to. Characterised with steps of a fiftieth of the dwell, cells at fs and 85 C lost their value a code
    away from the macro's deck; in scratch runs the outcomes did not change between steps of 1 us and 0.2 us (see
    the design failures)."""
    return slow / 5


def hold_cycles(hold=HOLD):
    return 100 * 2 ** hold


def hold_time(temp):
    """Settle and hold at this temperature, interpolated on a log scale between the tabulated ones."""
    points = sorted(HOLD_TIME.items())
    if not points[0][0] <= temp <= points[-1][0]:
        raise SimulationFailed(f"no hold time is set for {temp} C")
    for (low, low_time), (high, high_time) in zip(points, points[1:]):
        if low <= temp <= high:
            share = (temp - low) / (high - low)
            return math.exp(math.log(low_time) + share * (math.log(high_time) - math.log(low_time)))


def slow_cycle(temp):
    return hold_time(temp) / (SETTLE + hold_cycles())


# deck parts

def static_inputs(levels):
    """Control inputs held at a level, each through 1 kOhm."""
    lines = []
    for name, level in levels.items():
        lines += [f"v_{name} src_{name} 0 {level}", f"r_{name} src_{name} in_{name} 1k"]
    return lines


def row_node(kind, column):
    """A storage node of the graded row in a characterisation deck."""
    return f"x1.{kind}_{ROW}_{column}"


# A flip in the hold runs on leakage of a few fA (-40 C) to pA (27 C) into about 2 fF. ngspice's default gmin of
# 1 pS on every junction would discharge the nodes faster than that, so it is lowered, as in the cell benches.
# A hold also needs abstol=1e-16 and reltol=1e-4, or the restore of a cell left a few mV from balance is decided
# by solver noise. Every deck that holds and restores the row sets them.
# Gear integration, because the trapezoidal rule rings on a held 0 node at the hold's 5 ms steps: at sf and
# -40 C it swung by tens of mV and flipped a cell at a code where it is DC-stable (Design failures).
OPTIONS = ".option klu gmin=1e-16 abstol=1e-16 reltol=1e-4 method=gear"

# The macro deck also skips the evaluation of a device whose voltages moved less than the tolerances (bypass). At
# these tolerances every record of both ss samples was the same with and without it, and it saves about a sixth
# of the run (Bench times). At ngspice's default tolerances it changed records, so it goes only with these.
# It keeps the trapezoidal rule, at the trtol of 1 that XSPICE sets: at sf, sample 2, gear gave the same reads
# and records and cost 23% more (Design failures).
MACRO_OPTIONS = ".option klu gmin=1e-16 abstol=1e-16 reltol=1e-4 bypass=1"

# Steps of at most 1 ns where a cell may be left near its metastable point (the power-up ramp, and VARR coming
# back to VDD). Larger steps let ngspice's integration hold a cell there, which no real cell does.
FINE_STEP = 1e-9
FINE_AFTER_RISE = 300e-9


def fine_source(windows):
    """A source that loads nothing and only places breakpoints every FINE_STEP inside the windows."""
    points, last = [(0.0, 0)], 0.0
    for begin, end in sorted(windows):
        begin = max(begin, last + FINE_STEP)
        count = int((end - begin) / FINE_STEP)
        for index in range(count + 1):
            points.append((begin + index * FINE_STEP, (len(points) % 2) * 1e-3))
        last = points[-1][0]
    return ["vfine fine 0 pwl(" + " ".join(f"{time:.15g} {level:g}" for time, level in points) + ")", "rfine fine 0 1meg"]


# characterisation: the graded row alone, with its clamps and wordline driver, VARR forced

def row_subcircuit():
    """Row 0 of the array with the same cells first, so that its mismatch draws are those of the analog top."""
    ports = " ".join(f"bl{column} blb{column}" for column in range(COLUMNS))
    lines = [f".subckt graded_row {ports} wl_in pre_b clamp varr vdd vss"]
    lines += [f"xr{ROW}c{column} bl{column} blb{column} wl q_{ROW}_{column} qb_{ROW}_{column} varr vss bitcell" for column in range(COLUMNS)]
    lines += [f"xpre{column} bl{column} blb{column} pre_b clamp vdd vss precharge" for column in range(COLUMNS)]
    lines += ["xwl wl_in wl vdd vss wl_driver"]
    lines += [f"cw_{line}{column} {line}{column} vss 6.4f" for column in range(COLUMNS) for line in ("bl", "blb")]
    lines += ["cw_wl wl vss 9.6f", ".ends graded_row"]
    return lines


def row_instance():
    ports = " ".join(f"bl{column} blb{column}" for column in range(COLUMNS))
    return f"x1 {ports} in_wl_in in_pre_b in_clamp varr vdd 0 graded_row"


DRAW_PROBES = [("xr0c0", "xpd_q", "nfet"), ("xr0c7", "xpu_qb", "pfet"), ("xr0c15", "xpg_q", "nfet")]


def draw_lines(prefix):
    return [f"print @m.{prefix}.{cell}.{device}.msky130_fd_pr__{kind}_01v8[delvto]" for cell, device, kind in DRAW_PROBES]


def draws(text):
    found = [float(value) for value in re.findall(r"(?m)^@m\.\S+\[delvto\]\s*=\s*(\S+)", text)]
    if len(found) != len(DRAW_PROBES):
        raise SimulationFailed(f"found {len(found)} of {len(DRAW_PROBES)} mismatch probes")
    return found


def row_deck_head(corner, title, clamp=None, options=OPTIONS):
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"', options, *row_subcircuit(), row_instance()]
    lines.append(f"vdd vdd 0 {corner.vdd}")
    lines += static_inputs({"pre_b": corner.vdd} | ({"clamp": corner.vdd} if clamp is None else {}))
    return lines


def pwl(name, node, points):
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.15g} {level:.6g}" for time, level in points) + ")"


def powerup_times():
    """End of the clear, end of the ramp and the sampling time of a power-up, all on the 20 MHz clock."""
    clear_end = CLEAR * CYCLE
    ramp_end = clear_end + CODES * 2 ** RAMP * CYCLE
    return clear_end, ramp_end, ramp_end + RISE + RESTORE * CYCLE


def powerup_ramp(corner):
    """VARR during the power-up's ramp as the regulator follows the DAC, then the bypass. A code that lasts longer
    than STAIR_EDGE is a step of the staircase. Shorter codes merge into a straight ramp a code late."""
    clear_end, ramp_end, _ = powerup_times()
    dwell = 2 ** RAMP * CYCLE
    edge = min(STAIR_EDGE, dwell)
    points = [(0, 0)]
    for code in range(1, CODES):
        start = clear_end + code * dwell
        points += [(start, (code - 1) * corner.lsb), (start + edge, code * corner.lsb)]
    points += [(ramp_end, (CODES - 1) * corner.lsb), (ramp_end + RISE, corner.vdd)]
    kept = [points[0]]
    for time, level in points[1:]:
        if time > kept[-1][0] * (1 + 1e-12):
            kept.append((time, level))
    return kept


def powerup_deck(corner):
    clear_end, ramp_end, end = powerup_times()
    lines = row_deck_head(corner, "nencell macro: power-up of the graded row with VARR forced")
    lines += [f"v_wl_in src_wl_in 0 pwl(0 {corner.vdd} {clear_end:.15g} {corner.vdd} {clear_end + 1e-9:.15g} 0)", "r_wl_in src_wl_in in_wl_in 1k"]
    lines.append(pwl("vforce", "force", powerup_ramp(corner)))
    lines.append("rforce force varr 100")
    lines += fine_source([(ramp_end, ramp_end + RISE + FINE_AFTER_RISE)])
    # the power-up runs on the 20 MHz clock, so steps of at most a fifth of its cycle
    lines += [".control", "set num_threads=1", f"tran 10n {end:.15g} 0 {max_step(CYCLE):.3g}"]
    lines += [f"meas tran pu{column} find v({row_node('q', column)}) at={end:.15g}" for column in range(COLUMNS)]
    lines += draw_lines("x1")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def staircase_codes(top=CODES - 1):
    return list(range(top, -1, -1))


# Retention bound of the staircases. A cell whose held value is still a stable DC state at a code keeps it through
# any hold there, so the staircases start RETENTION_MARGIN codes above the highest VARR at which a DC sweep from
# VDD down loses a cell's value, and every code above counts as kept.
RETENTION_MARGIN = 4


def retention_deck(corner, value, name):
    """The row in its hold (wordline off, clamps on, bitlines low through the write path), every cell set to value,
    and VARR swept down from VDD a code at a time."""
    # At the hold's tolerances a point of the sweep can fail to converge from the one before, and ngspice then
    # starts it afresh and may land on the other state, so the sweep keeps the default abstol and reltol.
    lines = row_deck_head(corner, "nencell macro: DC retention of the graded row with VARR swept", options=".option klu gmin=1e-16")
    lines += static_inputs({"wl_in": 0})
    lines += ["v_write write 0 0", "v_write_b write_b 0 0",
              *(f"r_write{column} write bl{column} 1k" for column in range(COLUMNS)),
              *(f"r_write_b{column} write_b blb{column} 1k" for column in range(COLUMNS)),
              f"vforce force 0 {corner.vdd}", "rforce force varr 100"]
    high = corner.vdd
    lines.append(".nodeset " + " ".join(f"v({row_node('q', column)})={value * high:g} v({row_node('qb', column)})={(1 - value) * high:g}"
                                        for column in range(COLUMNS)))
    nodes = " ".join(f"v({row_node(kind, column)})" for column in range(COLUMNS) for kind in ("q", "qb"))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vforce {high:g} 0 {-corner.lsb:.6g}", f"wrdata {name}.txt {nodes}", *draw_lines("x1"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def retention_levels(table, value):
    """For each cell, the highest VARR of the sweep at which it no longer holds value, or 0. Only the highest of
    them is a fold for certain: at a fold ngspice may solve the next point afresh and land other cells anywhere,
    which can only raise their levels."""
    sweep = table["v-sweep"]
    if sweep[0] < sweep[-1]:
        raise SimulationFailed("the retention sweep does not run from VDD down")
    levels = []
    for column in range(COLUMNS):
        q, qb = table[f"v({row_node('q', column)})"], table[f"v({row_node('qb', column)})"]
        if (q[0] > qb[0]) != bool(value):
            raise SimulationFailed(f"cell {column} does not hold {value} at VDD in the retention sweep")
        lost = [varr for varr, high, low in zip(sweep, q, qb) if (high > low) != bool(value)]
        levels.append(max(lost, default=0.0))
    return levels


def staircase_top(corner, levels):
    return min(CODES - 1, math.ceil(max(levels) / corner.lsb) + RETENTION_MARGIN)


def above_the_top(found, value, codes):
    """Outcomes of a staircase that starts below code 63, with every code above its top counted as kept. A cell
    that flips within two codes of the top breaks the bound (BoundBroken), and the characterisation then runs the
    full staircase instead."""
    top = codes[0]
    if top < CODES - 1 and any(cell[code] for cell in found for code in codes[:2]):
        raise BoundBroken(f"a cell lost a {value} within two codes of the staircase's top, code {top}, "
                          "which its DC retention should have kept")
    for cell in found:
        cell.update({code: False for code in range(top + 1, CODES)})
    return found


# A step of the staircase writes the row at VDD through its bitlines, as the write driver does, then opens it to
# the code as the sequencer does: clamps on, VARR down, settle and hold, VARR back, read. Times after the step's
# start.
WRITE = {"unclamp": 0, "drive": 5e-9, "wordline": 20e-9, "wordline_off": 70e-9, "release": 90e-9, "clamp": 95e-9, "open": 110e-9}


def staircase_samples(codes, dwell):
    """Start of each step, the time at which the row is read after it, and the times at which VARR comes back to
    VDD. dwell is the time from the bypass opening to its closing."""
    starts, samples, rises = [], [], []
    time = 100e-9
    for _ in codes:
        starts.append(time)
        rises.append(time + WRITE["open"] + dwell)
        samples.append(rises[-1] + RISE + RESTORE * CYCLE)
        time = samples[-1]
    return starts, samples, rises


def staircase_deck(corner, value, codes, dwell, name):
    """Every cell written with value before each code."""
    starts, samples, rises = staircase_samples(codes, dwell)
    high = corner.vdd
    lines = row_deck_head(corner, "nencell macro: grading staircase of the graded row with VARR forced", clamp="driven")
    varr, clamp, wordline, bitline, complement = [(0, high)], [(0, high)], [(0, 0)], [(0, 0)], [(0, 0)]
    edge = 1e-9
    for start, code, rise in zip(starts, codes, rises):
        level = code * corner.lsb
        clamp += [(start + WRITE["unclamp"], high), (start + WRITE["unclamp"] + edge, 0),
                  (start + WRITE["clamp"], 0), (start + WRITE["clamp"] + edge, high)]
        wordline += [(start + WRITE["wordline"], 0), (start + WRITE["wordline"] + edge, high),
                     (start + WRITE["wordline_off"], high), (start + WRITE["wordline_off"] + edge, 0)]
        for points, drive in ((bitline, value * high), (complement, (1 - value) * high)):
            points += [(start + WRITE["drive"], 0), (start + WRITE["drive"] + edge, drive),
                       (start + WRITE["release"], drive), (start + WRITE["release"] + edge, 0)]
        varr += [(start + WRITE["open"], high), (start + WRITE["open"] + FALL, level), (rise, level), (rise + RISE, high)]
    lines += [pwl("v_clamp", "src_clamp", clamp), "r_clamp src_clamp in_clamp 1k",
              pwl("v_wl_in", "src_wl_in", wordline), "r_wl_in src_wl_in in_wl_in 1k",
              pwl("v_write", "write", bitline), pwl("v_write_b", "write_b", complement),
              *(f"r_write{column} write bl{column} 1k" for column in range(COLUMNS)),
              *(f"r_write_b{column} write_b blb{column} 1k" for column in range(COLUMNS)),
              pwl("vforce", "force", varr), "rforce force varr 100"]
    lines += fine_source([(rise - RISE, rise + FINE_AFTER_RISE) for rise in rises])
    # The table prints time to about 1e-8 s at a few hundred seconds, so the run goes on 1 us past the last sample.
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 10n {samples[-1] + 1e-6:.15g} 0 {max_step(dwell / (SETTLE + hold_cycles())):.3g}",
              f"wrdata {name}.txt " + " ".join(f"v({row_node('q', column)})" for column in range(COLUMNS)), *draw_lines("x1"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, scale="time"):
    """Columns of a wrdata file written with one scale and vector names."""
    text = pathlib.Path(path).read_text().split("\n")
    names = text[0].split()
    if not names or names[0] != scale:
        raise SimulationFailed(f"{path}: no header line with {scale} first")
    columns = [[] for _ in names]
    for number, line in enumerate(text[1:], 2):
        if not line.strip():
            continue
        values = line.split()
        if len(values) != len(names):
            raise SimulationFailed(f"{path}:{number}: {len(values)} values for {len(names)} columns")
        for column, value in zip(columns, values):
            column.append(float(value))
    if len(columns[0]) < 2:
        raise SimulationFailed(f"{path}: fewer than two rows")
    return dict(zip(names, columns))


def sample(times, values, at):
    """Linear interpolation of a waveform at one time inside it."""
    if not times[0] <= at <= times[-1]:
        raise SimulationFailed(f"sample at {at:g} s outside the run ({times[0]:g} to {times[-1]:g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / (times[high] - times[low])


def flip_outcomes(table, written, codes, samples, vdd):
    """For each cell, {code: whether it read the value it was not written after that code}."""
    found = []
    for column, bit in enumerate(written):
        wave = table.get(f"v({row_node('q', column)})")
        if wave is None:
            raise SimulationFailed(f"the staircase table has no column for cell {column}")
        found.append({code: (sample(table["time"], wave, time) > vdd / 2) != bool(bit) for code, time in zip(codes, samples)})
    return found


@dataclasses.dataclass
class Row:
    """The characterised row: its power-up bits, and for each written value and cell whether the cell lost the value
    at each code."""
    bits: list
    flipped: dict
    tops: dict = dataclasses.field(default_factory=dict)

    def lose(self, value, column):
        """Highest code at which the cell loses a written value, or -1."""
        return max((code for code, lost in self.flipped[value][column].items() if lost), default=-1)

    def strength(self, column, preferred=None):
        """Highest code at which the cell flips to its preferred value (the power-up bit unless given) from the other."""
        preferred = self.bits[column] if preferred is None else preferred
        return self.lose(1 - preferred, column)

    def strengths(self):
        return [self.strength(column) for column in range(len(self.bits))]

    def decided(self, column):
        """Whether the cell's retention prefers its power-up value by two codes or more, so that another power-up bit
        can't come from the ramp alone."""
        return self.strength(column) - self.lose(self.bits[column], column) >= 2

    def expected(self, column, preferred, code):
        """Whether the grade should find the cell flipped to preferred at this code."""
        return self.flipped[1 - preferred][column][code]

    def excused(self, column, preferred, code):
        """Whether the code lies within one code of a change of the cell's outcome, where an error of the array
        supply by less than a code may decide it."""
        outcomes = self.flipped[1 - preferred][column]
        return len({outcomes[near] for near in (code - 1, code, code + 1) if near in outcomes}) > 1


def pick_codes(flips, step=STEP):
    """Three codes a step apart around the row's median flip code; the lowest stays at 1 or above so that a record's
    code 0 can only mean that the cell never flipped."""
    middle = round(statistics.median(flips))
    middle = min(max(middle, step + 1), CODES - 1 - step)
    return [middle + step, middle, middle - step]


# host and its dry run

def host_arguments(codes):
    """Plusargs of the host: the row, the sweep and the sequencer's hold and ramp settings."""
    return [f"+row={ROW}", f"+start={codes[0]}", f"+stop={codes[-1]}", f"+step={STEP}", f"+hold={HOLD}", f"+ramp={RAMP}"]


def dry_run(vvp, codes, slow):
    """The host and sequencer alone under a clock like the macro deck's, for the length of the macro run."""
    done = subprocess.run(["vvp", "-n", str(vvp), *host_arguments(codes), f"+slow={slow * 1e9:.0f}", "+finish"],
                          capture_output=True, text=True)
    log = parse_host(done.stdout)
    if done.returncode or log.done is None:
        raise SimulationFailed(f"the dry run of the host did not finish: {done.stdout[-300:]}{done.stderr[-300:]}")
    if len(Timeline(log).holds()) != len(codes):
        raise SimulationFailed(f"the dry run opened the bypass {len(Timeline(log).holds())} times for {len(codes)} codes")
    if Timeline(log).clock_fault():
        raise SimulationFailed(f"in the dry run {Timeline(log).clock_fault()}")
    return Timeline(log)


# the whole macro with the sequencer in co-simulation

CONTROLS = [*(f"wl_in{row}" for row in range(16)), *(f"sela{index}" for index in range(4)), *(f"selb{index}" for index in range(4)),
            "pre_b", "clamp", "we", "wd", "sae_go", *(f"c{bit}" for bit in range(6)), "dac_en", "reg_en", "byp_b", "bleed_en", "park"]

# pre_b and clamp drive 16 columns each, the rest one block input
STRONG = {"pre_b", "clamp"}


# the sequencer's outputs in reset
RESET_HIGH = {"pre_b", "park"}

# sense enable at the sense amplifier, after the column's delay
SENSE_NODE = "v(x1.xcol.sae)"


def macro_head(corner, options=MACRO_OPTIONS):
    lines = ["nencell macro: whole macro with the sequencer in co-simulation", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             *(f'.include "{ROOT / "cells" / "top" / name}.spice"' for name in ("array", "column", "analog")), options]
    lines.append("x1 vdd 0 vref ibias varr " + " ".join(f"ctl_{name}" for name in CONTROLS) + " sa_q analog")
    lines += [f"vdd vdd 0 {corner.vdd}", f"vvref vref_source 0 {corner.vref}", "rvref vref_source vref 100",
              f"iibias vdd ibias {corner.ibias}"]
    for name in CONTROLS:
        cell = "sky130_fd_sc_hd__buf_2" if name in STRONG else "sky130_fd_sc_hd__buf_1"
        lines.append(f"xbuffer_{name} a_{name} 0 0 vdd vdd ctl_{name} {cell}")
    return lines


def reset_deck(corner):
    """The macro in reset with the control lines held by sources, solved at ngspice's default gmin and tolerances.
    Its node voltages start the macro deck."""
    lines = macro_head(corner, ".option klu")
    lines += [f"v_{name} a_{name} 0 {corner.vdd if name in RESET_HIGH else 0}" for name in CONTROLS]
    lines += [".control", "set num_threads=1", "op", "wrnodev reset.ic", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reset_state(path):
    """The .ic lines of a wrnodev file, without the devices' internal nodes."""
    lines = [line for line in pathlib.Path(path).read_text().split("\n") if line.startswith(".ic ") and "#" not in line]
    if not lines:
        raise SimulationFailed(f"{path} holds no node voltages")
    return lines


def macro_deck(corner, codes, slow, vvp, stop, state=()):
    lines = macro_head(corner)

    # sequencer and host
    arguments = " ".join(f'"{argument}"' for argument in host_arguments(codes))
    lines.append(f'.model host d_cosim simulation="ivlng" sim_args=["./{vvp}" {arguments}]')
    lines.append("ahost [clk sa_digital] [" + " ".join(f"d_{name}" for name in CONTROLS) + " d_slow_clock] host")
    lines.append(f".model sense_bridge adc_bridge in_low={corner.vdd / 2} in_high={corner.vdd / 2}")
    lines.append("xsense_buffer sa_q 0 0 vdd vdd sa_buffered sky130_fd_sc_hd__buf_1")
    lines.append("asense [sa_buffered] [sa_digital] sense_bridge")
    # Until the host drives them, the bridges put out the reset levels, so that the operating point is the reset state.
    for level, names in ((0, [name for name in CONTROLS if name not in RESET_HIGH]), (corner.vdd, [name for name in CONTROLS if name in RESET_HIGH])):
        model = f"control_bridge_{'high' if level else 'low'}"
        lines.append(f".model {model} dac_bridge out_low=0 out_high={corner.vdd} out_undef={level} t_rise=0 t_fall=0")
        lines.append(f"a{model} [" + " ".join(f"d_{name}" for name in names) + "] [" + " ".join(f"a_{name}" for name in names) + f"] {model}")

    # The clock runs at 20 MHz, and slower in a grade's settle and hold (the host's slow_clock), so that they
    # last long enough for cells to flip on leakage without millions of fast cycles. The power-up reading keeps
    # the fast clock, as on chip.
    low, high = 0.4 * corner.vdd, 0.6 * corner.vdd
    lines.append("aslow_bridge [d_slow_clock] [a_slow_clock] control_bridge_low")
    lines.append("rslow_clock a_slow_clock 0 1meg")
    lines.append(f".model clock_oscillator d_osc cntl_array=[0 {low:.4g} {high:.4g} {corner.vdd}] "
                 f"freq_array=[{1 / CYCLE:.6g} {1 / CYCLE:.6g} {1 / slow:.6g} {1 / slow:.6g}]")
    lines.append("aclock a_slow_clock clk clock_oscillator")

    # After each closing of the bypass, a 500 MHz oscillator keeps ngspice's steps at 1 ns while cells left near
    # their metastable point resolve.
    lines.append(f".model fine_shot oneshot cntl_array=[0 1] pw_array=[{FINE_AFTER_RISE:.3g} {FINE_AFTER_RISE:.3g}] "
                 f"clk_trig={corner.vdd / 2:.4g} pos_edge_trig=FALSE out_low=0 out_high=1 rise_time=1e-9 fall_time=1e-9")
    lines.append(f".model fine_oscillator d_osc cntl_array=[0 0.4 0.6 1] freq_array=[1 1 {0.5 / FINE_STEP:.6g} {0.5 / FINE_STEP:.6g}]")
    lines.append(".model fine_bridge dac_bridge out_low=0 out_high=1")
    lines += ["afine_shot a_byp_b 0 0 fine_window fine_shot", "afine fine_window fine_clock fine_oscillator",
              "afine_bridge [fine_clock] [fine_level] fine_bridge", "rfine fine_level 0 1meg"]

    # At gmin=1e-16 the deck's own operating point fails gmin and source stepping and falls back to a transient
    # one, so it starts from the reset state solved at the default gmin.
    lines += state
    lines.append(".save v(x1.vsense) i(vdd)")
    lines.append(f".save {SENSE_NODE}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran 10n {stop:.15g} 0 {max_step(slow):.3g}",
              f"wrdata macro.txt v(x1.vsense) i(vdd) {SENSE_NODE}", *draw_lines("x1.xarr"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_level(times, values, begin, end):
    """Steady level of a waveform over [begin, end]: the median of its time steps' means, each weighted by its time
    inside the window.

    Between events a branch current such as VDD's can ring from point to point with a constant amplitude far above
    its level (the trapezoidal rule on a stiff node). Each step's mean is still the level, except the step in which
    the ringing starts or stops, and a value interpolated inside a step is meaningless, so neither a plain average
    nor the window's ends can be trusted."""
    if not times[0] <= begin < end <= times[-1]:
        raise SimulationFailed(f"window {begin:g} to {end:g} s lies outside the run")
    steps = sorted(((a_value + b_value) / 2, min(b_time, end) - max(a_time, begin))
                   for a_time, b_time, a_value, b_value in zip(times, times[1:], values, values[1:])
                   if min(b_time, end) > max(a_time, begin))
    half, counted = (end - begin) / 2, 0.0
    for level, weight in steps:
        counted += weight
        if counted >= half * (1 - 1e-12):
            return level


def window_minimum(times, values, begin, end):
    if not times[0] <= begin < end <= times[-1]:
        raise SimulationFailed(f"window {begin:g} to {end:g} s lies outside the run")
    inside = [value for time, value in zip(times, values) if begin <= time <= end]
    return min(inside + [sample(times, values, begin), sample(times, values, end)])


def supply_figures(table, timeline):
    """VDD current in the middle of the clear, and VARR at the sense point at the end of each hold and at its
    lowest during each settle and hold."""
    current = table.get("i(vdd)", table.get("vdd#branch"))
    if current is None or "v(x1.vsense)" not in table:
        raise SimulationFailed("the macro run wrote no VARR or VDD current")
    times, varr = table["time"], table["v(x1.vsense)"]
    ramp = timeline.edges("reg_en", 1)[0]
    figures = {"idd_clear": -window_level(times, current, ramp - 0.9 * CLEAR * CYCLE, ramp - 0.1 * CLEAR * CYCLE)}
    for index, (opened, closed) in enumerate(timeline.holds()):
        figures[f"varr_hold{index}"] = sample(times, varr, closed - 2 * CYCLE)
        figures[f"varr_min{index}"] = window_minimum(times, varr, opened, closed)
    return figures


# running

def run_ngspice(corner, name, text):
    """Run a deck in the run folder. Returns the text of its standard output and of its standard error, which
    are kept apart because the Icarus shim writes to the second in the middle of the host's lines."""
    deck = corner.folder / f"{name}.sp"
    log, errors = corner.folder / f"{name}.log", corner.folder / f"{name}.err"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=out, stderr=err)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"deck {name}: {used:.1f} s of CPU", flush=True)
    output, complaints = log.read_text(errors="replace"), errors.read_text(errors="replace")
    bad = [line for line in (output + "\n" + complaints).split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line) and not REVERSAL.match(line)]
    if done.returncode or bad:
        raise SimulationFailed(f"{name}: ngspice exit {done.returncode}; {bad[:2]}; see {log} and {errors}")
    return output, complaints


def measures(text, names):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise SimulationFailed(f"the measure {name} is missing")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise SimulationFailed(f"the measure {name} failed ({match[1]})") from None
    return found


def characterise(corner, slow):
    text, _ = run_ngspice(corner, "powerup", powerup_deck(corner))
    levels = measures(text, [f"pu{column}" for column in range(COLUMNS)])
    bits = [int(levels[f"pu{column}"] > corner.vdd / 2) for column in range(COLUMNS)]
    probes = draws(text)
    dwell = (SETTLE + hold_cycles()) * slow
    flipped, tops = {}, {}
    for value in (0, 1):
        name = f"retention{value}"
        text, _ = run_ngspice(corner, name, retention_deck(corner, value, name))
        if draws(text) != probes:
            raise SimulationFailed("the characterisation decks drew different mismatch for the row")
        tops[value] = staircase_top(corner, retention_levels(read_table(corner.folder / f"{name}.txt", "v-sweep"), value))
        try:
            flipped[value] = staircase(corner, value, tops[value], dwell, probes, f"staircase{value}")
        except BoundBroken as broken:
            # The DC sweep is only an estimate (it solves each point afresh), so where the bounded staircase breaks
            # its bound, the characterisation falls back to the full one from code 63.
            print(f"staircase of {value}s from code {tops[value]}: {broken}; run again from code {CODES - 1}")
            tops[value] = CODES - 1
            flipped[value] = staircase(corner, value, tops[value], dwell, probes, f"staircase{value}_full")
    return Row(bits, flipped, tops), probes


def staircase(corner, value, top, dwell, probes, name):
    codes = staircase_codes(top)
    _, samples, _ = staircase_samples(codes, dwell)
    text, _ = run_ngspice(corner, name, staircase_deck(corner, value, codes, dwell, name))
    if draws(text) != probes:
        raise SimulationFailed("the characterisation decks drew different mismatch for the row")
    found = flip_outcomes(read_table(corner.folder / f"{name}.txt"), [value] * COLUMNS, codes, samples, corner.vdd)
    return above_the_top(found, value, codes)


def grade(corner, codes, slow, row, probes):
    host = ROOT / "build" / "cosim" / "macro_host.vvp"
    dry = ROOT / "build" / "cosim" / "macro_dry.vvp"
    for built in (host, dry):
        if not built.exists():
            raise SimulationFailed(f"{built} is missing; run make cosim")
    expected = dry_run(dry, codes, slow)
    link = corner.folder / "macro_host.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(host)
    # The oscillator of the deck and the dry run's clock differ by the bridges' delays, a few ns an edge.
    stop = expected.done * 1.01 + 10e-6
    _, reset_complaints = run_ngspice(corner, "reset", reset_deck(corner))
    state = reset_state(corner.folder / "reset.ic")
    text, complaints = run_ngspice(corner, "macro", macro_deck(corner, codes, slow, link.name, stop, state))
    fallbacks = [name for name, log in (("reset", reset_complaints), ("macro", complaints)) if "Transient op started" in log]
    if draws(text) != probes:
        raise SimulationFailed("the macro deck drew other mismatch for the graded row than its characterisation")
    log = parse_host(text)
    if log.done is None:
        raise SimulationFailed("the host never finished in the macro run")
    timeline = Timeline(log)
    if len(timeline.holds()) != len(codes):
        raise SimulationFailed(f"the macro run opened the bypass {len(timeline.holds())} times for {len(codes)} codes")
    if timeline.clock_fault():
        raise SimulationFailed(f"in the macro run {timeline.clock_fault()}")
    table = read_table(corner.folder / "macro.txt")
    figures = supply_figures(table, timeline)
    reads = read_faults(log.reads, ROW)
    records, by_column = record_faults(log.records, codes, row, ROW)
    outcomes = outcome_faults(row, by_column, codes)
    count, largest = reversals(complaints)

    # held VARR, hold lengths and sense pulses
    held = [window_level(table["time"], table["v(x1.vsense)"], max(opened, closed - hold_cycles() * slow), closed)
            for opened, closed in timeline.holds()]
    supply = varr_faults(held, codes, corner.lsb)
    lengths = hold_faults(timeline.holds(), codes, (SETTLE + hold_cycles()) * slow, slow)
    senses, pulses = sense_faults(table, SENSE_NODE, expected.log, corner.vdd)
    return {"fallbacks": fallbacks, "reads": reads, "records": records, "outcomes": outcomes, "errors": len(log.errors), "by_column": by_column,
            "reversals": count, "largest_reversal": largest, "varr": supply, "held": held, "holds": lengths, "senses": senses,
            "pulses": pulses, **figures}


def main():
    corner = corner_from_environment()
    try:
        slow = slow_cycle(corner.temp)
        row, probes = characterise(corner, slow)
        codes = pick_codes(row.strengths())
        result = grade(corner, codes, slow, row, probes)
    except SimulationFailed as error:
        print(f"macro: {error}", file=sys.stderr)
        return 1

    print("characterised power-up bits: " + "".join(map(str, row.bits)))
    for value in (0, 1):
        print(f"staircase of {value}s from code {row.tops[value]}" + (", above which the DC sweep keeps every cell" if row.tops[value] < CODES - 1 else ""))
        print(f"characterised codes losing a {value}: " + " ".join(str(row.lose(value, column)) for column in range(COLUMNS)))
    print("graded records (column pu code unstable): " + " ".join(
        f"{column}:{record['pu']}/{record['code']}/{record['unstable']}" for column, record in sorted(result["by_column"].items())))
    print("operating points: " + (", ".join(f"{name} deck fell back to a transient one" for name in result["fallbacks"]) or "converged"))
    faults = result["reads"] + result["records"] + result["outcomes"] + result["errors"] + result["varr"] + result["holds"] + result["senses"]
    print(f"faults = {faults}")
    print(f"read_faults = {result['reads']}")
    print(f"record_faults = {result['records']}")
    print(f"outcome_faults = {result['outcomes']}")
    print(f"varr_faults = {result['varr']}")
    print(f"hold_faults = {result['holds']}")
    print(f"sense_faults = {result['senses']}")
    print(f"sense_pulses = {result['pulses']}")
    print(f"idd_clear_ua = {result['idd_clear'] * 1e6:.4g}")
    print(f"dwell_ms = {(SETTLE + hold_cycles()) * slow * 1e3:.4g}")
    print(f"cosim_reversals = {result['reversals']}")
    print(f"cosim_reversal_max_ns = {result['largest_reversal'] * 1e9:.4g}")
    for index, (name, code) in enumerate(zip(("high", "mid", "low"), codes)):
        print(f"code_{name} = {code}")
        print(f"flips_{name} = {flips_at(result['by_column'], code)}")
        print(f"varr_{name}_mv = {result[f'varr_hold{index}'] * 1e3:.4g}")
        print(f"varr_min_{name}_mv = {result[f'varr_min{index}'] * 1e3:.4g}")
        print(f"varr_mean_{name}_mv = {result['held'][index] * 1e3:.4g}")
    # CPU time of this command and the ngspice runs it waited for, for the record of bench times.
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
