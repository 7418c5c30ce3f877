"""Trim code steps of the bandgap"""

import os

import measure
import spicerun
import trimsearch

CODES = trimsearch.CODES
VREF_LIVE = trimsearch.VREF_LIVE


def codes_body(vdd):
    """The bandgap with driven straps and divider_io on a steady VDDIO, released."""
    return f"""
.param b0=0 b1=0 b2=0 b3=0
vsup vddio 0 dc {vdd}
{trimsearch.STRAPS}xbg vddio 0 trim0 trim1 trim2 trim3 vref pbias bandgap
xdio vddio 0 tap_io 0 divider_io
.save v(vddio) v(vref) v(tap_io)
"""


def code_trips(tables):
    """The VDDIO trip of each code, VREF over the divider ratio, from the first row of its record."""
    trips = {}
    for code in sorted(tables):
        table = tables[code]
        vref = float(table["v(vref)"][0])
        if not VREF_LIVE[0] <= vref <= VREF_LIVE[1]:
            raise measure.MeasureError(f"code {code:04b}: VREF is {vref:.4f} V, outside {VREF_LIVE[0]} to "
                                       f"{VREF_LIVE[1]} V, so the bandgap did not start")
        ratio = float(table["v(tap_io)"][0]) / float(table["v(vddio)"][0])
        if not 0.1 < ratio < 0.5:
            raise measure.MeasureError(f"code {code:04b}: divider ratio {ratio:.4f} is not a divider's")
        trips[code] = vref / ratio
    return trips


def code_figures(trips):
    """Span, largest and smallest step of the trips of neighbouring codes, in mV."""
    if sorted(trips) != list(CODES):
        raise measure.MeasureError(f"codes {sorted(trips)} are not all 16")
    span, largest, steps = measure.trim_steps(trips)
    return {"span_mv": span * 1e3, "step_max_mv": largest * 1e3, "step_min_mv": min(steps) * 1e3}


def codes_run(folder, vdd):
    control = []
    for code in CODES:
        control += trimsearch.setting(trimsearch.code_bits(code), trimsearch.SEARCH_TEMP)
        # three points, because a record needs two rows; the first, at vdd, is read
        control.append(f"dc vsup {vdd:.4f} {vdd - 0.002:.4f} -0.001")
        control.append(f"wrdata codes_{code}.txt v(vddio) v(vref) v(tap_io)")
    spicerun.run_deck(folder, "codes", "maktrip trim codes", codes_body(vdd), control)
    columns = ["v(vddio)", "v(vref)", "v(tap_io)"]
    tables = {code: measure.read_table(os.path.join(folder, f"codes_{code}.txt"), columns) for code in CODES}
    trips = code_trips(tables)
    for code in CODES:
        print(f"code {code:04b}: trip {trips[code]:.5f} V", flush=True)
    for name, value in code_figures(trips).items():
        measure.figure(name, value)


def run():
    codes_run(measure.run_dir(), float(spicerun.environment("SIGNOFF_VDD")))


if __name__ == "__main__":
    measure.main(run)
