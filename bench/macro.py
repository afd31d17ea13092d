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

def row_node(kind, column):
    """A storage node of the graded row in a characterisation deck."""
    return f"x1.{kind}_{ROW}_{column}"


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
    return "vfine fine 0 pwl(" + " ".join(f"{time:.15g} {level:g}" for time, level in points) + ")"


# decks

DECKS = ROOT / "bench" / "macro"
TOP_CELLS = [ROOT / "cells" / "top" / f"{name}.spice" for name in ("array", "column", "analog")]
HOST_LINK = "macro_host.vvp"


@dataclasses.dataclass
class Deck:
    """A deck of bench/macro with the values of one run: the text of its {parameters}, the control variables it
    reads, the pieces it includes by name, and the cells it needs beside the header and netlist."""
    template: str
    parameters: dict = dataclasses.field(default_factory=dict)
    variables: dict = dataclasses.field(default_factory=dict)
    pieces: dict = dataclasses.field(default_factory=dict)
    cells: list = dataclasses.field(default_factory=list)

    @property
    def path(self):
        return DECKS / f"{self.template}.sp"


def included(text):
    return re.findall(r'(?m)^\.include\s+"([^"]+)"', text)


def fill(text, values, file):
    """The text with every {name} replaced by the run's value as typed. We do not leave them to ngspice's .param,
    because it reads a substituted value back from 16 digits and lands an ulp off for some (0.4, 1.98, 3e-07),
    and the reset deck's operating point moved with that."""
    def value(match):
        if match[1] not in values:
            raise SimulationFailed(f"{file} uses {{{match[1]}}}, which the run does not give")
        return values[match[1]]
    return re.sub(r"\{(\w+)\}", value, text)


def write_deck(corner, name, deck):
    """Copy the deck and what it includes into a folder of the run's own, with the run's values filled in.
    Every file the deck includes must be written, and every piece included."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    values = {"vdd": f"{corner.vdd}", "vref": f"{corner.vref}", "ibias": f"{corner.ibias}"} | deck.parameters
    run = [f'.include "{path}"' for path in (corner.header, corner.netlist, *deck.cells)]
    if deck.variables:
        run += [".control", *(f'set {key} = "{value}"' for key, value in deck.variables.items()), ".endc"]
    pieces = {"run.spice": run} | {file: [line] if isinstance(line, str) else line for file, line in deck.pieces.items()}
    text = deck.path.read_text()
    files = included(text)
    for file in files:
        if file in pieces:
            (folder / file).write_text("\n".join(pieces[file]) + "\n")
        elif (DECKS / file).exists():
            (folder / file).write_text(fill((DECKS / file).read_text(), values, file))
        else:
            raise SimulationFailed(f"{deck.path.name} includes {file}, which the run does not write")
    if set(pieces) - set(files):
        raise SimulationFailed(f"{deck.path.name} does not include {sorted(set(pieces) - set(files))}")
    written = folder / deck.path.name
    written.write_text(fill(text, values, deck.path.name))
    return written


def output(corner, name, file):
    return corner.folder / name / file


# characterisation: the graded row alone, with its clamps and wordline driver, VARR forced

DRAW_PROBES = [("xr0c0", "xpd_q", "nfet"), ("xr0c7", "xpu_qb", "pfet"), ("xr0c15", "xpg_q", "nfet")]


def draws(text):
    found = [float(value) for value in re.findall(r"(?m)^@m\.\S+\[delvto\]\s*=\s*(\S+)", text)]
    if len(found) != len(DRAW_PROBES):
        raise SimulationFailed(f"found {len(found)} of {len(DRAW_PROBES)} mismatch probes")
    return found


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
    # the power-up runs on the 20 MHz clock, so steps of at most a fifth of its cycle
    return Deck("powerup", parameters={"clear_end": f"{clear_end:.15g}", "wordline_fall": f"{clear_end + 1e-9:.15g}"},
                variables={"sample_time": f"{end:.15g}", "step_limit": f"{max_step(CYCLE):.3g}"},
                pieces={"varr.spice": pwl("vforce", "force", powerup_ramp(corner)),
                        "fine.spice": fine_source([(ramp_end, ramp_end + RISE + FINE_AFTER_RISE)])})


def staircase_codes(top=CODES - 1):
    return list(range(top, -1, -1))


# Retention bound of the staircases. A cell whose held value is still a stable DC state at a code keeps it through
# any hold there, so the staircases start RETENTION_MARGIN codes above the highest VARR at which a DC sweep from
# VDD down loses a cell's value, and every code above counts as kept.
RETENTION_MARGIN = 4


def retention_deck(corner, value):
    """Every cell of the row set to value in its hold, and VARR swept down from VDD a code at a time."""
    high = corner.vdd
    return Deck("retention", parameters={"q_start": f"{value * high:g}", "qb_start": f"{(1 - value) * high:g}"},
                variables={"sweep_top": f"{high:g}", "sweep_step": f"{-corner.lsb:.6g}"})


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


def staircase_deck(corner, value, codes, dwell):
    """Every cell written with value before each code."""
    starts, samples, rises = staircase_samples(codes, dwell)
    high = corner.vdd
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
    # The table prints time to about 1e-8 s at a few hundred seconds, so the run goes on 1 us past the last sample.
    return Deck("staircase", variables={"stop_time": f"{samples[-1] + 1e-6:.15g}", "step_limit": f"{max_step(dwell / (SETTLE + hold_cycles())):.3g}"},
                pieces={"clamp.spice": pwl("v_clamp", "src_clamp", clamp), "wordline.spice": pwl("v_wl_in", "src_wl_in", wordline),
                        "bitlines.spice": [pwl("v_write", "write", bitline), pwl("v_write_b", "write_b", complement)],
                        "varr.spice": pwl("vforce", "force", varr),
                        "fine.spice": fine_source([(rise - RISE, rise + FINE_AFTER_RISE) for rise in rises])})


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

# sense enable at the sense amplifier, after the column's delay
SENSE_NODE = "v(x1.xcol.sae)"


def reset_deck(corner):
    """The macro in reset with the control lines held by sources. Its node voltages start the macro deck."""
    return Deck("reset", cells=TOP_CELLS)


def reset_state(path):
    """The .ic lines of a wrnodev file, without the devices' internal nodes."""
    lines = [line for line in pathlib.Path(path).read_text().split("\n") if line.startswith(".ic ") and "#" not in line]
    if not lines:
        raise SimulationFailed(f"{path} holds no node voltages")
    return lines


def macro_deck(corner, codes, slow, stop, state=()):
    arguments = " ".join(f'"{argument}"' for argument in host_arguments(codes))
    return Deck("macro", cells=TOP_CELLS,
                parameters={"threshold": f"{corner.vdd / 2:.4g}", "clock_low": f"{0.4 * corner.vdd:.4g}", "clock_high": f"{0.6 * corner.vdd:.4g}", "fast_frequency": f"{1 / CYCLE:.6g}",
                            "slow_frequency": f"{1 / slow:.6g}", "fine_width": f"{FINE_AFTER_RISE:.3g}", "fine_frequency": f"{0.5 / FINE_STEP:.6g}"},
                variables={"stop_time": f"{stop:.15g}", "step_limit": f"{max_step(slow):.3g}"},
                pieces={"host.spice": f'.model host d_cosim simulation="ivlng" sim_args=["./{HOST_LINK}" {arguments}]', "state.spice": list(state)})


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

def run_ngspice(corner, name, deck):
    """Run a deck in its own folder of the run folder. Returns the text of its standard output and of its standard
    error, which are kept apart because the Icarus shim writes to the second in the middle of the host's lines."""
    written = write_deck(corner, name, deck)
    log, errors = written.with_suffix(".log"), written.with_suffix(".err")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", written.name], cwd=written.parent, stdout=out, stderr=err)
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
        text, _ = run_ngspice(corner, name, retention_deck(corner, value))
        if draws(text) != probes:
            raise SimulationFailed("the characterisation decks drew different mismatch for the row")
        tops[value] = staircase_top(corner, retention_levels(read_table(output(corner, name, "retention.txt"), "v-sweep"), value))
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
    text, _ = run_ngspice(corner, name, staircase_deck(corner, value, codes, dwell))
    if draws(text) != probes:
        raise SimulationFailed("the characterisation decks drew different mismatch for the row")
    found = flip_outcomes(read_table(output(corner, name, "staircase.txt")), [value] * COLUMNS, codes, samples, corner.vdd)
    return above_the_top(found, value, codes)


def grade(corner, codes, slow, row, probes):
    host = ROOT / "build" / "cosim" / "macro_host.vvp"
    dry = ROOT / "build" / "cosim" / "macro_dry.vvp"
    for built in (host, dry):
        if not built.exists():
            raise SimulationFailed(f"{built} is missing; run make cosim")
    expected = dry_run(dry, codes, slow)
    link = output(corner, "macro", HOST_LINK)
    link.parent.mkdir(parents=True, exist_ok=True)
    link.unlink(missing_ok=True)
    link.symlink_to(host)
    # The oscillator of the deck and the dry run's clock differ by the bridges' delays, a few ns an edge.
    stop = expected.done * 1.01 + 10e-6
    _, reset_complaints = run_ngspice(corner, "reset", reset_deck(corner))
    state = reset_state(output(corner, "reset", "reset.ic"))
    text, complaints = run_ngspice(corner, "macro", macro_deck(corner, codes, slow, stop, state))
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
    table = read_table(output(corner, "macro", "macro.txt"))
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
