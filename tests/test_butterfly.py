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


def write(folder, name, table):
    np.savetxt(folder / name, table)


# butterfly squares

def test_square_of_each_lobe():
    # The qb inverter trips at 0.4 V and the q inverter at 0.5 V, so the q = 0 lobe is 0.4 V on a side and
    # the q = 1 lobe 0.5 V.
    lobe0, lobe1, holds0, holds1 = butterfly.lobes(*sweeps(1.0, 0.4, 0.5))
    assert lobe0 == pytest.approx(0.4, abs=3e-3)
    assert lobe1 == pytest.approx(0.5, abs=3e-3)
    assert holds0 and holds1


def test_square_of_each_lobe_swapped():
    lobe0, lobe1, _, _ = butterfly.lobes(*sweeps(1.0, 0.5, 0.4))
    assert lobe0 == pytest.approx(0.5, abs=3e-3)
    assert lobe1 == pytest.approx(0.4, abs=3e-3)


def test_lopsided_cell():
    lobe0, lobe1, _, _ = butterfly.lobes(*sweeps(1.0, 0.3, 0.5))
    assert lobe0 == pytest.approx(0.3, abs=3e-3)
    assert lobe1 == pytest.approx(0.5, abs=3e-3)


def test_monostable_cell_has_no_square():
    # The q inverter trips above the supply, so q stays high whatever qb is and only q = 1 is stable.
    lobe0, lobe1, holds0, holds1 = butterfly.lobes(*sweeps(1.0, 0.5, 1.2))
    assert lobe0 == 0.0
    assert not holds0
    assert holds1


# retention over a ladder of VARR levels

def ladder(folder, lost_at, swap=False):
    """Hold tables whose q = 0 lobe (or q = 1 with swap) shrinks as (VARR - lost_at) / 2."""
    tables_q, tables_qb = [], []
    for level in np.arange(0.02, 0.5001, 0.01):
        weak = level - 0.5 * (level - lost_at)
        trips = (level / 2, weak) if not swap else (weak, level / 2)
        force_q, force_qb = sweeps(level, *trips, step=level / 200)
        tables_q.append(force_q)
        tables_qb.append(force_qb)
    hold_q = np.vstack(tables_q)
    hold_qb = np.vstack(tables_qb)
    if folder is not None:
        write(folder, "hold_force_q.dat", hold_q)
        write(folder, "hold_force_qb.dat", hold_qb)
    return hold_q, hold_qb


def test_retention_of_the_weak_value():
    drv0, drv1 = butterfly.retention(*ladder(None, 0.237))
    assert drv0 == pytest.approx(0.237, abs=4e-3)
    assert drv1 == pytest.approx(0.02)


def test_retention_of_the_weak_value_swapped():
    drv0, drv1 = butterfly.retention(*ladder(None, 0.237, swap=True))
    assert drv0 == pytest.approx(0.02)
    assert drv1 == pytest.approx(0.237, abs=4e-3)


def test_retention_ladders_must_match():
    hold_q, hold_qb = ladder(None, 0.237)
    with pytest.raises(butterfly.SimulationFailed):
        butterfly.retention(hold_q, hold_qb[hold_qb[:, 3] < 0.3])


# check trials above retention

def test_trial_codes():
    # 58.4 mV lies in code 10 (56.25 to 62.5 mV), and a voltage on the grid is its own code.
    assert butterfly.trial_code(0.0584) == 12
    assert butterfly.trial_code(0.0375) == 8
    assert butterfly.trial_code(0.02) == 6


def test_codes_for_the_deck(tmp_path):
    # The weak value is lost near 234 mV, code 37.4, and the strong one holds at the ladder's 20 mV.
    ladder(tmp_path, 0.234)
    butterfly.write_codes(tmp_path)
    assert (tmp_path / "above_codes.ngs").read_text().splitlines() == [
        "*ng_script", "set above_code0 = 40", "set above_code1 = 6"]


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
    codes = [butterfly.trial_code(drv) for drv in butterfly.retention(*ladder(folder, lost_at))]
    trials = [f"{value} {code} {lost}" for value, (code, lost) in enumerate(zip(codes, outcomes))]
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
    assert values["drv1_mv"] == pytest.approx(20)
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


def test_missing_table_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "read_force_qb.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_trial_record_fails(tmp_path):
    full_run(tmp_path)
    (tmp_path / "above.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_trial_at_another_code_fails(tmp_path):
    full_run(tmp_path, lost_at=0.234)
    (tmp_path / "above.dat").write_text("0 39 0\n1 6 0\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("damage", ["text", "columns", "short", "nan"])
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
    else:
        lines[3] = "nan " + " ".join(lines[3].split()[1:])
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
