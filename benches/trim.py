"""Trim search, code ramps and trimmed trips"""

import os

import measure
import spicerun
import trimsearch

RAMP_HALF = 0.03
RATE = 1e3
# a ramp starts above the rising trip, where the released state is the only DC solution
RELEASED_ABOVE = 0.08
LEAD_RATE = 1e4
TRIMMED_HALF = 0.08
CORE_TOP = 1.70
CORE_BOTTOM = 1.50


def ramp_lines(name, values, temp, stop):
    """Control lines of one ramp, written to name.txt."""
    lines = trimsearch.setting(values, temp)
    # tighten reltol, which otherwise scatters neighbouring ramp trips by 0.3 mV
    lines.append("option reltol=1e-4")
    lines.append(f"tran 0.1u {stop * 1e6:.1f}u 0 0.2u")
    lines.append(f"wrdata {name}.txt v(vddio) v(vccd) v(rst_n)")
    return lines


def io_ramp(code, centre, half, temp):
    """A 1 mV/us VDDIO ramp from centre + half down to centre - half.

    The run starts at least 80 mV above centre, where the macro can only be released,
    and falls to centre + half at 10 mV/us first.
    """
    lead = max(0.0, RELEASED_ABOVE - half)
    lead_time = max(lead / LEAD_RATE, 1e-6)
    stop = lead_time + 2 * half / RATE
    values = dict(trimsearch.code_bits(code), sel=0, vstart=round(centre + half + lead, 4),
                  tlead=f"{lead_time * 1e6:.1f}u", vtop=round(centre + half, 4), tend=f"{stop * 1e6:.1f}u",
                  vbot=round(centre - half, 4))
    return values, stop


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
    values = dict(trimsearch.code_bits(code), sel=1, vstart=vdd, tlead="1u", vtop=vdd, tend=f"{core_stop * 1e6:.1f}u",
                  vbot=vdd, cctop=CORE_TOP, ccbot=CORE_BOTTOM, tramp=f"{core_stop * 1e6:.1f}u")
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
