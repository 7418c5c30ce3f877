"""Reset after short VDDIO interruptions"""

import os

import numpy as np

import measure
import spicerun
import trimsearch

FIRST = 80e-6
SPACING = 100e-6
EDGE = 10e-9
# floor (V) and time at the floor (s) of each interruption, in order
EVENTS = [(0.0, 0.1e-6), (0.0, 0.3e-6), (0.0, 1e-6), (0.5, 0.1e-6), (0.5, 0.3e-6), (0.5, 1e-6),
          (0.0, 10e-9), (0.0, 20e-9), (0.0, 50e-9)]
LIVE = 1.2
NOMINAL = 3.3
ASSERTED = 0.2
RELEASED = 0.8
SETTLED = 0.01
FINAL_SPAN = 5e-6
# the VDDIO that each macro needs back: the trip on the VDDIO range, the supply range on the core range
RANGES = {"io": 2.70, "core": 2.39}
COLUMNS = ["v(vddio_io)", "v(rst_io)", "v(xio.vref)", "v(vddio_core)", "v(rst_core)", "v(xcore.vref)"]


def event_starts():
    """Where each interruption's falling edge begins."""
    return [FIRST + k * SPACING for k in range(len(EVENTS))]


def supply_points(vdd):
    """VDDIO as (time, level) corners: up in 10 us, then each interruption with 10 ns edges."""
    points = [(0.0, 0.0), (10e-6, vdd)]
    for start, (floor, length) in zip(event_starts(), EVENTS):
        points += [(start, vdd), (start + EDGE, floor), (start + EDGE + length, floor),
                   (start + 2 * EDGE + length, vdd)]
    points.append((event_starts()[-1] + SPACING, vdd))
    return points


def supply_pwl(vdd):
    """The pwl() points of VDDIO."""
    return " ".join(f"{time * 1e6:.4f}u {level:g}" for time, level in supply_points(vdd))


def interrupt_body(vdd, vccd):
    """A macro a range, each on its own VDDIO source, default code 1000.

    The VDDIO-range macro runs at 3.3 V where the corner's supply lies below its trip.
    """
    return f"""
vsup_io supply_io 0 pwl({supply_pwl(max(vdd, NOMINAL))})
rsup_io supply_io vddio_io 10
vsup_core supply_core 0 pwl({supply_pwl(vdd)})
rsup_core supply_core vddio_core 10
vcore core 0 dc {vccd}
rcore core vccd 10
rrange_io range_io 0 1k
rrange_core range_core vddio_core 1k
rtrim3_io trim3_io vddio_io 1k
rtrim3_core trim3_core vddio_core 1k
rtrimlow trimlow 0 1k
xio vddio_io 0 vccd range_io trimlow trimlow trimlow trim3_io rst_io maktrip
xcore vddio_core 0 vccd range_core trimlow trimlow trimlow trim3_core rst_core maktrip
cload_io rst_io 0 1p
cload_core rst_core 0 1p
"""


def longest_above(x, y, level, start, stop):
    """The longest single span inside [start, stop] in which y is above level (a number or an array like y)."""
    x_window, difference = measure.window(x, y - level, start, stop)
    longest, since = 0.0, (start if difference[0] > 0 else None)
    for i in range(len(x_window) - 1):
        a, b = difference[i], difference[i + 1]
        if a <= 0 < b:
            since = x_window[i] + (x_window[i + 1] - x_window[i]) * a / (a - b)
        elif a > 0 >= b:
            end = x_window[i] + (x_window[i + 1] - x_window[i]) * a / (a - b)
            longest = max(longest, end - since)
            since = None
    if since is not None:
        longest = max(longest, stop - since)
    return longest


def event_runt(time, supply, reset, vref, trip, start, stop, what):
    """Longest time rst_n is above 20 % of VDDIO after one interruption, its highest share of VDDIO there,
    and the release margin.

    The window runs from VDDIO rising back through 1.2 V to the later of VREF's last exit
    from 1 % of its value at the end of the event, and VDDIO rising through trip.
    """
    before = measure.value_at(time, reset, start - EDGE) / measure.value_at(time, supply, start - EDGE)
    if before < RELEASED:
        raise measure.MeasureError(f"{what}: rst_n is at {before:.0%} of VDDIO when the interruption starts, "
                                   "so the macro was not released before it")
    back = measure.first_crossing(time, supply, LIVE, "rise", after=start, before=stop, what=f"VDDIO in {what}")
    above = measure.first_crossing(time, supply, trip, "rise", after=back, before=stop, what=f"VDDIO in {what}")
    end = stop - EDGE
    final = measure.mean(time, vref, end - FINAL_SPAN, end)
    inside = (time >= start) & (time <= end)
    settled = measure.last_outside(time[inside], vref[inside], final, SETTLED)
    valid = max(settled, above)
    runt, highest = 0.0, 0.0
    if valid > back:
        runt = longest_above(time, reset, ASSERTED * supply, back, valid)
        highest = measure.peak(time, reset / np.maximum(supply, LIVE), back, valid)
    try:
        release = measure.first_crossing(time, reset, RELEASED * supply, "rise", after=back, before=end)
    except measure.MeasureError:
        raise measure.MeasureError(f"{what}: rst_n is not released before the next interruption") from None
    return runt, highest, release - valid


def interrupt_figures(table):
    """The longest runt over every interruption of both macros, the highest rst_n, and the least release margin."""
    time = table["scale"]
    starts = event_starts()
    stops = starts[1:] + [starts[-1] + SPACING]
    if time[-1] < stops[-1] - 1e-9:
        raise measure.MeasureError(f"the record ends at {time[-1]:g} s, before the last event at {stops[-1]:g} s")
    figures = {}
    for name, trip in RANGES.items():
        supply = table[f"v(vddio_{name})"]
        reset = table[f"v(rst_{name})"]
        vref = table[f"v(x{name}.vref)"]
        runts, highs, margins = [], [], []
        for number, (start, stop) in enumerate(zip(starts, stops)):
            floor, length = EVENTS[number]
            runt, highest, margin = event_runt(time, supply, reset, vref, trip, start, stop,
                                               f"{name} range, {length * 1e9:g} ns to {floor:g} V")
            print(f"{name} range, {length * 1e9:g} ns to {floor:g} V: runt {runt * 1e9:.1f} ns, "
                  f"rst_n up to {highest:.1%} of VDDIO, release {margin * 1e6:.2f} us after valid", flush=True)
            runts.append(runt)
            highs.append(highest)
            margins.append(margin)
        figures[f"runt_{name}_ns"] = max(runts) * 1e9
        figures[f"highest_{name}_pct"] = max(highs) * 100
        figures[f"margin_{name}_us"] = min(margins) * 1e6
    figures["runt_ns"] = max(figures["runt_io_ns"], figures["runt_core_ns"])
    return figures


def interrupt_run(folder, vdd, vccd, temp):
    control = trimsearch.setting({}, temp)
    control.append("save " + " ".join(COLUMNS))
    stop = event_starts()[-1] + SPACING
    control.append(f"tran 0.02u {stop * 1e6:.0f}u 0 0.05u")
    control.append("wrdata interrupt.txt " + " ".join(COLUMNS))
    spicerun.run_deck(folder, "interrupt", "maktrip interruptions", interrupt_body(vdd, vccd), control)
    table = measure.read_table(os.path.join(folder, "interrupt.txt"), COLUMNS)
    for name, value in interrupt_figures(table).items():
        measure.figure(name, value)


def run():
    interrupt_run(measure.run_dir(), float(spicerun.environment("SIGNOFF_VDD")),
                  float(spicerun.environment("SIGNOFF_VCCD")), float(spicerun.environment("SIGNOFF_TEMP")))


if __name__ == "__main__":
    measure.main(run)
