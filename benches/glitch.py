"""Core-range reset under VDDIO ripple"""

import os

import measure
import spicerun
import trimsearch

STEADY = (5e-6, 10e-6)
RIPPLE_START = 10e-6
RIPPLE_STOP = 30e-6
RIPPLE_MEAN = (25e-6, 30e-6)
CORE = 1.70

# a steady 3.3 V, then 200 mV peak to peak around it, 20 MHz, 1 ns edges
RIPPLE_SUPPLY = ("vsup supply 0 dc 3.3 pwl(0 3.3 10u 3.3 10.001u 3.4 10.025u 3.4 10.026u 3.2 10.050u 3.2 "
                 "10.051u 3.4) r=10.001u")
COLUMNS = ["v(vddio)", "v(rst_n)", "v(xdut.vref)", "v(xdut.tap_io)"]


def low_time(table):
    """Time rst_n spends below half of VDDIO during the ripple window."""
    time = table["scale"]
    return measure.time_below(time, table["v(rst_n)"], 0.5 * table["v(vddio)"], RIPPLE_START, RIPPLE_STOP)


def vref_shift(table):
    """Mean VREF late in the ripple less mean VREF on the steady supply, referred to the VDDIO trip.

    The divider ratio that refers VREF to the trip is taken from the same steady window.
    """
    time = table["scale"]
    steady = measure.mean(time, table["v(xdut.vref)"], *STEADY)
    rippled = measure.mean(time, table["v(xdut.vref)"], *RIPPLE_MEAN)
    ratio = measure.mean(time, table["v(xdut.tap_io)"], *STEADY) / measure.mean(time, table["v(vddio)"], *STEADY)
    if not 0.1 < ratio < 0.5:
        raise measure.MeasureError(f"divider ratio {ratio:.4f} on the steady supply is not a divider's")
    return (rippled - steady) / ratio


def glitch_run(folder, temp):
    _, code = trimsearch.search(folder, every_code=False)
    measure.figure("code", code)
    values = dict(trimsearch.code_bits(code), sel=1, cctop=CORE, ccbot=CORE)
    control = trimsearch.setting(values, temp)
    control.append("save v(vddio) v(rst_n) v(xdut.vref) v(xdut.tap_io)")
    control.append(f"tran 0.1n {RIPPLE_STOP * 1e6:.0f}u 0 1n")
    control.append("wrdata ripple.txt " + " ".join(COLUMNS))
    spicerun.run_deck(folder, "ripple", "maktrip ripple", trimsearch.macro_body(RIPPLE_SUPPLY), control)
    table = measure.read_table(os.path.join(folder, "ripple.txt"), COLUMNS)
    measure.figure("low_ns", low_time(table) * 1e9)
    measure.figure("vref_shift_mv", vref_shift(table) * 1e3)


def run():
    glitch_run(measure.run_dir(), float(spicerun.environment("SIGNOFF_TEMP")))


if __name__ == "__main__":
    measure.main(run)
