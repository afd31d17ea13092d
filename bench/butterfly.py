"""Read margin and DC retention of one bitcell from the sweeps of cell_mc.sp, and its check trials above retention."""

import bisect
import math
import os
import pathlib
import sys

COLUMNS = 4
MIN_ROWS = 10
BOUND_V = 0.4
HELD_V = 0.02
CODE_V = 0.4 / 64
CODES_ABOVE = 2
CODES_FILE = "above_codes.ngs"
TRIALS_FILE = "above.dat"


class SimulationFailed(Exception):
    pass


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationFailed(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != COLUMNS:
            raise SimulationFailed(f"{path}:{number}: expected {COLUMNS} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationFailed(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulationFailed(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise SimulationFailed(f"{path}: only {len(rows)} rows")
    return rows


def _column(table, index):
    return [row[index] for row in table]


def _round(value, decimals):
    """Round as numpy does (scale, round half to even, scale back), which can differ from Python's round in the
    last place."""
    scale = 10.0**decimals
    return round(value * scale) / scale


def _interp(x, xp, fp):
    """numpy.interp, term for term, on increasing xp."""
    last = len(xp) - 1
    values = []
    for point in x:
        j = bisect.bisect_right(xp, point) - 1
        if j < 0:
            values.append(fp[0])
        elif j >= last:
            values.append(fp[last])
        elif xp[j] == point:
            values.append(fp[j])
        else:
            slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j])
            values.append(slope * (point - xp[j]) + fp[j])
    return values


def _monotonic(c, x, name):
    order = sorted(range(len(c)), key=c.__getitem__)
    c, x = [c[i] for i in order], [x[i] for i in order]
    if any(right <= left for left, right in zip(c[:-1], c[1:])):
        raise SimulationFailed(f"{name}: the curve folds back on the diagonal")
    return c, x


def gap(force_q, force_qb):
    """Horizontal gap between the two curves along c = q - qb.

    At equal c the two points lie on one diagonal of slope one, so the gap is the side of the largest square
    with its corners on the two curves. Stable points are where the gap rises through zero and the
    metastable point is where it falls, which keeps each lobe on its own side.
    """
    c_q, x_q = _monotonic([row[1] - row[2] for row in force_q], _column(force_q, 1), "q forced")
    c_qb, x_qb = _monotonic([row[1] - row[2] for row in force_qb], _column(force_qb, 1), "qb forced")
    low = max(c_q[0], c_qb[0])
    high = min(c_q[-1], c_qb[-1])
    if high <= low:
        raise SimulationFailed("the two curves do not overlap")
    c = [point for point in sorted(set(c_q) | set(c_qb)) if low <= point <= high]
    return c, [a - b for a, b in zip(_interp(c, c_q, x_q), _interp(c, c_qb, x_qb))]


def _crossings(c, s):
    nonzero = [i for i, value in enumerate(s) if value != 0]
    if len(nonzero) < 2 or s[nonzero[0]] > 0 or s[nonzero[-1]] < 0:
        raise SimulationFailed("the gap between the curves does not run from below zero to above it")
    rising, falling = [], []
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if (s[left] > 0) == (s[right] > 0):
            continue
        where = c[left] - s[left] * (c[right] - c[left]) / (s[right] - s[left])
        (rising if s[right] > 0 else falling).append(where)
    return rising, falling


def lobes(force_q, force_qb):
    """Return (lobe0, lobe1, stable), the lobes in volts and q - qb at each stable point.

    lobe0 is the square in the lobe of q = 0 (upper left) and lobe1 that of q = 1. Both are zero unless the
    cell has a metastable point.
    """
    c, s = gap(force_q, force_qb)
    rising, falling = _crossings(c, s)
    best = (0.0, 0.0)
    for meta in falling:
        left = max([value for point, value in zip(c, s) if point < meta], default=0.0)
        right = max([-value for point, value in zip(c, s) if point > meta], default=0.0)
        pair = (max(left, 0.0), max(right, 0.0))
        if min(pair) > min(best):
            best = pair
    return best[0], best[1], rising


def bistable(stable):
    """Whether the cell keeps both values: a stable point on each side, each more than HELD_V from balance.

    A monostable cell keeps neither value, whichever side its lone stable point lies on. The restore after a
    hold resolved cells left 1 to 4 mV from balance either way, so a point that close is no value. No bistable
    level of 100 samples at the five corners had a stable point nearer than 34 mV, so 20 mV costs no cell.
    """
    return min(stable) < -HELD_V and max(stable) > HELD_V


def split_by_supply(table):
    levels = {}
    for row in table:
        levels.setdefault(_round(row[3], 4), []).append(row)
    return levels


def _spans(forced, level, name):
    if min(forced) >= 0 or max(forced) <= level:
        raise SimulationFailed(f"{name} at {level} V: the forced node does not span 0 to VARR")


def retention(hold_q, hold_qb):
    """DC retention voltage of the cell from hold butterflies at a ladder of VARR levels.

    A level retains a value only where the cell is bistable there (see bistable), so one voltage serves both
    values. Between two ladder levels it is extrapolated to where the first of the shrinking lobes closes. A
    cell bistable at the lowest level reports that level, and one monostable at the highest reports the
    highest, so both are bounds.
    """
    by_q = split_by_supply(hold_q)
    by_qb = split_by_supply(hold_qb)
    if sorted(by_q) != sorted(by_qb):
        raise SimulationFailed("the hold tables cover different VARR levels")
    levels = sorted(by_q)
    if len(levels) < 3:
        raise SimulationFailed("too few VARR levels")
    held, sizes = [], []
    for level in levels:
        _spans(_column(by_q[level], 1), level, "q forced")
        _spans(_column(by_qb[level], 2), level, "qb forced")
        lobe0, lobe1, stable = lobes(by_q[level], by_qb[level])
        held.append(bistable(stable))
        sizes.append((lobe0, lobe1))

    first = len(levels)
    while first > 0 and held[first - 1]:
        first -= 1
    if first == 0:
        return levels[0]
    if first == len(levels):
        return levels[-1]
    low, high = levels[first - 1], levels[first]
    closes = []
    if first + 1 < len(levels):
        step = levels[first + 1] - high
        for size, above in zip(sizes[first], sizes[first + 1]):
            if 0 < size < above:
                closes.append(high - size * step / (above - size))
    if not closes:
        return 0.5 * (low + high)
    return min(max(max(closes), low), high)


def trial_code(drv):
    """The DC retention voltage rounded up to the code grid, plus CODES_ABOVE.

    A cell monostable at every level of the ladder has only a lower bound for its retention voltage, and both
    values are tried above it all the same (up to code 82). A loss there counts, because the bench then has no
    retention voltage to test the value against.
    """
    return math.ceil(_round(drv / CODE_V, 6)) + CODES_ABOVE


def folder_retention(folder):
    return retention(read_table(folder / "hold_force_q.dat"), read_table(folder / "hold_force_qb.dat"))


def write_codes(folder):
    """Codes of the check trials, as ngspice variables for the deck to source."""
    folder = pathlib.Path(folder)

    # A stale file from an earlier run in this folder would let the deck go on at the old codes.
    (folder / CODES_FILE).unlink(missing_ok=True)
    code = trial_code(folder_retention(folder))
    lines = ["*ng_script"] + [f"set above_code{value} = {code}" for value in (0, 1)]
    (folder / CODES_FILE).write_text("\n".join(lines) + "\n")


def lost_above(path, codes):
    """Count the values lost in the check trials, which must have run at the given codes.

    Each line of the deck's record holds a value, the code of its trial and 1 if the value was lost there.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationFailed(f"{path} is missing")
    trials = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            value, code, lost = (int(field) for field in line.split())
        except ValueError:
            raise SimulationFailed(f"{path}:{number}: expected three integers, got {line!r}") from None
        if lost not in (0, 1):
            raise SimulationFailed(f"{path}:{number}: outcome {lost} is neither 0 nor 1")
        trials.append((value, code, lost))
    expected = [(value, code) for value, code in enumerate(codes)]
    if [(value, code) for value, code, _ in trials] != expected:
        raise SimulationFailed(f"{path}: trials at {trials}, expected values and codes {expected}")
    return sum(lost for _, _, lost in trials)


def main(folder):
    folder = pathlib.Path(folder)
    read = lobes(read_table(folder / "read_force_q.dat"), read_table(folder / "read_force_qb.dat"))
    drv = folder_retention(folder)
    lost = lost_above(folder / TRIALS_FILE, [trial_code(drv)] * 2)
    print(f"rsnm_mv = {1e3 * min(read[0], read[1]):.3f}")

    # one voltage for both values, printed under the names the earlier records use
    print(f"drv0_mv = {1e3 * drv:.3f}")
    print(f"drv1_mv = {1e3 * drv:.3f}")
    print(f"retains = {int(drv < BOUND_V)}")
    print(f"lost_above_drv = {lost}")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "--codes":
            write_codes(sys.argv[2])
        else:
            main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (SimulationFailed, KeyError) as error:
        print(f"butterfly: {error}", file=sys.stderr)
        sys.exit(1)
