"""Error model bench"""

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import measure  # noqa: E402
import model_noise  # noqa: E402
import modelruns  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402
import trimsearch  # noqa: E402
from model import macro  # noqa: E402

DRAWS = 10000
SEED = 1
RAMP_HALF = 0.03


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    return float(np.std(values, ddof=1) / abs(np.mean(values)))


def sigma(values):
    return float(np.std(np.asarray(values, dtype=float), ddof=1))


def first_estimate(parameters):
    """V_BE1 and the Q2 current of the cell at code 1000 with an ideal amplifier and mirror."""
    pnp, core = parameters["pnp"], parameters["core"]
    temps = parameters["temperatures_c"]
    v_ea, i_q2 = [], []
    for index in range(len(temps)):
        q1 = macro.cell.Junction(pnp["currents_a"], pnp["vbe_one_v"][index])
        q2 = macro.cell.Junction(pnp["currents_a"], pnp["vbe_eight_v"][index])
        result = macro.cell.solve(q1, q2, core["r2a"][index], core["r2b"][index], core["r3"][index],
                                  core["r_above"][macro.DEFAULT_CODE][index], core["r_tap"][macro.DEFAULT_CODE][index],
                                  1.0, 1.0, 0.0)
        v_ea.append(float(result["v_ea"]))
        i_q2.append(float(result["i_q2"]))
    return (lambda temp: float(np.interp(temp, temps, v_ea))), float(np.interp(modelruns.SEARCH_TEMP, temps, i_q2))


def block_runs(folder, vdd):
    """Every parameter of the model, from block runs at this corner."""
    parameters = {"temperatures_c": modelruns.TEMPERATURES}
    print("model: pnp units", flush=True)
    parameters["pnp"] = modelruns.pnp_run(folder)
    print("model: core resistors", flush=True)
    parameters["core"] = modelruns.core_run(folder)
    print("model: dividers", flush=True)
    parameters["divider"] = modelruns.divider_run(folder)

    vbe_at, q2_current = first_estimate(parameters)
    print("model: amplifier and mirror", flush=True)
    supplies = [modelruns.IO_SUPPLY, vdd]
    amp = modelruns.amp_run(folder, supplies, vbe_at)
    parameters["amp"] = {"temperatures_c": list(modelruns.AMP_TEMPERATURES), "io": amp[modelruns.IO_SUPPLY],
                         "core": amp[vdd]}

    print("model: comparator", flush=True)
    temps = list(modelruns.AMP_TEMPERATURES)
    trips = modelruns.comparator_trips(folder, "comparator", [("io", "io"), ("core", "core")],
                                       {"io": modelruns.IO_SUPPLY, "core": vdd}, temps, mismatch=False)
    parameters["comparator"] = {"temperatures_c": temps, "io_offset_v": (trips[:, 0] - 0.75).tolist(),
                                "core_offset_v": (trips[:, 1] - 0.75).tolist()}

    print("model: ramp lag", flush=True)
    grid = modelruns.TEMPERATURES

    def dc_trip(temp):
        offset = np.interp(temp, temps, trips[:, 0] - 0.75)
        return (0.75 + offset) / np.interp(temp, grid, parameters["divider"]["io"])

    parameters["lag"] = {"temperatures_c": temps, "io_v": modelruns.lag_run(folder, temps, dc_trip)}

    print("model: mismatch copies", flush=True)
    pairs = modelruns.pnp_pair_mismatch(folder, q2_current)
    core = modelruns.core_mismatch(folder)
    at_27 = list(modelruns.AMP_TEMPERATURES).index(modelruns.SEARCH_TEMP)
    pbias = amp[modelruns.IO_SUPPLY]["pbias_v"][at_27]
    amps = modelruns.amp_mismatch(folder, modelruns.IO_SUPPLY, vbe_at(modelruns.SEARCH_TEMP), pbias,
                                  amp[modelruns.IO_SUPPLY]["nets"][at_27])
    loop = modelruns.loop_mismatch(folder, modelruns.IO_SUPPLY, pbias)
    # one deck a range: both see the same draws, as the macro's one comparator does
    comparators = {rail: modelruns.comparator_trips(folder, f"comparator_{rail}_copies",
                                                    [(rail, rail)] * modelruns.COMPARATOR_COPIES,
                                                    {"io": modelruns.IO_SUPPLY, "core": vdd}, [modelruns.SEARCH_TEMP],
                                                    mismatch=True)[0] for rail in ("io", "core")}
    dividers = modelruns.divider_mismatch(folder)
    parameters["sigma"] = {
        "offset_v": [sigma(loop)], "amp_alone_offset_v": [sigma(amps["offset_v"])],
        "ratio_m2_m1": [relative_sigma(amps["ratio_m2_m1"])], "ratio_m3_m1": [relative_sigma(amps["ratio_m3_m1"])],
        "delta_vbe_v": [sigma(pairs)], "r2a": [relative_sigma(core["r2a"])], "r2b": [relative_sigma(core["r2b"])],
        "r3": [relative_sigma(core["r3"])], "r_tap": [relative_sigma(core["r_tap"])],
        "comparator_io_v": [sigma(comparators["io"])],
        "comparator_core_v": [sigma(comparators["core"])],
        "divider_io": [relative_sigma(dividers["io"])], "divider_core": [relative_sigma(dividers["core"])],
    }
    parameters["copies"] = {"loop": modelruns.LOOP_COPIES, "comparator": modelruns.COMPARATOR_COPIES,
                            "other": modelruns.COPIES}
    return parameters


def transistor_trim(folder):
    """The trim on the transistors at 27 C: the chosen code, its DC trip and its ramp trip."""
    print("model: trim on the transistors", flush=True)
    trips, code = trimsearch.search(folder, every_code=False)
    values, stop = trim.io_ramp(code, trips[code], RAMP_HALF, trimsearch.SEARCH_TEMP)
    control = trim.ramp_lines("trimmed", values, trimsearch.SEARCH_TEMP, stop)
    spicerun.run_deck(folder, "ramp", "maktrip trimmed ramp", trimsearch.macro_body(trimsearch.RAMP_SUPPLY), control)
    table = measure.read_table(os.path.join(folder, "trimmed.txt"), ["v(vddio)", "v(vccd)", "v(rst_n)"])
    ramp_trip = measure.value_at(table["scale"], table["v(vddio)"], trimsearch.ramp_trip(table, "the trimmed code"))
    return code, trips[code], ramp_trip


def run():
    folder = measure.run_dir()
    vdd = float(spicerun.environment("SIGNOFF_VDD"))
    parameters = block_runs(folder, vdd)
    parameters["corner"] = spicerun.environment("SIGNOFF_CORNER")
    parameters["vdd"] = vdd
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(parameters, handle, indent=1)

    model = macro.Macro(parameters)
    trim_index = model.trim_index
    model_code, _ = model.trim()
    code, transistor_dc, transistor_ramp = transistor_trim(folder)
    model_dc = float(model.trip(trim_index, code, "io", ramp=False))
    model_ramp = float(model.trip(trim_index, code, "io"))
    signed = (model_ramp - transistor_ramp) * 1e3
    print(f"model: code {code:04b} on the transistors, {int(model_code):04b} in the model", flush=True)
    print(f"model: trimmed trip {model_ramp:.4f} V in the model, {transistor_ramp:.4f} V on the transistors",
          flush=True)

    # mismatch draws over the block sigmas
    print(f"model: {DRAWS} mismatch draws", flush=True)
    errors = model.draws(DRAWS, SEED)
    trimmed = model.trimmed("io", errors)
    excursions = macro.drift(trimmed, trim_index)
    untrimmed = model.trip(trim_index, macro.DEFAULT_CODE, "io", errors)

    measure.figure("error_mv", abs(signed))
    measure.figure("signed_error_mv", signed)
    measure.figure("dc_error_mv", (model_dc - transistor_dc) * 1e3)
    measure.figure("code", code)
    measure.figure("model_code", int(model_code))
    measure.figure("trimmed_io_v", model_ramp)
    measure.figure("transistor_io_v", transistor_ramp)
    measure.figure("untrimmed_io_v", float(model.trip(trim_index, macro.DEFAULT_CODE, "io")))
    measure.figure("untrimmed_sigma_mv", float(np.std(untrimmed)) * 1e3)
    measure.figure("drift_mv", macro.three_sigma_bound(excursions) * 1e3)

    # estimate the trip noise from .noise runs
    for name, value in model_noise.trip_noise(folder).items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
