"""Core-range reset under VDDIO ripple"""

import os

import measure
import spicerun
import trimsearch

RIPPLE_START = 2e-6
RIPPLE_STOP = 12e-6
CORE = 1.70

# 200 mV peak to peak around 3.3 V, 20 MHz, 1 ns edges
RIPPLE_SUPPLY = "vsup supply 0 dc 3.2 pulse(3.2 3.4 2u 1n 1n 24n 50n)"


def low_time(table):
    """Time rst_n spends below half of VDDIO during the ripple window."""
    time = table["scale"]
    return measure.time_below(time, table["v(rst_n)"], 0.5 * table["v(vddio)"], RIPPLE_START, RIPPLE_STOP)


def glitch_run(folder, temp):
    _, code = trimsearch.search(folder, every_code=False)
    measure.figure("code", code)
    values = dict(trimsearch.code_bits(code), sel=1, cctop=CORE, ccbot=CORE)
    control = trimsearch.setting(values, temp)
    control.append(f"tran 0.1n {RIPPLE_STOP * 1e6:.0f}u 0 1n")
    control.append("wrdata ripple.txt v(vddio) v(rst_n)")
    spicerun.run_deck(folder, "ripple", "maktrip ripple", trimsearch.macro_body(RIPPLE_SUPPLY), control)
    table = measure.read_table(os.path.join(folder, "ripple.txt"), ["v(vddio)", "v(rst_n)"])
    measure.figure("low_ns", low_time(table) * 1e9)


def run():
    glitch_run(measure.run_dir(), float(spicerun.environment("SIGNOFF_TEMP")))


if __name__ == "__main__":
    measure.main(run)
