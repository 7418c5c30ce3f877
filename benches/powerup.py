"""Power-up release"""

import os

import measure

RAMP_END = 10e-6
HOLD_FROM = 1.2
TRIP = 2.70
SETTLED = 0.01


def powerup_figures(table):
    """Reset level before release, release margin over the rail and the reference, and release delay."""
    time = table["scale"]
    supply = table["v(vddio)"]
    reset = table["v(rst_n)"]
    vref = table["v(xdut.vref)"]
    live = measure.first_crossing(time, supply, HOLD_FROM, "rise", what="VDDIO")
    release = measure.first_crossing(time, reset, 0.5 * supply, "rise", after=live, what="rst_n")
    early = measure.peak(time, reset, live, release - 1e-6)
    above = measure.first_crossing(time, supply, TRIP, "rise", what="VDDIO")
    settled = measure.last_outside(time, vref, vref[-1], SETTLED)
    return {
        "early_max_v": early,
        "release_margin_us": (release - max(above, settled)) * 1e6,
        "release_us": (release - RAMP_END) * 1e6,
    }


def run():
    columns = ["v(vddio)", "v(rst_n)", "v(xdut.vref)"]
    table = measure.read_table(os.path.join(measure.run_dir(), "powerup.txt"), columns)
    for name, value in powerup_figures(table).items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
