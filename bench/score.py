"""Faults of a macro run: the host's log and the deck's waveforms against the characterisation and the dry run."""

import dataclasses
import math
import re


class SimulationFailed(Exception):
    pass


# columns of the array, the low four bits of an address
COLUMNS = 16

# largest error of the mean VARR over a hold against its code
VARR_TOLERANCE = 8e-3


# host and sequencer lines in a log

HOST_LINE = re.compile(r"(?m)^(READ|REC|EDGE|SENSE|HOST DONE|HOST START|ERROR)\b(.*)$")


@dataclasses.dataclass
class HostLog:
    reads: list
    records: list
    edges: list
    senses: list
    errors: list
    done: float


def logic(value):
    """A Verilog bit: 0 or 1, or None for x and z."""
    if value in ("0", "1"):
        return int(value)
    if value.lower() in ("x", "z"):
        return None
    raise ValueError(f"{value!r} is no logic level")


def parse_host(text):
    """The host's lines: READ addr data, REC addr pu code unstable, EDGE signal level, SENSE, ERROR, HOST DONE
    (times in s)."""
    reads, records, edges, senses, errors, done = [], [], [], [], [], None
    for kind, rest in HOST_LINE.findall(text):
        fields = dict(re.findall(r"(\w+)=(\S+)", rest))
        try:
            time = float(fields["t"].removesuffix("ns")) * 1e-9 if "t" in fields else None
            if kind == "READ":
                reads.append({"addr": int(fields["addr"], 16), "data": logic(fields["data"]), "t": time})
            elif kind == "REC":
                records.append({"addr": int(fields["addr"], 16), "pu": logic(fields["pu"]), "code": int(fields["code"]),
                                "unstable": int(fields["unstable"]), "t": time})
            elif kind == "EDGE":
                (signal, level), = [(key, value) for key, value in fields.items() if key != "t"]
                edges.append((signal, int(level), time))
            elif kind == "SENSE":
                senses.append(float(fields["t"].removesuffix("ns")) * 1e-9)
            elif kind == "ERROR":
                errors.append(rest.strip())
            elif kind == "HOST DONE":
                done = time
        except (KeyError, ValueError) as error:
            raise SimulationFailed(f"unreadable host line: {kind}{rest} ({error})") from None
    return HostLog(reads=reads, records=records, edges=edges, senses=senses, errors=errors, done=done)


@dataclasses.dataclass
class Timeline:
    log: HostLog

    @property
    def done(self):
        return self.log.done

    def edges(self, signal, level):
        return [time for name, value, time in self.log.edges if name == signal and value == level]

    def holds(self):
        """(opening, closing) of the bypass for each graded code; the first opening is the power-up's discharge."""
        opened, closed = self.edges("byp_b", 1), self.edges("byp_b", 0)
        if not opened:
            raise SimulationFailed("the host never opened the bypass")
        closed = [time for time in closed if time > opened[0]]
        return list(zip(opened[1:], closed[1:]))

    def slow_windows(self):
        """(start, end) of each stretch of the slow clock."""
        started, ended = self.edges("slow_clock", 1), self.edges("slow_clock", 0)
        return list(zip(started, [time for time in ended if started and time > started[0]]))

    def clock_fault(self):
        """Why the slow clock does not span exactly the grade's settle and hold, or None."""
        windows, holds = self.slow_windows(), self.holds()
        if windows != holds:
            return f"the slow clock ran over {windows}, the settles and holds over {holds}"
        return None


# reads and records

def read_faults(reads, graded):
    """Checkerboard bits read wrong, or not read, on the graded row."""
    expected = {graded * COLUMNS + column: (graded + column) % 2 for column in range(COLUMNS)}
    found = {read["addr"]: read["data"] for read in reads}
    return sum(found.get(addr) != bit for addr, bit in expected.items()) + sum(addr not in expected for addr in found)


def record_faults(records, codes, row, graded):
    """Missing, repeated or invalid records, and power-up bits that differ from the characterisation where the
    cell's retention decides its preference. Returns the count and the records of the row by column."""
    faults, by_column = 0, {}
    allowed = set(codes) | {0}
    for record in records:
        row_number, column = divmod(record["addr"], COLUMNS)
        if row_number != graded or column in by_column:
            faults += 1
            continue
        by_column[column] = record
        faults += record["code"] not in allowed or (record["unstable"] and record["code"] != 0)
        faults += record["pu"] != row.bits[column] and (record["pu"] is None or row.decided(column))
    faults += COLUMNS - len(by_column)
    return faults, by_column


def flips_at(records, code):
    return sum(not record["unstable"] and record["code"] != 0 and code <= record["code"] for record in records.values())


# grading outcome against the characterisation

def outcome_faults(row, records, codes):
    """Cells whose graded outcome at some code differs from the characterised one, outside one code of a change of
    that outcome, plus one for a row that shows no flip and one for a row that shows no hold. The characterisation
    is the one of the value that the grade wrote, the complement of the record's power-up bit. An unstable cell is
    a fault unless its characterised outcomes at the codes are unstable too, or one of the codes lies within one
    code of a change of its outcome."""
    faults, seen_flip, seen_hold = 0, False, False
    for column, record in records.items():
        preferred = record["pu"]
        if preferred is None:
            faults += 1
            continue
        if record["unstable"]:
            seen_flip = seen_hold = True
            expected = [row.expected(column, preferred, code) for code in sorted(codes, reverse=True)]
            unstable = any(flip and not later for index, flip in enumerate(expected) for later in expected[index + 1:])
            faults += not unstable and not any(row.excused(column, preferred, code) for code in codes)
            continue
        wrong = False
        for code in codes:
            flipped = record["code"] != 0 and code <= record["code"]
            seen_flip |= flipped
            seen_hold |= not flipped
            wrong |= not row.excused(column, preferred, code) and flipped != row.expected(column, preferred, code)
        faults += wrong
    return faults + (not seen_flip) + (not seen_hold)


# what the grade held and sensed

def varr_faults(levels, codes, lsb):
    """Holds whose mean VARR lies more than VARR_TOLERANCE from the code's level. The grade excuses an outcome
    within one code of a change, so VARR two codes off would otherwise go unseen. One code off stays inside the
    tolerance."""
    if len(levels) != len(codes):
        raise SimulationFailed(f"{len(levels)} VARR levels for {len(codes)} graded codes")
    if not all(math.isfinite(level) for level in levels):
        raise SimulationFailed(f"a VARR level of the holds is no number: {levels}")
    return sum(abs(level - code * lsb) > VARR_TOLERANCE for level, code in zip(levels, codes))


def hold_faults(holds, codes, expected, cycle):
    """Holds whose length from the opening of the bypass to its closing differs from expected by more than a
    slow cycle."""
    if len(holds) != len(codes):
        raise SimulationFailed(f"{len(holds)} holds for {len(codes)} graded codes")
    if any(closed <= opened for opened, closed in holds):
        raise SimulationFailed(f"a hold closes before it opens: {holds}")
    return sum(abs(closed - opened - expected) > cycle for opened, closed in holds)


def rising_edges(values, low, high):
    """Number of rises of a waveform above high, each counted once it has been below low."""
    count, armed = 0, False
    for value in values:
        if value < low:
            armed = True
        elif value > high and armed:
            count += 1
            armed = False
    return count


def sense_faults(table, node, dry, vdd):
    """Difference between the sense-enable pulses that reached the sense amplifier in the macro run and the ones
    the host issued in its dry run. A pulse lost to a time-step reversal leaves sa_q at the last read, which is
    often the expected bit, so the reads alone would not show it."""
    if node not in table:
        raise SimulationFailed(f"the macro run wrote no {node}")
    if not dry.senses:
        raise SimulationFailed("the dry run issued no sense-enable pulse")
    found = rising_edges(table[node], 0.3 * vdd, 0.7 * vdd)
    return abs(found - len(dry.senses)), found


# co-simulation shim

# The Icarus shim reports this when ngspice rejects a time step after the Verilog side has run to its end. The
# Verilog side then waits for ngspice to catch up. A control edge lost that way would show as a wrong read or
# record, or a missing sense pulse, so these lines are counted and printed, not taken as a failed run.
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$")


def reversals(text):
    """(count, largest step back in s) of the shim's time reversals in a log."""
    steps = [float(ahead) - float(back) for ahead, back in (match.groups() for match in map(REVERSAL.match, text.split("\n")) if match)]
    return len(steps), max(steps, default=0.0)
