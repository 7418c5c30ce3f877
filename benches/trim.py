"""Trim search, code ramps and trimmed trips"""

import os

import measure
import spicerun
import trimsearch

RAMP_HALF = 0.03
RATE = 1e3
TRIMMED_HALF = 0.08
CORE_TOP = 1.70
CORE_BOTTOM = 1.50


def ramp_lines(name, values, temp, stop):
    """Control lines of one ramp, written to name.txt."""
    lines = trimsearch.setting(values, temp)
    lines.append(f"tran 0.1u {stop * 1e6:.1f}u 0 0.2u")
    lines.append(f"wrdata {name}.txt v(vddio) v(vccd) v(rst_n)")
    return lines


def io_ramp(code, centre, half, temp):
    """A 1 mV/us VDDIO ramp from centre + half down to centre - half."""
    values = dict(trimsearch.code_bits(code), sel=0, vtop=round(centre + half, 4),
                  vbot=round(centre - half, 4), tramp=f"{2 * half / RATE * 1e6:.1f}u")
    return values, 2 * half / RATE


def trim_run(folder, temp, vdd):
    trips, code = trimsearch.search(folder, every_code=(temp == trimsearch.SEARCH_TEMP))
    measure.figure("code", code)

    # ramp every code at 27 C
    control = []
    if temp == trimsearch.SEARCH_TEMP:
        for each in trimsearch.CODES:
            values, stop = io_ramp(each, trips[each], RAMP_HALF, trimsearch.SEARCH_TEMP)
            control += ramp_lines(f"ramp_{each}", values, trimsearch.SEARCH_TEMP, stop)

    # ramp both ranges with the chosen code at the run's temperature
    values, stop = io_ramp(code, trips[code], TRIMMED_HALF, temp)
    control += ramp_lines("trimmed_io", values, temp, stop)
    core_stop = (CORE_TOP - CORE_BOTTOM) / RATE
    values = dict(trimsearch.code_bits(code), sel=1, vtop=vdd, vbot=vdd, cctop=CORE_TOP,
                  ccbot=CORE_BOTTOM, tramp=f"{core_stop * 1e6:.1f}u")
    control += ramp_lines("trimmed_core", values, temp, core_stop)
    spicerun.run_deck(folder, "ramps", "maktrip trim ramps", trimsearch.macro_body(trimsearch.RAMP_SUPPLY), control)

    columns = ["v(vddio)", "v(vccd)", "v(rst_n)"]
    if temp == trimsearch.SEARCH_TEMP:
        ramped = {}
        for each in trimsearch.CODES:
            table = measure.read_table(os.path.join(folder, f"ramp_{each}.txt"), columns)
            ramped[each] = measure.value_at(table["scale"], table["v(vddio)"],
                                            trimsearch.ramp_trip(table, f"code {each:04b}"))
            if abs(ramped[each] - trips[each]) > RAMP_HALF:
                raise measure.MeasureError(f"code {each:04b}: ramp trip {ramped[each]:.4f} V is over "
                                           f"{RAMP_HALF * 1e3:.0f} mV from its DC trip {trips[each]:.4f} V")
            print(f"code {each:04b}: ramp trip {ramped[each]:.4f} V", flush=True)
        span, largest, _ = measure.trim_steps(ramped)
        measure.figure("span_mv", span * 1e3)
        measure.figure("step_max_mv", largest * 1e3)

    table = measure.read_table(os.path.join(folder, "trimmed_io.txt"), columns)
    measure.figure("falling_io_v", measure.value_at(table["scale"], table["v(vddio)"],
                                                    trimsearch.ramp_trip(table, "the VDDIO range")))
    table = measure.read_table(os.path.join(folder, "trimmed_core.txt"), columns)
    measure.figure("falling_core_v", measure.value_at(table["scale"], table["v(vccd)"],
                                                      trimsearch.ramp_trip(table, "the core range")))


def run():
    temp = float(spicerun.environment("SIGNOFF_TEMP"))
    vdd = float(spicerun.environment("SIGNOFF_VDD"))
    trim_run(measure.run_dir(), temp, vdd)


if __name__ == "__main__":
    measure.main(run)
