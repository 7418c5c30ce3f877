"""Generated netlists"""

import importlib.util
import pathlib

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"


def load_generator():
    spec = importlib.util.spec_from_file_location("bandgap_core", CELLS / "bandgap_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bandgap_core_netlist_is_what_its_generator_writes():
    generator = load_generator()
    taps, r3_model, current_mid = generator.solve_taps()
    written = generator.netlist(taps, r3_model * generator.R3_FIT, current_mid)
    assert written == (CELLS / "bandgap_core.spice").read_text()
