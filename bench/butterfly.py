"""Read margin and DC retention of one bitcell from the sweeps of cell_mc.sp, and its check trials above retention."""

import math
import os
import pathlib
import sys

# One run a core: numpy's BLAS would otherwise start a thread a core at import, which costs more CPU than the
# whole reading of the sweeps.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

COLUMNS = 4
MIN_ROWS = 10
BOUND_V = 0.4
CENTRE_V = 1e-3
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
    return np.array(rows)


def _monotonic(c, x, name):
    order = np.argsort(c)
    c, x = c[order], x[order]
    if np.any(np.diff(c) <= 0):
        raise SimulationFailed(f"{name}: the curve folds back on the diagonal")
    return c, x


def gap(force_q, force_qb):
    """Horizontal gap between the two curves along c = q - qb.

    At equal c the two points lie on one diagonal of slope one, so the gap is the side of the largest square
    with its corners on the two curves. Stable points are where the gap rises through zero and the
    metastable point is where it falls, which keeps each lobe on its own side.
    """
    c_q, x_q = _monotonic(force_q[:, 1] - force_q[:, 2], force_q[:, 1], "q forced")
    c_qb, x_qb = _monotonic(force_qb[:, 1] - force_qb[:, 2], force_qb[:, 1], "qb forced")
    low = max(c_q[0], c_qb[0])
    high = min(c_q[-1], c_qb[-1])
    if high <= low:
        raise SimulationFailed("the two curves do not overlap")
    c = np.union1d(c_q, c_qb)
    c = c[(c >= low) & (c <= high)]
    return c, np.interp(c, c_q, x_q) - np.interp(c, c_qb, x_qb)


def _crossings(c, s):
    nonzero = np.nonzero(s)[0]
    rising, falling = [], []
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(s[left]) == np.sign(s[right]):
            continue
        where = c[left] - s[left] * (c[right] - c[left]) / (s[right] - s[left])
        (rising if s[right] > 0 else falling).append(where)
    return rising, falling


def lobes(force_q, force_qb):
    """Return (lobe0, lobe1, holds0, holds1) in volts.

    lobe0 is the square in the lobe of q = 0 (upper left) and lobe1 that of q = 1. Both are zero unless the
    cell has a metastable point. holds0 and holds1 say whether a stable point with that value exists. A lone
    stable point within CENTRE_V of the diagonal q = qb holds neither value.
    """
    c, s = gap(force_q, force_qb)
    rising, falling = _crossings(c, s)
    holds0 = any(where < -CENTRE_V for where in rising)
    holds1 = any(where > CENTRE_V for where in rising)
    best = (0.0, 0.0)
    for meta in falling:
        left = s[c < meta]
        right = -s[c > meta]
        pair = (max(left.max(initial=0.0), 0.0), max(right.max(initial=0.0), 0.0))
        if min(pair) > min(best):
            best = pair
    return best[0], best[1], holds0, holds1


def split_by_supply(table):
    supply = np.round(table[:, 3], 4)
    return {level: table[supply == level] for level in np.unique(supply)}


def retention(hold_q, hold_qb):
    """DC retention voltage of each stored value from hold butterflies at a ladder of VARR levels.

    The answer for a value is the VARR below which it has no stable point. Between two ladder levels it is
    extrapolated from the shrinking lobe. A value held at the lowest level reports that level, and one lost
    at the highest reports the highest, so both are bounds.
    """
    by_q = split_by_supply(hold_q)
    by_qb = split_by_supply(hold_qb)
    if sorted(by_q) != sorted(by_qb):
        raise SimulationFailed("the hold tables cover different VARR levels")
    levels = sorted(by_q)
    if len(levels) < 3:
        raise SimulationFailed("too few VARR levels")
    results = [lobes(by_q[level], by_qb[level]) for level in levels]

    answer = []
    for value in (0, 1):
        held = [result[2 + value] for result in results]
        size = [result[value] for result in results]
        first = len(levels)
        while first > 0 and held[first - 1]:
            first -= 1
        if first == 0:
            answer.append(levels[0])
            continue
        if first == len(levels):
            answer.append(levels[-1])
            continue
        low, high = levels[first - 1], levels[first]
        estimate = 0.5 * (low + high)
        if first + 1 < len(levels) and 0 < size[first] < size[first + 1]:
            slope = (size[first + 1] - size[first]) / (levels[first + 1] - high)
            estimate = min(max(high - size[first] / slope, low), high)
        answer.append(estimate)
    return answer[0], answer[1]


def trial_code(drv):
    """The DC retention voltage rounded up to the code grid, plus CODES_ABOVE.

    A value lost at every level of the ladder has only a lower bound for its retention voltage, and is tried
    above it all the same (up to code 82). A loss there counts, because the bench then has no retention
    voltage to test the value against.
    """
    return math.ceil(round(drv / CODE_V, 6)) + CODES_ABOVE


def folder_retention(folder):
    return retention(read_table(folder / "hold_force_q.dat"), read_table(folder / "hold_force_qb.dat"))


def write_codes(folder):
    """Codes of the check trials, as ngspice variables for the deck to source."""
    folder = pathlib.Path(folder)

    # A stale file from an earlier run in this folder would let the deck go on at the old codes.
    (folder / CODES_FILE).unlink(missing_ok=True)
    codes = [trial_code(drv) for drv in folder_retention(folder)]
    lines = ["*ng_script"] + [f"set above_code{value} = {code}" for value, code in enumerate(codes)]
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
    drv0, drv1 = folder_retention(folder)
    lost = lost_above(folder / TRIALS_FILE, [trial_code(drv0), trial_code(drv1)])
    print(f"rsnm_mv = {1e3 * min(read[0], read[1]):.3f}")
    print(f"drv0_mv = {1e3 * drv0:.3f}")
    print(f"drv1_mv = {1e3 * drv1:.3f}")
    print(f"retains = {int(drv0 < BOUND_V and drv1 < BOUND_V)}")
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
