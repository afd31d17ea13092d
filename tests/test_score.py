import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import score  # noqa: E402
from macro import Row  # noqa: E402


def monotone(lose, codes=range(64)):
    """Outcomes of a cell that loses a value at every code up to lose."""
    return {code: code <= lose for code in codes}


def row_from(bits, lose0, lose1):
    return Row(list(bits), {0: [monotone(code) for code in lose0], 1: [monotone(code) for code in lose1]})


# graded outcomes against the characterisation

def record(code, unstable=0, pu=1):
    return {"code": code, "unstable": unstable, "pu": pu}


def row_of(strengths, others=None):
    """A characterised row of cells that power up to 1, with the given strengths."""
    others = others or [-1] * len(strengths)
    return row_from([1] * len(strengths), strengths, others)


def test_matching_row_has_no_fault():
    codes = [14, 10, 6]
    row = row_of([12, 8, 16, 3])
    records = {0: record(10), 1: record(6), 2: record(14), 3: record(0)}
    assert score.outcome_faults(row, records, codes) == 0


def test_wrong_outcome_outside_the_band_is_a_fault():
    codes = [14, 10, 6]
    row = row_of([12, 8, 16, 3])
    records = {0: record(14), 1: record(6), 2: record(14), 3: record(0)}
    assert score.outcome_faults(row, records, codes) == 1


def test_outcome_within_one_code_of_the_change_is_excused():
    codes = [14, 10, 6]
    row = row_of([10, 6])   # thresholds at 10.5 and 6.5
    assert score.outcome_faults(row, {0: record(6), 1: record(6)}, codes) == 0
    assert score.outcome_faults(row, {0: record(10), 1: record(0)}, codes) == 0
    # two codes from the change is no longer excused
    assert score.outcome_faults(row_of([12, 6]), {0: record(6), 1: record(6)}, codes) == 1


def test_row_without_flips_or_holds_is_a_fault():
    codes = [14, 10, 6]
    assert score.outcome_faults(row_of([-1, -1]), {0: record(0), 1: record(0)}, codes) == 1
    assert score.outcome_faults(row_of([30, 30]), {0: record(14), 1: record(14)}, codes) == 1


def test_unstable_cell_is_a_fault_unless_excused():
    codes = [14, 10, 6]
    row = row_of([12, 8])
    assert score.outcome_faults(row, {0: record(0, 1), 1: record(6)}, codes) == 1
    assert score.outcome_faults(row, {0: record(10), 1: record(0, 1)}, codes) == 1


def test_unstable_cell_near_a_code_is_excused():
    codes = [14, 10, 6]
    assert score.outcome_faults(row_of([10, 8]), {0: record(0, 1), 1: record(6)}, codes) == 0


def test_other_powerup_bit_is_graded_against_the_other_value():
    codes = [14, 10, 6]
    # cell 0 powers up to 1 in the characterisation, loses a 0 at 3 and a 1 at 12
    row = row_from([1, 1], [3, 12], [12, 2])
    assert score.outcome_faults(row, {0: record(10, pu=0), 1: record(10)}, codes) == 0
    assert score.outcome_faults(row, {0: record(0, pu=0), 1: record(10)}, codes) == 1


def test_a_cell_that_loses_a_value_only_in_a_band_is_graded_against_its_band():
    codes = [14, 10, 6]
    band = {code: 9 <= code <= 12 for code in range(64)}
    row = Row([1, 1], {0: [band, monotone(-1)], 1: [monotone(-1), monotone(-1)]})
    # flipped at 10 only makes it unstable; a record of code 10 claims a flip at 6 as well
    assert score.outcome_faults(row, {0: record(0, unstable=1), 1: record(0)}, codes) == 0
    assert score.outcome_faults(row, {0: record(10), 1: record(0)}, codes) == 1


# host lines

HOST_TEXT = """HOST START row=0 start=21 stop=13 step=4 hold=0 ramp=0 checkerboard=1
EDGE byp_b=0 t=25ns
READ addr=0x00 data=0 t=3800ns
READ addr=0x01 data=z t=3900ns
SENSE t=3725ns
SENSE t=3925ns
EDGE byp_b=1 t=6875ns
EDGE reg_en=1 t=6981900ns
EDGE byp_b=0 t=10181900ns
EDGE byp_b=1 t=10211225ns
EDGE byp_b=0 t=20186250ns
REC addr=0x03 pu=1 code=17 unstable=0 t=40000000ns
ERROR cmd=4 addr=0x00 refused t=100ns
HOST DONE t=40223500ns
"""


def test_host_lines():
    log = score.parse_host(HOST_TEXT)
    assert [read["data"] for read in log.reads] == [0, None]
    assert log.reads[0]["t"] == pytest.approx(3.8e-6)
    assert log.records == [{"addr": 3, "pu": 1, "code": 17, "unstable": 0, "t": pytest.approx(40e-3)}]
    assert log.done == pytest.approx(40.2235e-3)
    assert len(log.errors) == 1
    assert log.senses == [pytest.approx(3.725e-6), pytest.approx(3.925e-6)]
    timeline = score.Timeline(log)
    assert timeline.holds() == [(pytest.approx(10.211225e-3), pytest.approx(20.18625e-3))]
    assert timeline.edges("reg_en", 1) == [pytest.approx(6.9819e-3)]


@pytest.mark.parametrize("line", ["READ addr=0x00 data=2 t=1ns", "REC addr=0x0g pu=1 code=3 unstable=0 t=1ns",
                                  "REC addr=0x01 pu=1 unstable=0 t=1ns", "READ addr=0x00 data=1 t=fast",
                                  "SENSE t=fast", "SENSE at=3ns"])
def test_garbled_host_line_fails(line):
    with pytest.raises(score.SimulationFailed):
        score.parse_host(line + "\n")


def test_read_faults_count_wrong_and_missing_bits():
    good = [{"addr": column, "data": column % 2} for column in range(16)]
    assert score.read_faults(good, 0) == 0
    wrong = [dict(read) for read in good]
    wrong[3]["data"] = 0
    wrong[4]["data"] = None
    assert score.read_faults(wrong, 0) == 2
    assert score.read_faults(good[:10], 0) == 6
    other = [{"addr": 0x30 + column, "data": (3 + column) % 2} for column in range(16)]
    assert score.read_faults(other, 3) == 0
    assert score.read_faults(other, 0) == 32


def test_record_faults():
    codes = [21, 17, 13]
    bits = [1, 0] * 8
    # every cell prefers its power-up value by retention: it loses the other value at 17, its own at 2
    row = row_from(bits, [17 if bit else 2 for bit in bits], [2 if bit else 17 for bit in bits])
    records = [{"addr": column, "pu": bits[column], "code": 17, "unstable": 0} for column in range(16)]
    assert score.record_faults(records, codes, row, 0)[0] == 0
    broken = [dict(record) for record in records]
    broken[0]["code"] = 18           # not a graded code
    broken[1]["pu"] = 1              # power-up bit differs on a decided cell
    broken[2]["unstable"] = 1        # unstable with a code
    broken[3]["pu"] = None           # unknown power-up bit
    broken.append(dict(records[5]))  # repeated
    del broken[9]                    # missing
    assert score.record_faults(broken, codes, row, 0)[0] == 6


def test_other_powerup_bit_of_an_undecided_cell_is_no_record_fault():
    row = row_from([1, 1], [3, 12], [16, 2])
    records = [{"addr": 0, "pu": 0, "code": 17, "unstable": 0}, {"addr": 1, "pu": 0, "code": 17, "unstable": 0}]
    faults, _ = score.record_faults(records, [21, 17, 13], row, 0)
    assert faults == 14 + 1   # fourteen missing cells, and cell 1, which prefers 1 by ten codes


def test_flips_at_counts_stable_cells_at_or_below_their_code():
    records = {0: record(21), 1: record(17), 2: record(0), 3: record(0, 1)}
    assert [score.flips_at(records, code) for code in (21, 17, 13)] == [1, 2, 2]


# held VARR, hold lengths and sense pulses

LSB = 0.4 / 64


def test_varr_off_its_code_is_a_fault():
    codes = [21, 17, 13]
    assert score.varr_faults([code * LSB + 0.002 for code in codes], codes, LSB) == 0
    assert score.varr_faults([21 * LSB + 0.0085, 17 * LSB - 0.009, 13 * LSB + 0.0075], codes, LSB) == 2
    # a code away, as with c0 and c1 swapped at these codes, lies inside the tolerance
    assert score.varr_faults([22 * LSB, 18 * LSB, 14 * LSB], codes, LSB) == 0
    assert score.varr_faults([23 * LSB, 19 * LSB, 15 * LSB], codes, LSB) == 3


@pytest.mark.parametrize("levels", [[0.13, 0.1], [0.13, math.nan, 0.08], [0.13, 0.1, 0.08, 0.05]])
def test_varr_levels_missing_or_garbled_fail(levels):
    with pytest.raises(score.SimulationFailed):
        score.varr_faults(levels, [21, 17, 13], LSB)


def holds_log(lengths, start=1e-3, gap=5e-3):
    """Host lines of a power-up discharge and one hold of each length, in ns."""
    lines, time = ["EDGE byp_b=1 t=25ns", "EDGE byp_b=0 t=6875ns"], start
    for length in lengths:
        lines += [f"EDGE byp_b=1 t={time * 1e9:.0f}ns", f"EDGE byp_b=0 t={(time + length) * 1e9:.0f}ns"]
        time += length + gap
    return score.parse_host("\n".join(lines + [f"HOST DONE t={time * 1e9:.0f}ns"]) + "\n")


def test_hold_off_by_more_than_a_slow_cycle_is_a_fault():
    codes, cycle, dwell = [21, 17, 13], 50e-6, 10e-3
    holds = score.Timeline(holds_log([dwell - 40e-6, dwell + 49e-6, dwell])).holds()
    assert score.hold_faults(holds, codes, dwell, cycle) == 0
    holds = score.Timeline(holds_log([dwell / 2, dwell + 60e-6, dwell])).holds()
    assert score.hold_faults(holds, codes, dwell, cycle) == 2


def test_missing_or_reversed_hold_fails():
    codes, cycle, dwell = [21, 17, 13], 50e-6, 10e-3
    with pytest.raises(score.SimulationFailed):
        score.hold_faults(score.Timeline(holds_log([dwell, dwell])).holds(), codes, dwell, cycle)
    with pytest.raises(score.SimulationFailed):
        score.hold_faults([(1e-3, 11e-3), (20e-3, 19e-3), (40e-3, 50e-3)], codes, dwell, cycle)
    with pytest.raises(score.SimulationFailed):
        score.Timeline(score.parse_host("HOST DONE t=10ns\n")).holds()


def test_rising_edges_need_a_full_swing():
    vdd = 1.8
    wave = [0.0, 1.8, 0.0, 1.0, 0.0, 1.8, 1.0, 1.8, 0.0]
    assert score.rising_edges(wave, 0.3 * vdd, 0.7 * vdd) == 2
    assert score.rising_edges([1.8, 1.8, 0.0], 0.3 * vdd, 0.7 * vdd) == 0


DRY = score.parse_host("SENSE t=100ns\nSENSE t=300ns\nSENSE t=500ns\nHOST DONE t=600ns\n")


def test_sense_pulses_against_the_dry_run():
    node, vdd = "v(x1.xcol.sae)", 1.8
    three = {"time": list(range(7)), node: [0.0, 1.8, 0.0, 1.8, 0.0, 1.8, 0.0]}
    assert score.sense_faults(three, node, DRY, vdd) == (0, 3)
    # a pulse lost in the deck, and one more than the host issued
    two = {"time": list(range(5)), node: [0.0, 1.8, 0.1, 1.8, 0.0]}
    assert score.sense_faults(two, node, DRY, vdd) == (1, 2)
    four = {"time": list(range(9)), node: [0.0, 1.8, 0.0, 1.8, 0.0, 1.8, 0.0, 1.8, 0.0]}
    assert score.sense_faults(four, node, DRY, vdd) == (1, 4)


def test_sense_pulses_missing_on_either_side_fail():
    node, vdd = "v(x1.xcol.sae)", 1.8
    with pytest.raises(score.SimulationFailed):
        score.sense_faults({"time": [0.0, 1.0], "v(x1.vsense)": [0.0, 0.0]}, node, DRY, vdd)
    with pytest.raises(score.SimulationFailed):
        score.sense_faults({"time": [0.0, 1.0], node: [0.0, 1.8]}, node, score.parse_host("HOST DONE t=600ns\n"), vdd)


# co-simulation shim

def test_reversals_are_counted_with_the_largest_step():
    text = ("Error: time reversal (0.0070819->0.007077590795) in Icarus Shim VPI!\n"
            "READ addr=0x00 data=0 t=1ns\n"
            "Error: time reversal (0.0101834->0.0101833966) in Icarus Shim VPI!\n")
    count, largest = score.reversals(text)
    assert count == 2
    assert largest == pytest.approx(0.0070819 - 0.007077590795)
    assert score.reversals("Error: time reversal in Icarus Shim VPI\n") == (0, 0.0)


# the slow clock against the holds

def clock_log(slow_edges):
    lines = ["EDGE byp_b=0 t=25ns", "EDGE byp_b=1 t=6875ns", "EDGE byp_b=0 t=65075ns",
             "EDGE byp_b=1 t=70000ns", "EDGE byp_b=0 t=10070000ns"]
    lines += [f"EDGE slow_clock={level} t={time}ns" for level, time in slow_edges]
    return score.Timeline(score.parse_host("\n".join(lines + ["HOST DONE t=10080000ns"]) + "\n"))


def test_slow_clock_only_in_the_holds():
    assert clock_log([(0, 25), (1, 70000), (0, 10070000)]).clock_fault() is None
    # slow over the power-up as well, or ending late
    assert clock_log([(1, 6875), (0, 65075), (1, 70000), (0, 10070000)]).clock_fault()
    assert clock_log([(1, 70000), (0, 10070050)]).clock_fault()
    assert clock_log([]).clock_fault()
