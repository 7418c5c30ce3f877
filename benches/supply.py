"""Settled supply current"""

import os

import measure

START = 70e-6
STOP = 100e-6


def supply_figures(table):
    """Mean VDDIO current of each range after release, and the larger of the two."""
    time = table["scale"]
    figures = {}
    for name in ("io", "core"):
        supply = table[f"v(vddio_{name})"]
        reset = table[f"v(rst{name})"]
        if measure.value_at(time, reset, START) < 0.8 * measure.value_at(time, supply, START):
            raise measure.MeasureError(f"the {name} macro was not released at {START * 1e6:g} us")
        figures[f"idd_{name}_ua"] = -1e6 * measure.mean(time, table[f"i(vsup{name})"], START, STOP)
    figures["idd_ua"] = max(figures["idd_io_ua"], figures["idd_core_ua"])
    return figures


def run():
    columns = ["v(vddio_io)", "v(vddio_core)", "v(rstio)", "v(rstcore)", "i(vsupio)", "i(vsupcore)"]
    table = measure.read_table(os.path.join(measure.run_dir(), "supply.txt"), columns)
    for name, value in supply_figures(table).items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
