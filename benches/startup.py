"""Bandgap settling after start-up"""

import os

import measure

# where each supply event ends
EVENTS = {"fast": 2e-6, "slow": 1001e-6, "dip": 101.2e-6}
SETTLED = 0.01


def startup_figures(table):
    """Time from each ramp's end to VREF's last exit from 1 % of its final value, and the worst."""
    time = table["scale"]
    figures = {}
    for name, end in EVENTS.items():
        vref = table[f"v(x{name}.vref)"]
        if vref[-1] < 0.3:
            raise measure.MeasureError(f"VREF of the {name} macro ends at {vref[-1]:.3f} V: it did not start")
        settled = measure.last_outside(time, vref, vref[-1], SETTLED)
        figures[f"settle_{name}_us"] = max(0.0, settled - end) * 1e6
    figures["settle_us"] = max(figures.values())
    return figures


def run():
    columns = [f"v(x{name}.vref)" for name in EVENTS]
    table = measure.read_table(os.path.join(measure.run_dir(), "startup.txt"), columns)
    for name, value in startup_figures(table).items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
