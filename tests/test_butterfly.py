import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import butterfly  # noqa: E402


# synthetic cells

def inverter(level, trip, forced, width=1e-3):
    """Steep inverter from level to 0 around its trip point."""
    return np.clip(level * (0.5 - (forced - trip) / (2 * width)), 0.0, level)


def sweeps(level, trip_q, trip_qb, step=1e-3):
    """Tables as cell_mc.sp writes them: q forced, then qb forced."""
    forced = np.arange(-0.05, level + 0.05, step)
    supply = np.full_like(forced, level)
    force_q = np.column_stack([forced, forced, inverter(level, trip_q, forced), supply])
    force_qb = np.column_stack([forced, inverter(level, trip_qb, forced), forced, supply])
    return force_q, force_qb


def shallow(level, offset, step=1e-3):
    """Tables of a cell with two inverters of gain 0.5, monostable with q - qb = offset at its stable point."""
    forced = np.arange(-0.05, level + 0.05, step)
    supply = np.full_like(forced, level)
    middle = level / 2

    def inverter(node, shift):
        return np.clip(middle - 0.5 * (node - middle) + shift, 0.0, level)

    force_q = np.column_stack([forced, forced, inverter(forced, -offset / 4), supply])
    force_qb = np.column_stack([forced, inverter(forced, offset / 4), forced, supply])
    return force_q, force_qb


def write(folder, name, table):
    np.savetxt(folder / name, table)


# butterfly squares

def test_square_of_each_lobe():
    # The qb inverter trips at 0.4 V and the q inverter at 0.5 V, so the q = 0 lobe is 0.4 V on a side and
    # the q = 1 lobe 0.5 V.
    lobe0, lobe1, stable = butterfly.lobes(*sweeps(1.0, 0.4, 0.5))
    assert lobe0 == pytest.approx(0.4, abs=3e-3)
    assert lobe1 == pytest.approx(0.5, abs=3e-3)
    assert stable[0] == pytest.approx(-1.0, abs=3e-3)
    assert stable[-1] == pytest.approx(1.0, abs=3e-3)
    assert butterfly.bistable(stable)


def test_square_of_each_lobe_swapped():
    lobe0, lobe1, _ = butterfly.lobes(*sweeps(1.0, 0.5, 0.4))
    assert lobe0 == pytest.approx(0.5, abs=3e-3)
    assert lobe1 == pytest.approx(0.4, abs=3e-3)


def test_lopsided_cell():
    lobe0, lobe1, _ = butterfly.lobes(*sweeps(1.0, 0.3, 0.5))
    assert lobe0 == pytest.approx(0.3, abs=3e-3)
    assert lobe1 == pytest.approx(0.5, abs=3e-3)


def test_monostable_cell_has_no_square():
    # The q inverter trips above the supply, so q stays high whatever qb is and only q = 1 is stable.
    lobe0, lobe1, stable = butterfly.lobes(*sweeps(1.0, 0.5, 1.2))
    assert lobe0 == 0.0
    assert stable == [pytest.approx(1.0, abs=3e-3)]
    assert not butterfly.bistable(stable)


def test_monostable_cell_near_balance_holds_nothing():
    # The lone stable point lies 2 mV on the side of q = 1, where the restore can resolve the cell either way.
    lobe0, lobe1, stable = butterfly.lobes(*shallow(0.04, 0.002))
    assert lobe0 == 0.0 and lobe1 == 0.0
    assert stable == [pytest.approx(0.002, abs=1e-5)]
    assert not butterfly.bistable(stable)


def test_bistable_cell_needs_both_points_clear_of_balance():
    assert butterfly.bistable([-0.05, 0.05])
    assert butterfly.bistable([-0.05, -0.03, 0.021])
    assert not butterfly.bistable([-0.05, 0.019])
    assert not butterfly.bistable([-0.002, 0.05])
    assert not butterfly.bistable([0.03])


def test_gap_that_does_not_rise_through_zero_fails():
    # Each sweep filed under the other's name, so the gap runs from above zero to below it as no cell's does.
    force_q, force_qb = sweeps(1.0, 0.4, 0.5)
    with pytest.raises(butterfly.SimulationFailed):
        butterfly.lobes(force_qb, force_q)


# retention over a ladder of VARR levels

def ladder(folder, lost_at, swap=False, near=None):
    """Hold tables whose q = 0 lobe (or q = 1 with swap) shrinks as (VARR - lost_at) / 2.

    Below lost_at the cell is monostable on the other value, or with near its lone stable point lies that far
    from balance on the other value's side.
    """
    tables_q, tables_qb = [], []
    for level in np.arange(0.02, 0.5001, 0.01):
        weak = level - 0.5 * (level - lost_at)
        trips = (level / 2, weak) if not swap else (weak, level / 2)
        if near is not None and level < lost_at:
            force_q, force_qb = shallow(level, -near if swap else near, step=level / 200)
        else:
            force_q, force_qb = sweeps(level, *trips, step=level / 200)
        tables_q.append(force_q)
        tables_qb.append(force_qb)
    hold_q = np.vstack(tables_q)
    hold_qb = np.vstack(tables_qb)
    if folder is not None:
        write(folder, "hold_force_q.dat", hold_q)
        write(folder, "hold_force_qb.dat", hold_qb)
    return hold_q, hold_qb


def test_retention_ends_where_the_cell_turns_monostable():
    # Below 237 mV the strong value q = 1 is the cell's only stable point, which keeps neither value.
    assert butterfly.retention(*ladder(None, 0.237)) == pytest.approx(0.237, abs=4e-3)


def test_retention_ends_where_the_cell_turns_monostable_swapped():
    assert butterfly.retention(*ladder(None, 0.237, swap=True)) == pytest.approx(0.237, abs=4e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_monostable_point_near_balance_is_not_retention(swap):
    # Below 237 mV the lone stable point lies 2 mV from balance on the strong value's side.
    assert butterfly.retention(*ladder(None, 0.237, swap=swap, near=0.002)) == pytest.approx(0.237, abs=4e-3)


def test_cell_bistable_at_the_lowest_level_reports_it():
    assert butterfly.retention(*ladder(None, 0.0)) == pytest.approx(0.02)


def test_cell_monostable_at_every_level_reports_the_highest():
    assert butterfly.retention(*ladder(None, 0.6)) == pytest.approx(0.5)


def test_retention_ladders_must_match():
    hold_q, hold_qb = ladder(None, 0.237)
    with pytest.raises(butterfly.SimulationFailed):
        butterfly.retention(hold_q, hold_qb[hold_qb[:, 3] < 0.3])


def test_truncated_level_fails():
    # The sweep of q at 300 mV stops halfway, as an aborted DC sweep leaves it.
    hold_q, hold_qb = ladder(None, 0.237)
    level = np.isclose(hold_q[:, 3], 0.3)
    cut = level & (hold_q[:, 1] > 0.15)
    with pytest.raises(butterfly.SimulationFailed):
        butterfly.retention(hold_q[~cut], hold_qb)


# check trials above retention

def test_trial_codes():
    # 58.4 mV lies in code 10 (56.25 to 62.5 mV), and a voltage on the grid is its own code.
    assert butterfly.trial_code(0.0584) == 12
    assert butterfly.trial_code(0.0375) == 8
    assert butterfly.trial_code(0.02) == 6


def test_codes_for_the_deck(tmp_path):
    # The cell turns monostable near 234 mV, code 37.4, so both values are tried at code 40.
    ladder(tmp_path, 0.234, near=0.002)
    butterfly.write_codes(tmp_path)
    assert (tmp_path / "above_codes.ngs").read_text().splitlines() == [
        "*ng_script", "set above_code0 = 40", "set above_code1 = 40"]


def test_codes_from_garbled_tables_leave_no_file(tmp_path):
    ladder(tmp_path, 0.234)
    butterfly.write_codes(tmp_path)
    path = tmp_path / "hold_force_q.dat"
    path.write_text(path.read_text().replace("e", "x", 1))
    with pytest.raises(butterfly.SimulationFailed):
        butterfly.write_codes(tmp_path)
    assert not (tmp_path / "above_codes.ngs").exists()


def test_count_of_losses(tmp_path):
    path = tmp_path / "above.dat"
    path.write_text("0 40 1\n1 6 1\n")
    assert butterfly.lost_above(path, [40, 6]) == 2
    path.write_text("0 40 0\n1 6 0\n")
    assert butterfly.lost_above(path, [40, 6]) == 0


@pytest.mark.parametrize("record", [
    "",
    "0 40 0\n",
    "0 40 0\n1 7 0\n",
    "1 6 0\n0 40 0\n",
    "0 40 0\n1 6 2\n",
    "0 40 0\n1 6 0.5\n",
    "0 40 0\n1 6\n",
    "0 40 0\n1 6 0\n1 6 0\n",
])
def test_garbled_trial_record_fails(tmp_path, record):
    path = tmp_path / "above.dat"
    path.write_text(record)
    with pytest.raises(butterfly.SimulationFailed):
        butterfly.lost_above(path, [40, 6])


# whole run

def run(folder):
    return subprocess.run([sys.executable, str(BENCH / "butterfly.py"), str(folder)], capture_output=True, text=True)


def full_run(folder, lost_at=0.42, outcomes=(0, 0)):
    force_q, force_qb = sweeps(1.62, 0.7, 0.8, step=5e-3)
    write(folder, "read_force_q.dat", force_q)
    write(folder, "read_force_qb.dat", force_qb)
    code = butterfly.trial_code(butterfly.retention(*ladder(folder, lost_at)))
    trials = [f"{value} {code} {lost}" for value, lost in enumerate(outcomes)]
    (folder / "above.dat").write_text("\n".join(trials) + "\n")


def figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_prints_figures(tmp_path):
    full_run(tmp_path, lost_at=0.237)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["rsnm_mv"] == pytest.approx(700, abs=5)
    assert values["drv0_mv"] == pytest.approx(237, abs=4)
    assert values["drv1_mv"] == values["drv0_mv"]
    assert values["retains"] == 1
    assert values["lost_above_drv"] == 0


def test_prints_losses_above_retention(tmp_path):
    full_run(tmp_path, lost_at=0.234, outcomes=(0, 1))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lost_above_drv"] == 1


def test_weak_cell_does_not_retain(tmp_path):
    full_run(tmp_path, lost_at=0.42)
    values = figures(run(tmp_path).stdout)
    assert values["drv0_mv"] == pytest.approx(420, abs=4)
    assert values["retains"] == 0


@pytest.mark.parametrize("table", ["read_force_qb.dat", "above.dat"])
def test_missing_table_fails(tmp_path, table):
    full_run(tmp_path)
    (tmp_path / table).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_trial_at_another_code_fails(tmp_path):
    full_run(tmp_path, lost_at=0.234)
    (tmp_path / "above.dat").write_text("0 40 0\n1 6 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["text", "columns", "short", "nan", "level"])
def test_garbled_table_fails(tmp_path, damage):
    full_run(tmp_path)
    path = tmp_path / "hold_force_q.dat"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[3] = lines[3].replace("e", "x", 1)
    elif damage == "columns":
        lines[3] = " ".join(lines[3].split()[:3])
    elif damage == "short":
        lines = lines[:5]
    elif damage == "level":
        lines = [line for line in lines if not (float(line.split()[3]) == 0.3 and float(line.split()[1]) > 0.15)]
    else:
        lines[3] = "nan " + " ".join(lines[3].split()[1:])
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
