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
    cell, taps = generator.solve()
    assert generator.netlist(cell, taps) == (CELLS / "bandgap_core.spice").read_text()


def test_resistance_matches_the_kit_formula():
    generator = load_generator()
    # 0.35 um poly of 10 um, the fit used before the string was rebuilt
    assert abs(generator.resistance(0.35, 10.0) - (963.3 + 994.94 * 10.0)) < 2.0
    for width in (0.35, 1.41, 5.73):
        assert abs(generator.resistance(width, generator.length(width, 24e3)) - 24e3) < 1e-6


def test_taps_give_equal_steps_and_drawable_segments():
    generator = load_generator()
    cell, taps = generator.solve()
    step = generator.TRIP_STEP * generator.TAP_RATIO * generator.STEP_FIT
    r_string = taps[0] + generator.R_TOP
    vref = [cell.r3 * cell.branch_current(r_tap, r_string) for r_tap in taps]
    for low, high in zip(vref, vref[1:]):
        assert abs((high - low) / step - 1) < 1e-4
    segments = [low - high for low, high in zip(taps, taps[1:])] + [taps[-1] - cell.bottom]
    assert all(generator.length(generator.TAP_WIDTH, value) >= 0.5 for value in segments)
    assert generator.length(generator.UNIT_WIDTH, cell.unit) >= 0.5
    assert abs(0.5 * (vref[7] + vref[8]) / generator.VREF_FIT - generator.VREF_MID) < 1e-5


def test_units_set_the_ratios():
    generator = load_generator()
    cell, _ = generator.solve()
    assert abs(cell.r3 / cell.r2a - generator.R3_UNITS / generator.R2A_UNITS) < 1e-12
    assert abs(cell.r2b / cell.r2a - 0.98) < 1e-12
