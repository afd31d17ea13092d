#!/usr/bin/env python3
"""Types out bench/macro/row.spice and bench/macro/top.spice, the regular netlists that the macro run's decks include.

The graded row takes its wire loads from cells/top/array.py, so that it stays row 0 of the array.
"""

import importlib.util
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ARRAY_SCRIPT = HERE.parent.parent / "cells" / "top" / "array.py"

# the analog top's control inputs, in the order of its ports
CONTROLS = ([f"wl_in{row}" for row in range(16)] + [f"sela{line}" for line in range(4)] + [f"selb{line}" for line in range(4)]
            + ["pre_b", "clamp", "we", "wd", "sae_go"] + [f"c{bit}" for bit in range(6)]
            + ["dac_en", "reg_en", "byp_b", "bleed_en", "park"])
STRONG = ("pre_b", "clamp")   # each drives 16 columns, so buf_2; every other control drives one block input


def array_script():
    spec = importlib.util.spec_from_file_location("array", ARRAY_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def row_netlist():
    array = array_script()
    columns = range(array.COLUMNS)
    ports = " ".join(f"bl{column} blb{column}" for column in columns)
    lines = ["* Row 0 of the array with the same cells first, so that its mismatch draws are those of the analog top",
             "* typed out by bench/macro/netlists.py with the wire loads of cells/top/array.py (do not edit by hand)",
             f".subckt graded_row {ports} wl_in pre_b clamp varr vdd vss"]
    lines += [f"xr0c{column} bl{column} blb{column} wl q_0_{column} qb_0_{column} varr vss bitcell" for column in columns]
    lines += [f"xpre{column} bl{column} blb{column} pre_b clamp vdd vss precharge" for column in columns]
    lines += ["xwl wl_in wl vdd vss wl_driver"]
    lines += [f"cw_{line}{column} {line}{column} vss {array.BITLINE_FF}f" for column in columns for line in ("bl", "blb")]
    lines += [f"cw_wl wl vss {array.WORDLINE_FF}f", ".ends graded_row"]
    return "\n".join(lines) + "\n"


def top_netlist():
    lines = ["* analog top, supplies and the control buffers (pre_b and clamp drive 16 columns each, the rest one block input)",
             "* typed out by bench/macro/netlists.py (do not edit by hand); bench/macro.py fills in the values in braces",
             "x1 vdd 0 vref ibias varr " + " ".join(f"ctl_{name}" for name in CONTROLS) + " sa_q analog",
             "vdd vdd 0 {vdd}", "vvref vref_source 0 {vref}", "rvref vref_source vref 100", "iibias vdd ibias {ibias}"]
    for name in CONTROLS:
        cell = "sky130_fd_sc_hd__buf_2" if name in STRONG else "sky130_fd_sc_hd__buf_1"
        lines.append(f"xbuffer_{name} a_{name} 0 0 vdd vdd ctl_{name} {cell}")
    return "\n".join(lines) + "\n"


NETLISTS = {"row.spice": row_netlist, "top.spice": top_netlist}

if __name__ == "__main__":
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    for name, netlist in NETLISTS.items():
        (folder / name).write_text(netlist())
