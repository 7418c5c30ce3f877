"""Brown-out assertion"""

import os

import measure

TRIP = 2.70
HOLD_AFTER = 0.5e-6
FALL_START = 70e-6


def brownout_figures(table):
    """Assert delay from VDDIO through 2.70 V to rst_n below 20 % of VDDIO, and the level held after."""
    time = table["scale"]
    supply = table["v(vddio)"]
    reset = table["v(rst_n)"]
    if measure.value_at(time, reset, FALL_START - 1e-6) < 0.8 * measure.value_at(time, supply, FALL_START - 1e-6):
        raise measure.MeasureError("rst_n was not released before the fall")
    crossed = measure.first_crossing(time, supply, TRIP, "fall", after=FALL_START - 1e-6, what="VDDIO")
    asserted = measure.first_crossing(time, reset, 0.2 * supply, "fall", after=FALL_START - 1e-6, what="rst_n")
    hold = measure.peak(time, reset, asserted + HOLD_AFTER, time[-1])
    held_for = time[-1] - measure.first_crossing(time, supply, 2.41, "fall", after=crossed, what="VDDIO")
    if held_for < 50e-6:
        raise measure.MeasureError(f"VDDIO held at 2.4 V for only {held_for * 1e6:.1f} us")
    return {"assert_us": (asserted - crossed) * 1e6, "hold_max_v": hold}


def run():
    table = measure.read_table(os.path.join(measure.run_dir(), "brownout.txt"), ["v(vddio)", "v(rst_n)"])
    for name, value in brownout_figures(table).items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
