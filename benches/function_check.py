"""Reset against both rails"""

import os

import numpy as np

import measure

STEP = 0.1e-6
LIVE = 1.2
SUPPLY_LOW = 2.0
SUPPLY_MIN = 2.39
ASSERT_WITHIN = 5e-6
RELEASE_WITHIN = 50e-6

# falling-trip band of the default code, and its top plus the largest hysteresis
RANGES = {
    "io": {"rail": "v(vddio)", "reset": "v(rstio)", "low": 2.58, "high": 2.82 + 0.06},
    "core": {"rail": "v(vccd)", "reset": "v(rstcore)", "low": 1.529, "high": 1.671 + 0.06},
}


def held(condition, samples):
    """True where condition has held for the last `samples` samples as well."""
    count = np.zeros(len(condition), dtype=int)
    run = 0
    for i, value in enumerate(condition):
        run = run + 1 if value else 0
        count[i] = run
    return count > samples


def expected(supply, rail, low, high, watch_supply):
    """Where rst_n must be low and where it must be high; elsewhere it may be either."""
    live = supply >= LIVE
    assert_samples = int(round(ASSERT_WITHIN / STEP))
    release_samples = int(round(RELEASE_WITHIN / STEP))
    must_low = live & held(rail < low, assert_samples)
    if watch_supply:
        must_low |= live & held(supply < SUPPLY_LOW, assert_samples)
    must_high = held(supply >= SUPPLY_MIN, release_samples) & held(rail > high, release_samples)
    if np.any(must_low & must_high):
        raise measure.MeasureError("the profile asks for rst_n low and high at once")
    return must_low, must_high


def count_errors(table, name):
    """Samples on a uniform grid where one macro's rst_n is wrong."""
    settings = RANGES[name]
    time = table["scale"]
    grid = np.arange(time[0], time[-1], STEP)
    supply = np.interp(grid, time, table["v(vddio)"])
    rail = np.interp(grid, time, table[settings["rail"]])
    reset = np.interp(grid, time, table[settings["reset"]])
    must_low, must_high = expected(supply, rail, settings["low"], settings["high"], name == "core")
    if not np.any(must_low) or not np.any(must_high):
        raise measure.MeasureError(f"the profile never checks the {name} macro both ways")
    wrong = (must_low & (reset >= 0.2 * supply)) | (must_high & (reset <= 0.8 * supply))
    return int(np.sum(wrong)), float(np.sum(must_low) * STEP), float(np.sum(must_high) * STEP)


def run():
    columns = ["v(vddio)", "v(vccd)", "v(rstio)", "v(rstcore)"]
    table = measure.read_table(os.path.join(measure.run_dir(), "function.txt"), columns)
    total = 0
    for name in RANGES:
        errors, low_time, high_time = count_errors(table, name)
        total += errors
        measure.figure(f"errors_{name}", errors)
        measure.figure(f"checked_low_{name}_us", low_time * 1e6)
        measure.figure(f"checked_high_{name}_us", high_time * 1e6)
    measure.figure("errors", total)


if __name__ == "__main__":
    measure.main(run)
