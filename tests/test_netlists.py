import importlib.util
import pathlib

import pytest

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"


@pytest.mark.parametrize("script", ["top/array.py", "dac.py", "colmux.py"])
def test_committed_netlist_is_the_generated_one(script):
    path = CELLS / script
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert path.with_suffix(".spice").read_text() == module.netlist()


def test_committed_macro_netlists_are_the_generated_ones():
    path = CELLS.parent / "bench" / "macro" / "netlists.py"
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, netlist in module.NETLISTS.items():
        assert (path.parent / name).read_text() == netlist(), name
