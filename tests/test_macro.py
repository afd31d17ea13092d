import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import macro  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# wrdata tables

def test_table_reads_columns(tmp_path):
    table = macro.read_table(write(tmp_path, "time v(a) v(b)\n0 0.1 1.7\n1e-6 0.2 1.6\n"))
    assert table["time"] == [0, 1e-6]
    assert table["v(a)"] == [0.1, 0.2]
    assert table["v(b)"] == [1.7, 1.6]


@pytest.mark.parametrize("text", ["", "v(a) time\n0 1\n1 2\n", "time v(a)\n0 1\n1\n", "time v(a)\n0 x\n1 2\n", "time v(a)\n0 1\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises((macro.SimulationFailed, ValueError)):
        macro.read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        macro.read_table(tmp_path / "absent.txt")


def test_sample_interpolates():
    assert macro.sample([0, 1, 3], [0, 10, 30], 2) == pytest.approx(20)
    assert macro.sample([0, 1, 3], [0, 10, 30], 0.25) == pytest.approx(2.5)
    with pytest.raises(macro.SimulationFailed):
        macro.sample([0, 1], [0, 1], 2)


# characterised flip codes

def staircase_table(codes, samples, states, vdd=1.8):
    """A table whose cell c reads states[c][k] (1 or 0) around sample k."""
    times, columns = [], {f"v({macro.row_node('q', column)})": [] for column in range(len(states))}
    for index, time in enumerate(samples):
        for offset in (-1e-9, 1e-9):
            times.append(time + offset)
            for column, levels in enumerate(states):
                columns[f"v({macro.row_node('q', column)})"].append(levels[index] * vdd)
    return {"time": times} | columns


def test_outcomes_read_the_value_not_written():
    codes = [20, 19, 18, 17]
    samples = [1e-6, 2e-6, 3e-6, 4e-6]
    # cell 0 written 0 holds it until code 18; cell 1 written 1 loses it at once; cell 2 written 0 never
    states = [[0, 0, 1, 1], [0, 0, 0, 0], [0, 0, 0, 0]]
    outcomes = macro.flip_outcomes(staircase_table(codes, samples, states), [0, 1, 0], codes, samples, 1.8)
    assert outcomes[0] == {20: False, 19: False, 18: True, 17: True}
    assert outcomes[1] == dict.fromkeys(codes, True)
    assert outcomes[2] == dict.fromkeys(codes, False)


def test_outcomes_fail_without_a_cell():
    codes, samples = [3], [1e-6]
    table = staircase_table(codes, samples, [[1]])
    with pytest.raises(macro.SimulationFailed):
        macro.flip_outcomes(table, [1, 0], codes, samples, 1.8)


def monotone(lose, codes=range(64)):
    """Outcomes of a cell that loses a value at every code up to lose."""
    return {code: code <= lose for code in codes}


def row_from(bits, lose0, lose1):
    return macro.Row(list(bits), {0: [monotone(code) for code in lose0], 1: [monotone(code) for code in lose1]})


def test_row_strength_follows_the_preferred_value():
    row = row_from([1, 0, 1], [12, 3, 5], [2, 9, 4])
    assert row.strengths() == [12, 9, 5]
    assert row.strength(0, preferred=0) == 2
    assert row.lose(1, 1) == 9
    assert row.decided(0) and row.decided(1)
    assert not row.decided(2)


def test_highest_losing_code_in_either_order():
    late = {20: False, 19: True, 18: False}
    early = {20: True, 19: False, 18: False}
    row = macro.Row([1, 1], {0: [late, early], 1: [late, early]})
    assert row.lose(0, 0) == 19
    assert row.lose(0, 1) == 20


def test_excused_next_to_a_change_of_outcome_only():
    row = macro.Row([1], {0: [{10: False, 9: True, 8: True, 7: False, 6: False, 5: False}], 1: [{}]})
    assert row.excused(0, 1, 10) and row.excused(0, 1, 9) and row.excused(0, 1, 8) and row.excused(0, 1, 7)
    assert not row.excused(0, 1, 6)
    assert row.expected(0, 1, 8) and not row.expected(0, 1, 6)


# codes of the graded run

def test_codes_around_the_median():
    flips = [10, 12, 14, 16, 18, 20, 22, 30] * 2
    assert macro.pick_codes(flips) == [21, 17, 13]


def test_codes_stay_inside_the_range():
    assert macro.pick_codes([0] * 16) == [9, 5, 1]
    assert macro.pick_codes([-1] * 16) == [9, 5, 1]
    assert macro.pick_codes([63] * 16) == [63, 59, 55]




def test_hold_time_is_interpolated_on_a_log_scale():
    assert macro.hold_time(27) == pytest.approx(macro.HOLD_TIME[27])
    low, high = macro.HOLD_TIME[27], macro.HOLD_TIME[85]
    assert macro.hold_time(56) == pytest.approx((low * high) ** 0.5)
    with pytest.raises(macro.SimulationFailed):
        macro.hold_time(125)


# supply figures of a macro run

def test_window_level_of_a_ramp_and_a_step():
    times = [0.0, 1.0, 2.0, 3.0]
    assert macro.window_level(times, [0.0, 1.0, 2.0, 3.0], 0.5, 2.5) == pytest.approx(1.5)
    assert macro.window_level(times, [0.0, 0.0, 4.0, 4.0], 1.2, 3.0) == pytest.approx(4.0)
    with pytest.raises(macro.SimulationFailed):
        macro.window_level(times, [0.0] * 4, 2.0, 4.0)
    with pytest.raises(macro.SimulationFailed):
        macro.window_level(times, [0.0] * 4, 2.0, 1.0)


def test_window_level_ignores_trapezoidal_ringing():
    # a branch current of -2 uA ringing by 375 uA on growing steps, stopping inside the window, as VDD's in the
    # clear of the macro run at tt, sample 1
    times = [0.0, 0.1, 0.3, 0.7, 1.5, 2.2, 3.0]
    values = [-2e-6 + 375e-6 * (-1) ** index for index in range(5)] + [-2e-6, -2e-6]
    assert macro.window_level(times, values, 0.2, 2.8) == pytest.approx(-2e-6)


def test_window_minimum_in_either_order():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert macro.window_minimum(times, [5.0, 1.0, 3.0, 0.5, 2.0], 0.5, 3.5) == pytest.approx(0.5)
    assert macro.window_minimum(times, [5.0, 0.5, 3.0, 1.0, 2.0], 0.5, 3.5) == pytest.approx(0.5)
    assert macro.window_minimum(times, [5.0, 1.0, 3.0, 0.5, 2.0], 1.5, 2.5) == pytest.approx(1.75)


def test_supply_figures_from_a_known_run():
    log = macro.parse_host("EDGE byp_b=1 t=500ns\nEDGE reg_en=1 t=3000ns\nEDGE byp_b=0 t=4000ns\n"
                           "EDGE byp_b=1 t=5000ns\nEDGE byp_b=0 t=9000ns\nHOST DONE t=9500ns\n")
    # the clear is 40 cycles of 50 ns, from 1 us to the ramp at 3 us, and VDD's branch current is negative
    # when the source delivers it
    times = [0.0, 1e-6, 5e-6, 6e-6, 8e-6, 1e-5]
    table = {"time": times, "v(x1.vsense)": [1.8, 1.8, 1.8, 0.09, 0.1, 1.8], "vdd#branch": [-1e-6, -3e-6, -3e-6, -1e-6, -1e-6, -1e-6]}
    figures = macro.supply_figures(table, macro.Timeline(log))
    assert figures["idd_clear"] == pytest.approx(3e-6)
    assert figures["varr_min0"] == pytest.approx(0.09)
    assert figures["varr_hold0"] == pytest.approx(0.1 + (9e-6 - 1e-7 - 8e-6) / 2e-6 * 1.7)


def test_supply_figures_need_both_waveforms():
    log = macro.parse_host("EDGE byp_b=1 t=1000ns\nEDGE reg_en=1 t=3000ns\nHOST DONE t=9500ns\n")
    with pytest.raises(macro.SimulationFailed):
        macro.supply_figures({"time": [0.0, 1e-5], "v(x1.vsense)": [0.0, 0.0]}, macro.Timeline(log))



def test_spice_numbers():
    assert macro.spice_number("10m") == pytest.approx(0.01)
    assert macro.spice_number("5") == 5
    assert macro.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert macro.spice_number("-40") == -40
    with pytest.raises(ValueError):
        macro.spice_number("ten")


def test_hold_table_reads_the_shared_file(tmp_path):
    path = tmp_path / "hold.spice"
    path.write_text(".param cold = -40 hold_cold = 2 room = 27 hold_room = 10m hot = 85 hold_hot = 1m\n")
    assert macro.hold_table(path) == {-40: 2, 27: pytest.approx(0.01), 85: pytest.approx(0.001)}
    path.write_text(".param cold = -40 hold_cold = 2 room = 27 hot = 85 hold_hot = 1m\n")
    with pytest.raises(macro.SimulationFailed):
        macro.hold_table(path)
    with pytest.raises(ValueError):
        path.write_text(".param cold = -40 hold_cold = 2s room = 27 hold_room = 1 hot = 85 hold_hot = 1m\n")
        macro.hold_table(path)



# retention bound of the staircases

def retention_table(value, folds):
    """A sweep from 1.8 V down in 0.1 V steps, each cell holding value down to its fold."""
    sweep = [round(1.8 - 0.1 * index, 1) for index in range(19)]
    table = {"v-sweep": sweep}
    for column in range(macro.COLUMNS):
        fold = folds[column] if column < len(folds) else 0.0
        held = [varr > fold for varr in sweep]
        table[f"v({macro.row_node('q', column)})"] = [(0.9 if keep == bool(value) else 0.1) for keep in held]
        table[f"v({macro.row_node('qb', column)})"] = [(0.1 if keep == bool(value) else 0.9) for keep in held]
    return table


def test_retention_levels_find_each_fold():
    levels = macro.retention_levels(retention_table(1, [0.25, 0.05]), 1)
    assert levels[0] == pytest.approx(0.2)
    assert levels[1] == pytest.approx(0.0)
    assert macro.retention_levels(retention_table(0, [0.35]), 0)[0] == pytest.approx(0.3)


def test_retention_sweep_must_start_holding_from_vdd():
    table = retention_table(1, [0.25])
    with pytest.raises(macro.SimulationFailed):
        macro.retention_levels(table, 0)
    table["v-sweep"] = table["v-sweep"][::-1]
    with pytest.raises(macro.SimulationFailed):
        macro.retention_levels(table, 1)


def test_staircase_top_lies_above_the_highest_fold():
    corner = macro.Corner("tt", 1.8, 27, 0.4, 1e-5, "", pathlib.Path("."), pathlib.Path("h"), pathlib.Path("n"))
    assert macro.staircase_top(corner, [0.1, 0.13, 0.0]) == 21 + macro.RETENTION_MARGIN
    assert macro.staircase_top(corner, [1.5]) == macro.CODES - 1


def test_reset_state_drops_internal_nodes(tmp_path):
    path = write(tmp_path, "* Intermediate Transient Solution\n.ic v(x1.a) = 1.8\n.ic v(x1.m1#dbody) = 0\n.ic v(b) = 0\n")
    assert macro.reset_state(path) == [".ic v(x1.a) = 1.8", ".ic v(b) = 0"]
    with pytest.raises(macro.SimulationFailed):
        macro.reset_state(write(tmp_path, "* nothing\n"))


def test_codes_above_the_top_count_as_kept():
    codes = macro.staircase_codes(20)
    found = macro.above_the_top([{code: code <= 5 for code in codes}], 0, codes)
    assert not found[0][63] and not found[0][21] and found[0][5]


def test_a_flip_next_to_the_top_breaks_the_bound():
    codes = macro.staircase_codes(20)
    with pytest.raises(macro.SimulationFailed):
        macro.above_the_top([{code: code <= 19 for code in codes}], 1, codes)


def test_a_full_staircase_needs_no_bound():
    codes = macro.staircase_codes()
    found = macro.above_the_top([{code: True for code in codes}], 1, codes)
    assert found[0][63]


def test_a_broken_bound_falls_back_to_the_full_staircase(monkeypatch, tmp_path):
    corner = macro.Corner("tt", 1.8, 27.0, 0.4, 10e-6, "", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    monkeypatch.setattr(macro, "run_ngspice", lambda corner, name, text: ("", ""))
    monkeypatch.setattr(macro, "measures", lambda text, names: {name: 1.8 for name in names})
    monkeypatch.setattr(macro, "draws", lambda text: "probes")
    monkeypatch.setattr(macro, "read_table", lambda path, scale="time": {})
    monkeypatch.setattr(macro, "retention_levels", lambda table, value: [0.1] * macro.COLUMNS)
    names = []

    def staircase(corner, value, top, dwell, probes, name):
        names.append((name, top))
        if top < macro.CODES - 1 and value == 1:
            raise macro.BoundBroken("a cell lost a 1 next to the top")
        return [{code: False for code in range(macro.CODES)} for _ in range(macro.COLUMNS)]

    monkeypatch.setattr(macro, "staircase", staircase)
    row, _ = macro.characterise(corner, 1e-6)
    assert names == [("staircase0", 20), ("staircase1", 20), ("staircase1_full", 63)]
    assert row.tops == {0: 20, 1: 63}


# power-up on the fast clock

def corner_for_decks(tmp_path):
    return macro.Corner("tt", 1.8, 27.0, 1.6, 10e-6, "", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_powerup_runs_on_the_fast_clock():
    clear_end, ramp_end, end = macro.powerup_times()
    assert clear_end == pytest.approx(40 * 50e-9)
    assert ramp_end - clear_end == pytest.approx(64 * 2 ** macro.RAMP * 50e-9)
    assert end == pytest.approx(ramp_end + macro.RISE + 20 * 50e-9)


def test_powerup_ramp_reaches_the_top_as_the_ramp_ends(tmp_path):
    corner = corner_for_decks(tmp_path)
    points = macro.powerup_ramp(corner)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    clear_end, ramp_end, _ = macro.powerup_times()
    assert macro.sample(times, [level for _, level in points], clear_end) == 0
    assert macro.sample(times, [level for _, level in points], ramp_end) == pytest.approx(63 * corner.lsb)
    assert points[-1] == (pytest.approx(ramp_end + macro.RISE), corner.vdd)
    deck = macro.powerup_deck(corner)
    assert deck.parameters["wordline_fall"] == f"{clear_end + 1e-9:.15g}"
    assert "pwl(0 {vdd} {clear_end} {vdd} {wordline_fall} 0)" in deck.path.read_text()


def test_powerup_ramp_is_a_staircase_when_codes_are_long(tmp_path, monkeypatch):
    monkeypatch.setattr(macro, "RAMP", 6)
    corner = corner_for_decks(tmp_path)
    points = macro.powerup_ramp(corner)
    dwell = 64 * 50e-9
    clear_end, _, _ = macro.powerup_times()
    assert (pytest.approx(clear_end + 5 * dwell), pytest.approx(4 * corner.lsb)) in points
    assert (pytest.approx(clear_end + 5 * dwell + macro.STAIR_EDGE), pytest.approx(5 * corner.lsb)) in points


def test_macro_clock_slows_on_the_hosts_last_output():
    deck = (macro.DECKS / "macro.sp").read_text()
    host = next(line for line in deck.split("\n") if line.startswith("ahost "))
    assert host.endswith(" d_park d_slow_clock] host")
    assert "aclock a_slow_clock clk clock_oscillator" in deck
    assert "aslow_bridge [d_slow_clock] [a_slow_clock] control_bridge_low" in deck
    # the fine steps after every closing of the bypass still key on byp_b
    assert "afine_shot a_byp_b 0 0 fine_window fine_shot" in deck


# deck files and the values the runner gives them

def every_deck(corner):
    codes = [21, 17, 13]
    return {"powerup": macro.powerup_deck(corner), "retention0": macro.retention_deck(corner, 0),
            "retention1": macro.retention_deck(corner, 1), "staircase0": macro.staircase_deck(corner, 0, macro.staircase_codes(20), 1e-3),
            "staircase1": macro.staircase_deck(corner, 1, macro.staircase_codes(), 1e-3), "reset": macro.reset_deck(corner),
            "macro": macro.macro_deck(corner, codes, 50e-6, 1e-3, [".ic v(varr)=1.8"])}


def read_with_includes(path):
    """A deck's lines with the files it includes from its own folder put in place."""
    lines = []
    for line in path.read_text().split("\n"):
        included = re.match(r'\.include\s+"([^"/][^"]*)"', line)
        lines += read_with_includes(path.parent / included[1]) if included else [line]
    return lines


@pytest.mark.parametrize("name", ["powerup", "retention0", "retention1", "staircase0", "staircase1", "reset", "macro"])
def test_every_parameter_of_a_deck_is_defined(tmp_path, name):
    corner = corner_for_decks(tmp_path)
    written = macro.write_deck(corner, name, every_deck(corner)[name])
    lines = [line for line in read_with_includes(written) if not line.startswith("*")]
    variables = {match[1] for line in lines for match in [re.match(r'set (\w+) = "[^"]+"$', line)] if match}
    assert not [line for line in lines if "{" in line]
    assert {word for line in lines for word in re.findall(r"\$(\w+)", line)} <= variables
    assert {path.name for path in written.parent.iterdir()} >= {"run.spice", written.name}


def test_a_parameter_the_run_does_not_give_fails(tmp_path):
    corner = corner_for_decks(tmp_path)
    deck = macro.macro_deck(corner, [21, 17, 13], 50e-6, 1e-3)
    del deck.parameters["slow_frequency"]
    with pytest.raises(macro.SimulationFailed, match="slow_frequency"):
        macro.write_deck(corner, "macro", deck)


def test_values_are_filled_in_as_typed(tmp_path):
    corner = macro.Corner("ff", 1.98, 85.0, 0.4, 2e-6, "", tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
    written = macro.write_deck(corner, "reset", macro.reset_deck(corner))
    top = (written.parent / "top.spice").read_text()
    assert "vdd vdd 0 1.98\nvvref vref_source 0 0.4\n" in top and "iibias vdd ibias 2e-06" in top


def test_a_deck_needs_every_piece_it_includes(tmp_path):
    corner = corner_for_decks(tmp_path)
    deck = macro.powerup_deck(corner)
    del deck.pieces["varr.spice"]
    with pytest.raises(macro.SimulationFailed, match="varr.spice"):
        macro.write_deck(corner, "powerup", deck)


def test_a_piece_the_deck_leaves_out_fails(tmp_path):
    corner = corner_for_decks(tmp_path)
    deck = macro.reset_deck(corner)
    deck.pieces["state.spice"] = [".ic v(varr)=0"]
    with pytest.raises(macro.SimulationFailed, match="state.spice"):
        macro.write_deck(corner, "reset", deck)


@pytest.mark.parametrize("template, prefix", [("powerup", "x1"), ("retention", "x1"), ("staircase", "x1"), ("macro", "x1.xarr")])
def test_decks_print_the_mismatch_probes(template, prefix):
    text = (macro.DECKS / f"{template}.sp").read_text()
    for cell, device, kind in macro.DRAW_PROBES:
        assert f"print @m.{prefix}.{cell}.{device}.msky130_fd_pr__{kind}_01v8[delvto]" in text


def test_tables_hold_the_columns_read():
    retention = (macro.DECKS / "retention.sp").read_text()
    staircase = (macro.DECKS / "staircase.sp").read_text()
    for column in range(macro.COLUMNS):
        assert f"v({macro.row_node('q', column)}) v({macro.row_node('qb', column)})" in retention
        assert f" v({macro.row_node('q', column)})" in staircase
    assert re.search(rf"(?m)^wrdata macro.txt v\(x1.vsense\) i\(vdd\) {re.escape(macro.SENSE_NODE)}$", (macro.DECKS / "macro.sp").read_text())


# names that the run's Python reads but nothing defines

@pytest.mark.parametrize("name", ["macro", "score"])
def test_every_name_read_is_defined(name):
    import ast
    import builtins
    import importlib
    module = importlib.import_module(name)
    tree = ast.parse(pathlib.Path(module.__file__).read_text())
    bound = set(dir(module)) | set(dir(builtins))
    for node in ast.walk(tree):
        if isinstance(node, ast.Name) and isinstance(node.ctx, (ast.Store, ast.Del)):
            bound.add(node.id)
        elif isinstance(node, ast.arg):
            bound.add(node.arg)
        elif isinstance(node, ast.ExceptHandler) and node.name:
            bound.add(node.name)
    read = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name) and isinstance(node.ctx, ast.Load)}
    assert read - bound == set()
