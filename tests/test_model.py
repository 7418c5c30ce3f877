"""Error model tests"""

import copy
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import modelruns  # noqa: E402
from model import cell, macro, reference  # noqa: E402

# emitter saturation current of an ideal unit, and the ideal cell's values
SATURATION = 1e-17
R2 = 1.2e6
R_TAP = 108e3
R3 = 0.696e6


def ideal_junction(temp_c, units=1, currents=None):
    currents = np.geomspace(1e-8, 1e-5, 61) if currents is None else currents
    return currents, reference.thermal_voltage(temp_c) * np.log(currents / (units * SATURATION))


# equations

def test_thermal_voltage_at_27c():
    assert reference.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


def test_delta_vbe_of_a_one_to_eight_pair():
    assert reference.delta_vbe(27, 8) == pytest.approx(53.785e-3, rel=1e-4)
    # twice the current in the single unit adds V_T ln 2
    assert reference.delta_vbe(27, 8, 2.0) - reference.delta_vbe(27, 8) == pytest.approx(17.928e-3, rel=1e-4)


def test_banba_reference_known_case():
    # 0.5 uA through R2 and 0.5 uA of PTAT current, into 0.696 MOhm
    assert reference.banba_reference(0.6, 0.054, R2, R_TAP, R3) == pytest.approx(0.696, rel=1e-9)


def test_banba_is_a_scaled_first_order_reference():
    scale, r, r_ptat, multiple = reference.banba_as_first_order(R2, R_TAP, R3)
    first_order = reference.first_order_reference(0.6, 0.054, r, r_ptat, multiple)
    assert scale * first_order == pytest.approx(reference.banba_reference(0.6, 0.054, R2, R_TAP, R3), rel=1e-12)
    assert first_order == pytest.approx(0.6 + 0.054 * R2 / R_TAP, rel=1e-12)


def test_first_order_reference_of_the_poster_form():
    # V_BE 0.65 V plus three times 5 uA through 39 kOhm
    assert reference.first_order_reference(0.65, 0.05, 10e3, 39e3, 3) == pytest.approx(1.235, rel=1e-12)


def test_resistor_mismatch_error():
    # three PTAT currents of 5 uA through 39 kOhm are 0.585 V; 2 % of that is 11.7 mV
    assert reference.resistor_mismatch_error(5e-6, 39e3, 3, 0.02) == pytest.approx(11.7e-3, rel=1e-9)
    assert reference.resistor_mismatch_error(5e-6, 39e3, 3, -0.02) == pytest.approx(-11.7e-3, rel=1e-9)


def test_area_mismatch_error():
    v_t = reference.thermal_voltage(25)
    expected = v_t * 0.02 / math.log(8) + 3 * v_t / 10e3 * 39e3 * 0.02
    value = reference.area_mismatch_error(25, 8, 10e3, 39e3, 3, 0.02)
    assert value == pytest.approx(expected, rel=1e-12)
    assert value == pytest.approx(6.258e-3, rel=1e-3)


def test_resistor_tolerance_error_lowers_the_reference():
    v_t = reference.thermal_voltage(25)
    value = reference.resistor_tolerance_error(25, 8, 10e3, 39e3, 3, 0.2)
    assert value == pytest.approx(-(v_t * 0.2 + 3 * v_t * math.log(8) / 10e3 * 39e3 * 0.2), rel=1e-12)
    assert value < 0


def test_resistor_drift_error():
    assert reference.resistor_drift_error(25, 25, 500e-6, 2e-6) == 0
    hot = reference.resistor_drift_error(125, 25, 500e-6, 0.0)
    assert hot == pytest.approx(-reference.thermal_voltage(125) * math.log(1.05), rel=1e-12)
    assert hot < 0


def test_constant_error_after_a_ptat_trim():
    assert reference.untrimmed_error_shape(0.01, 27, 27) == pytest.approx(0.0, abs=1e-15)
    # at 127 C a constant error of 10 mV, trimmed at 27 C, leaves -3.33 mV
    assert reference.untrimmed_error_shape(0.01, 127, 27) == pytest.approx(-0.01 * 100 / 300.15, rel=1e-9)


def test_trip_divides_by_the_ratio_and_subtracts_the_lag():
    assert reference.trip(0.75, 0.001, 0.25, 0.002) == pytest.approx(3.002, rel=1e-12)


# cell

def test_junction_round_trip_and_extension():
    currents, voltages = ideal_junction(27)
    junction = cell.Junction(currents, voltages)
    for current in (3e-8, 1e-6, 2e-5):
        assert junction.current(junction.vbe(current)) == pytest.approx(current, rel=1e-6)
    assert junction.vbe(1e-6) == pytest.approx(reference.thermal_voltage(27) * math.log(1e11), rel=1e-6)


def test_junction_rejects_a_falling_table():
    with pytest.raises(ValueError):
        cell.Junction([1e-6, 2e-6, 3e-6], [0.7, 0.69, 0.71])
    with pytest.raises(ValueError):
        cell.Junction([1e-6], [0.7])


def ideal_pair(temp_c):
    currents = np.geomspace(1e-8, 1e-5, 61)
    q1 = cell.Junction(*ideal_junction(temp_c, 1, currents))
    q2 = cell.Junction(*ideal_junction(temp_c, 8, currents))
    return q1, q2


def test_ideal_cell_meets_the_banba_equation():
    q1, q2 = ideal_pair(27)
    result = cell.solve(q1, q2, R2, R2, R3, 0.0, R_TAP, 1.0, 1.0, 0.0)
    v_be1 = float(result["v_ea"])
    expected = reference.banba_reference(v_be1, reference.delta_vbe(27, 8), R2, R_TAP, R3)
    assert float(result["vref"]) == pytest.approx(expected, rel=1e-6)


def test_offset_moves_vref_by_the_ptat_gain():
    q1, q2 = ideal_pair(27)
    base = cell.solve(q1, q2, R2, R2, R3, 0.0, R_TAP, 1.0, 1.0, 0.0)
    raised = float(cell.solve(q1, q2, R2, R2, R3, 0.0, R_TAP, 1.0, 1.0, 1e-4)["vref"])
    # small-signal gain: the offset adds to delta-VBE across r_T, and lifts Q1's current and V_BE
    v_t = reference.thermal_voltage(27)
    current = float(base["i_q2"])
    d_q2 = (1 + v_t / (R2 * current)) / R_TAP
    d_q1 = d_q2 + 1 / R2
    gain = R3 * (d_q1 + v_t * d_q1 / current / R2)
    assert (raised - float(base["vref"])) / 1e-4 == pytest.approx(gain, rel=0.01)
    assert 7.0 < gain < 8.0


def test_mirror_ratio_m3_scales_vref():
    q1, q2 = ideal_pair(27)
    base = float(cell.solve(q1, q2, R2, R2, R3, 0.0, R_TAP, 1.0, 1.0, 0.0)["vref"])
    scaled = float(cell.solve(q1, q2, R2, R2, R3, 0.0, R_TAP, 1.0, 1.01, 0.0)["vref"])
    assert scaled / base == pytest.approx(1.01, rel=1e-9)


def test_cell_solves_arrays_of_parts():
    q1, q2 = ideal_pair(27)
    offsets = np.array([-1e-3, 0.0, 1e-3])
    vref = cell.solve(q1, q2, R2, R2, R3, 0.0, R_TAP, 1.0, 1.0, offsets)["vref"]
    assert vref.shape == (3,)
    assert vref[0] < vref[1] < vref[2]


# macro

def ideal_parameters():
    temps = [-40, 27, 125]
    currents = np.geomspace(1e-8, 1e-5, 61)
    taps = [R_TAP * (1 + 0.0161 * (7.5 - code)) for code in range(macro.CODES)]
    flat = lambda value: [value] * len(temps)  # noqa: E731
    rails = {"offset_v": [0.0] * 3, "ratio_m2_m1": [1.0] * 3, "ratio_m3_m1": [1.0] * 3}
    return {
        "temperatures_c": temps,
        "pnp": {"currents_a": currents.tolist(),
                "vbe_one_v": [ideal_junction(t, 1, currents)[1].tolist() for t in temps],
                "vbe_eight_v": [ideal_junction(t, 8, currents)[1].tolist() for t in temps]},
        "core": {"r2a": flat(R2), "r2b": flat(0.98 * R2), "r3": flat(R3), "r_above": [flat(0.0)] * macro.CODES,
                 "r_tap": [flat(tap) for tap in taps]},
        "amp": {"temperatures_c": temps, "io": dict(rails), "core": dict(rails)},
        "comparator": {"temperatures_c": temps, "io_offset_v": [0.0] * 3, "core_offset_v": [0.0] * 3},
        "divider": {"io": flat(0.2778), "core": flat(0.4688)},
        "lag": {"temperatures_c": temps, "io_v": [0.002] * 3},
        "sigma": {key: [0.001] for key in ("offset_v", "ratio_m2_m1", "ratio_m3_m1", "delta_vbe_v", "r2a", "r2b",
                                            "r3", "r_tap", "comparator_io_v", "comparator_core_v", "divider_io",
                                            "divider_core")},
    }


def test_trim_picks_the_code_nearest_2v70():
    model = macro.Macro(ideal_parameters())
    code, trips = model.trim()
    distances = np.abs(trips - macro.TARGET)
    assert int(code) == int(np.argmin(distances))
    assert trips[15] > trips[0]
    # the ramp trip lies the lag below the DC trip
    assert float(model.trip(1, int(code))) == pytest.approx(float(trips[int(code)]) - 0.002, abs=1e-9)


def test_missing_parameter_fails_clearly():
    parameters = ideal_parameters()
    del parameters["core"]["r3"]
    with pytest.raises(macro.ParameterError, match="core has no r3"):
        macro.Macro(parameters)


def test_garbled_parameter_fails_clearly():
    parameters = ideal_parameters()
    parameters["divider"]["io"] = ["0.2778", "x", "0.2778"]
    with pytest.raises(macro.ParameterError):
        macro.Macro(parameters)
    parameters = ideal_parameters()
    parameters["lag"]["io_v"] = [0.002, float("nan"), 0.002]
    with pytest.raises(macro.ParameterError, match="finite"):
        macro.Macro(parameters)


def test_trim_temperature_must_be_present():
    parameters = copy.deepcopy(ideal_parameters())
    parameters["temperatures_c"] = [-40, 30, 125]
    with pytest.raises(macro.ParameterError, match="27 C"):
        macro.Macro(parameters)


def test_drift_keeps_the_largest_excursion_in_either_order():
    # rows: -40 C, 27 C, 125 C; two parts
    trips = np.array([[2.710, 2.695], [2.700, 2.700], [2.680, 2.712]])
    assert macro.drift(trips, 1) == pytest.approx([-0.020, 0.012])
    assert macro.drift(trips[::-1], 1) == pytest.approx([-0.020, 0.012])
    swapped = trips[:, ::-1]
    assert macro.drift(swapped, 1) == pytest.approx([0.012, -0.020])


def test_three_sigma_bound_of_a_normal_spread():
    values = np.random.default_rng(1).standard_normal(200000) * 0.004
    assert macro.three_sigma_bound(values) == pytest.approx(0.012, rel=0.02)
    with pytest.raises(ValueError):
        macro.three_sigma_bound([0.001] * 10)


def test_mismatch_moves_the_spread_of_the_trip():
    model = macro.Macro(ideal_parameters())
    errors = model.draws(2000, 1)
    spread = np.std(model.trip(1, macro.DEFAULT_CODE, "io", errors))
    only_offset = model.draws(2000, 1, only=["amplifier offset"])
    assert np.all(only_offset["comparator_io_v"] == 0)
    assert 0 < np.std(model.trip(1, macro.DEFAULT_CODE, "io", only_offset)) < spread


# block-run readers

def test_printed_values_are_read_and_checked():
    text = "a1 = 1.5e-03\nnoise\nb2 = -2.000000e+00\n"
    assert modelruns.printed(text, ["a1", "b2"], "deck") == {"a1": 1.5e-3, "b2": -2.0}
    with pytest.raises(measure.MeasureError, match="no c3"):
        modelruns.printed(text, ["c3"], "deck")
    with pytest.raises(measure.MeasureError, match="not a number"):
        modelruns.printed("a1 = garbage\n", ["a1"], "deck")
    with pytest.raises(measure.MeasureError):
        modelruns.printed("a1 = nan\n", ["a1"], "deck")


def test_resistors_from_the_source_currents():
    r2a, r2b, r3, above, below = 1.2e6, 1.176e6, 0.696e6, 60e3, 110e3
    read = modelruns.READ
    currents = [read / r2a, read / r2b + read / above, read / r3, read / below, -(read / above + read / below)]
    values = modelruns.resistors(currents)
    for key, expected in (("r2a", r2a), ("r2b", r2b), ("r3", r3), ("r_above", above), ("r_tap", below)):
        assert values[key] == pytest.approx(expected, rel=1e-9)


# records

def test_records_of_an_ideal_cell(tmp_path):
    from model import records
    result = records.records(ideal_parameters(), "ideal cell", draws=300, seed=1)
    assert len(result["untrimmed_io_v"]) == 300
    for rail in ("io", "core"):
        band = result[f"trimmed_{rail}_v"]
        assert all(low < mean < high for low, mean, high in zip(band["minus_3sigma"], band["mean"], band["plus_3sigma"]))
        assert set(result["sigma_breakdown"][rail]) == set(macro.Macro.SOURCES)
    # the amplifier offset acts through the PTAT gain, far more than R2a does
    assert result["sigma_breakdown"]["io"]["amplifier offset"] > 5 * result["sigma_breakdown"]["io"]["R2a"]


def test_records_fail_on_a_missing_or_garbled_file(tmp_path):
    from model import records
    with pytest.raises(macro.ParameterError, match="missing"):
        records.load(str(tmp_path / "parameters.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"temperatures_c": [27, ')
    with pytest.raises(macro.ParameterError, match="not JSON"):
        records.load(str(garbled))
    assert records.main([str(garbled), "--run", "x", "--out", str(tmp_path / "out.json")]) == 1
