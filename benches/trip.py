"""Trip and hysteresis"""

import argparse
import os

import measure


def trip_figures(table, rail):
    """Falling trip at rst_n, rising trip and hysteresis at the deglitched comparator output."""
    time = table["scale"]
    watched = table[rail]
    supply = table["v(vddio)"]
    half = 0.5 * supply
    release = measure.first_crossing(time, table["v(rst_n)"], half, "rise", after=5e-6, what="rst_n")
    falling_at = measure.first_crossing(time, table["v(rst_n)"], half, "fall", after=release, what="rst_n")
    ok_fall = measure.first_crossing(time, table["v(xdut.rail_ok)"], half, "fall", after=release, what="rail_ok")
    ok_rise = measure.first_crossing(time, table["v(xdut.rail_ok)"], half, "rise", after=ok_fall, what="rail_ok")
    falling = measure.value_at(time, watched, falling_at)
    ok_falling = measure.value_at(time, watched, ok_fall)
    rising = measure.value_at(time, watched, ok_rise)
    return {"falling_v": falling, "rising_v": rising, "hysteresis_mv": 1000 * (rising - ok_falling)}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rail", choices=["vddio", "vccd"], required=True)
    args = parser.parse_args()
    columns = ["v(vddio)", "v(vccd)", "v(rst_n)", "v(xdut.rail_ok)"]
    table = measure.read_table(os.path.join(measure.run_dir(), "trip.txt"), columns)
    for name, value in trip_figures(table, f"v({args.rail})").items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
