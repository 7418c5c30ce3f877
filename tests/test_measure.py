"""Bench measurement tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import brownout  # noqa: E402
import codes  # noqa: E402
import core  # noqa: E402
import function_check  # noqa: E402
import glitch  # noqa: E402
import measure  # noqa: E402
import powerup  # noqa: E402
import startup  # noqa: E402
import supply  # noqa: E402
import trimsearch  # noqa: E402
import trip  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def step_signal(time, edges, high, low=0.0):
    """A logic signal that starts low and toggles at each edge time, with 10 ns edges."""
    level = np.full_like(time, low)
    state = False
    for edge in edges:
        state = not state
        ramp = np.clip((time - edge) / 10e-9, 0, 1)
        level = np.where(time >= edge, low + (high - low) * (ramp if state else 1 - ramp), level)
    return level


# reading ngspice output

def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="no ngspice output"):
        measure.read_table(str(tmp_path / "absent.txt"), ["v(a)"])


def test_read_table_rejects_garbled_output():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(os.path.join(CASES, "garbled_wrdata.txt"), ["v(vddio)", "v(rst_n)"])


def test_read_table_rejects_a_missing_column(tmp_path):
    path = tmp_path / "short.txt"
    write_table(path, ["v(a)"], [[0, 1], [1, 2], [2, 3]])
    with pytest.raises(measure.MeasureError, match="no column v\\(b\\)"):
        measure.read_table(str(path), ["v(b)"])


def test_read_table_rejects_a_truncated_row(tmp_path):
    path = tmp_path / "cut.txt"
    with open(path, "w") as handle:
        handle.write("time v(a)\n0 1\n1 2\n2\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(str(path), ["v(a)"])


# crossings and windows

def test_crossing_of_a_known_ramp_and_its_edge():
    time = np.linspace(0, 10e-6, 1001)
    signal = 3.0 - 0.2e6 * time
    assert measure.first_crossing(time, signal, 2.0, "fall") == pytest.approx(5e-6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, signal, 2.0, "rise")


def test_time_below_a_known_pulse():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.where((time > 0.3e-6) & (time < 0.33e-6), 0.0, 3.3)
    assert measure.time_below(time, signal, 1.65, 0.1e-6, 0.9e-6) == pytest.approx(30e-9, abs=0.3e-9)


def test_last_outside_of_a_known_settling():
    time = np.linspace(0, 100e-6, 100001)
    signal = 0.75 * (1 - np.exp(-time / 5e-6))
    # 1 % is reached after 5 us * ln(100)
    assert measure.last_outside(time, signal, 0.75, 0.01) == pytest.approx(5e-6 * np.log(100), rel=1e-3)


def test_last_outside_fails_when_the_signal_never_settles():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError, match="ends outside"):
        measure.last_outside(time, np.linspace(0, 1, 11), 0.5, 0.01)


# codes

def test_nearest_code_in_both_orders():
    trips = {code: 2.5327 + 0.02165 * code for code in range(16)}
    assert measure.nearest_code(trips, 2.70) == 8
    assert measure.nearest_code(dict(reversed(list(trips.items()))), 2.70) == 8
    assert measure.nearest_code(trips, 2.69) == 7
    assert measure.nearest_code(dict(reversed(list(trips.items()))), 2.69) == 7


def test_nearest_code_tie_goes_low_in_both_orders():
    assert measure.nearest_code({3: 2.69, 4: 2.71}, 2.70) == 3
    assert measure.nearest_code({4: 2.71, 3: 2.69}, 2.70) == 3


def test_trim_steps_of_unequal_steps():
    trips = {0: 2.5, 1: 2.52, 2: 2.545, 3: 2.56}
    span, largest, steps = measure.trim_steps(trips)
    assert span == pytest.approx(0.06)
    assert largest == pytest.approx(0.025)
    assert measure.trim_steps(dict(reversed(list(trips.items()))))[1] == pytest.approx(0.025)


def test_trim_steps_rejects_a_gap():
    with pytest.raises(measure.MeasureError):
        measure.trim_steps({0: 2.5, 2: 2.55})


def test_dc_trip_on_a_falling_sweep():
    supply = np.arange(3.2, 2.2, -0.01)
    ok = np.where(supply > 2.7123, supply, 0.0)
    table = {"v(vddio)": supply, "v(above)": ok, "v(vref)": np.full_like(supply, 0.753)}
    assert trimsearch.dc_trip(table) == pytest.approx(2.7123, abs=0.006)


def test_dc_trip_fails_without_a_fall():
    supply = np.arange(3.2, 2.2, -0.01)
    with pytest.raises(measure.MeasureError):
        trimsearch.dc_trip({"v(vddio)": supply, "v(above)": supply, "v(vref)": np.full_like(supply, 0.753)})


def test_dc_trip_fails_on_a_dead_reference():
    supply = np.arange(3.2, 2.2, -0.01)
    vref = np.where(supply > 2.9, 0.753, 0.02)
    with pytest.raises(measure.MeasureError, match="VREF"):
        trimsearch.dc_trip({"v(vddio)": supply, "v(above)": np.where(supply > 2.7, supply, 0.0), "v(vref)": vref})


def fake_sweeps(trips, calls):
    """A stand-in for the DC sweeps: the comparator output falls at each code's trip."""
    def sweep_tables(folder, name, windows):
        calls.append((name, sorted(windows)))
        tables = {}
        for code, (start, stop, step) in windows.items():
            supply = np.arange(start, stop - step / 2, -step)
            tables[code] = {"v(vddio)": supply, "v(above)": np.where(supply > trips[code], supply, 0.0),
                            "v(vref)": np.full_like(supply, 0.753)}
        return tables
    return sweep_tables


def test_search_finds_every_code_and_resweeps_one_off_the_line(monkeypatch):
    trips = {code: 2.5327 + 0.02165 * code for code in range(16)}
    trips[5] += 0.03  # off the predicted line by more than the fine window
    calls = []
    monkeypatch.setattr(trimsearch, "sweep_tables", fake_sweeps(trips, calls))
    found, code = trimsearch.search("unused")
    assert code == 8
    assert sorted(found) == list(range(16))
    for each in range(16):
        assert found[each] == pytest.approx(trips[each], abs=0.0011)
    assert [name for name, _ in calls] == ["coarse", "fine", "wide"]
    assert calls[2][1] == [5]


def test_search_of_the_codes_near_the_target(monkeypatch):
    trips = {code: 2.5327 + 0.02165 * code for code in range(16)}
    calls = []
    monkeypatch.setattr(trimsearch, "sweep_tables", fake_sweeps(trips, calls))
    found, code = trimsearch.search("unused", every_code=False)
    assert code == 8
    assert 7 in found and 8 in found and len(found) <= 4


def test_search_fails_when_a_code_never_trips(monkeypatch):
    trips = {code: 2.5327 + 0.02165 * code for code in range(16)}
    trips[9] = 1.0  # below every window
    monkeypatch.setattr(trimsearch, "sweep_tables", fake_sweeps(trips, []))
    with pytest.raises(measure.MeasureError, match="1001"):
        trimsearch.search("unused")


def test_ramp_trip_needs_a_released_start():
    time = np.linspace(0, 60e-6, 601)
    supply = np.full_like(time, 2.7)
    table = {"scale": time, "v(vddio)": supply, "v(rst_n)": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError, match="not released"):
        trimsearch.ramp_trip(table, "code 1000")


# bench figures on synthetic records

def trip_record():
    time = np.linspace(0, 720e-6, 72001)
    rail = np.interp(time, [0, 10e-6, 60e-6, 70e-6, 370e-6, 720e-6], [0, 2.95, 2.95, 2.85, 2.55, 2.90])
    t_release = 40e-6
    t_ok_fall = 70e-6 + (2.85 - 2.701) / 1e3
    t_reset_fall = 70e-6 + (2.85 - 2.6985) / 1e3
    t_ok_rise = 370e-6 + (2.741 - 2.55) / 1e3
    ok = step_signal(time, [30e-6, t_ok_fall, t_ok_rise], 1.0) * rail
    reset = step_signal(time, [t_release, t_reset_fall], 1.0) * rail
    return {"scale": time, "v(vddio)": rail, "v(vccd)": np.full_like(time, 1.8), "v(rst_n)": reset,
            "v(xdut.rail_ok)": ok}


def test_trip_figures_of_a_known_record():
    figures = trip.trip_figures(trip_record(), "v(vddio)")
    assert figures["falling_v"] == pytest.approx(2.6985, abs=2e-4)
    assert figures["rising_v"] == pytest.approx(2.741, abs=2e-4)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, abs=0.3)


def test_brownout_figures_of_a_known_record():
    time = np.linspace(0, 130e-6, 130001)
    rail = np.interp(time, [0, 10e-6, 70e-6, 70.9e-6, 130e-6], [0, 3.3, 3.3, 2.4, 2.4])
    crossed = 70e-6 + 0.6e-6
    reset = step_signal(time, [40e-6, crossed + 2.0e-6], 1.0) * rail
    figures = brownout.brownout_figures({"scale": time, "v(vddio)": rail, "v(rst_n)": reset})
    assert figures["assert_us"] == pytest.approx(2.0, abs=0.02)
    assert figures["hold_max_v"] < 0.01


def test_brownout_fails_without_a_release():
    time = np.linspace(0, 130e-6, 1301)
    rail = np.interp(time, [0, 10e-6, 70e-6, 70.9e-6, 130e-6], [0, 3.3, 3.3, 2.4, 2.4])
    with pytest.raises(measure.MeasureError, match="not released"):
        brownout.brownout_figures({"scale": time, "v(vddio)": rail, "v(rst_n)": np.zeros_like(time)})


def test_powerup_figures_of_a_known_record():
    time = np.linspace(0, 100e-6, 100001)
    rail = np.interp(time, [0, 10e-6, 100e-6], [0, 3.3, 3.3])
    vref = 0.75 * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / 2e-6))
    reset = step_signal(time, [35e-6], 1.0) * rail + 0.1 * (time < 20e-6)
    figures = powerup.powerup_figures({"scale": time, "v(vddio)": rail, "v(rst_n)": reset, "v(xdut.vref)": vref})
    assert figures["release_us"] == pytest.approx(25.0, abs=0.01)
    # VDDIO crosses 2.70 V at 8.18 us, VREF settles at 5 + 2 ln 100 = 14.2 us
    assert figures["release_margin_us"] == pytest.approx(35 - (5 + 2 * np.log(100)), abs=0.02)
    assert figures["early_max_v"] == pytest.approx(0.1, abs=1e-3)


def test_supply_picks_the_larger_range_in_both_orders():
    time = np.linspace(0, 100e-6, 1001)
    ones = np.full_like(time, 3.3)
    for io, core in ((12e-6, 14e-6), (14e-6, 12e-6)):
        table = {"scale": time, "v(vddio_io)": ones, "v(vddio_core)": ones, "v(rstio)": ones,
                 "v(rstcore)": ones, "i(vsupio)": np.full_like(time, -io), "i(vsupcore)": np.full_like(time, -core)}
        assert supply.supply_figures(table)["idd_ua"] == pytest.approx(14.0)


def test_startup_picks_the_worst_event_in_both_orders():
    time = np.linspace(0, 1200e-6, 120001)
    slow = 0.75 * (1 - np.exp(-np.clip(time - 1001e-6, 0, None) / 3e-6)) + 0.5 * (time < 1001e-6)
    fast = 0.75 * (1 - np.exp(-np.clip(time - 2e-6, 0, None) / 1e-6))
    dip = np.where(time < 101.2e-6, 0.75, 0.75 * (1 - np.exp(-np.clip(time - 101.2e-6, 0, None) / 2e-6)))
    table = {"scale": time, "v(xfast.vref)": fast, "v(xslow.vref)": slow, "v(xdip.vref)": dip}
    figures = startup.startup_figures(table)
    assert figures["settle_us"] == pytest.approx(3 * np.log(100), abs=0.05)
    table["v(xfast.vref)"], table["v(xslow.vref)"] = slow, fast
    startup.EVENTS["fast"], startup.EVENTS["slow"] = 1001e-6, 2e-6
    try:
        assert startup.startup_figures(table)["settle_us"] == pytest.approx(3 * np.log(100), abs=0.05)
    finally:
        startup.EVENTS["fast"], startup.EVENTS["slow"] = 2e-6, 1001e-6


def test_glitch_counts_a_known_low_pulse():
    time = np.linspace(0, 30e-6, 300001)
    rail = np.full_like(time, 3.3)
    reset = np.where((time > 15e-6) & (time < 15.04e-6), 0.0, 3.3)
    assert glitch.low_time({"scale": time, "v(vddio)": rail, "v(rst_n)": reset}) == pytest.approx(40e-9, abs=0.2e-9)


def test_glitch_ignores_a_low_pulse_before_the_ripple():
    time = np.linspace(0, 30e-6, 300001)
    rail = np.full_like(time, 3.3)
    reset = np.where((time > 5e-6) & (time < 5.04e-6), 0.0, 3.3)
    assert glitch.low_time({"scale": time, "v(vddio)": rail, "v(rst_n)": reset}) == pytest.approx(0.0, abs=0.2e-9)


def test_glitch_counts_the_whole_window_without_a_release():
    time = np.linspace(0, 30e-6, 3001)
    table = {"scale": time, "v(vddio)": np.full_like(time, 3.3), "v(rst_n)": np.zeros_like(time)}
    assert glitch.low_time(table) == pytest.approx(20e-6)


def ripple_record(steady, rippled, ratio=0.3):
    time = np.linspace(0, 30e-6, 30001)
    vref = np.where(time < 10e-6, steady, rippled) + 0.01 * np.sin(2 * np.pi * 20e6 * time)
    rail = np.full_like(time, 3.3)
    return {"scale": time, "v(vddio)": rail, "v(xdut.vref)": vref, "v(xdut.tap_io)": ratio * rail}


def test_vref_shift_of_a_known_step_in_both_signs():
    # 3 mV of VREF through a ratio of 0.3 is 10 mV at the trip
    assert glitch.vref_shift(ripple_record(0.800, 0.797)) == pytest.approx(-0.010, abs=0.2e-3)
    assert glitch.vref_shift(ripple_record(0.797, 0.800)) == pytest.approx(0.010, abs=0.2e-3)


def test_vref_shift_uses_the_divider_ratio():
    assert glitch.vref_shift(ripple_record(0.800, 0.797, ratio=0.15)) == pytest.approx(-0.020, abs=0.4e-3)


def test_vref_shift_refuses_a_dead_divider():
    with pytest.raises(measure.MeasureError):
        glitch.vref_shift(ripple_record(0.8, 0.8, ratio=0.0))


def test_vref_shift_fails_on_a_record_too_short():
    table = ripple_record(0.8, 0.8)
    short = {name: column[:20001] for name, column in table.items()}
    with pytest.raises(measure.MeasureError):
        glitch.vref_shift(short)


# trim codes

def code_tables(trips, ratio=0.3, vdd=3.3):
    return {code: {"v(vddio)": np.array([vdd, vdd - 0.001]), "v(vref)": np.array([trip * ratio] * 2),
                   "v(tap_io)": np.array([vdd * ratio] * 2)} for code, trip in trips.items()}


def test_code_trips_refer_vref_through_the_divider():
    trips = {code: 2.5 + 0.0213 * code for code in range(16)}
    got = codes.code_trips(code_tables(trips, ratio=0.28))
    assert got[5] == pytest.approx(trips[5], abs=1e-9)


def test_code_figures_of_a_known_staircase_in_both_orders():
    trips = {code: 2.5 + 0.021 * code for code in range(16)}
    trips_wide = dict(trips)
    for code in range(9, 16):
        trips_wide[code] += 0.004
    figures = codes.code_figures(trips_wide)
    assert figures["span_mv"] == pytest.approx(319.0, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["step_min_mv"] == pytest.approx(21.0, abs=1e-6)
    assert codes.code_figures(dict(reversed(list(trips_wide.items())))) == pytest.approx(figures)


def test_code_figures_refuse_a_missing_code():
    trips = {code: 2.5 + 0.021 * code for code in range(15)}
    with pytest.raises(measure.MeasureError):
        codes.code_figures(trips)


def test_code_trips_refuse_a_dead_reference():
    tables = code_tables({code: 2.5 + 0.021 * code for code in range(16)})
    tables[3]["v(vref)"] = np.array([0.02, 0.02])
    with pytest.raises(measure.MeasureError):
        codes.code_trips(tables)


def test_mean_of_a_known_ramp():
    time = np.linspace(0, 10.0, 1001)
    assert measure.mean(time, 2 * time, 2.0, 4.0) == pytest.approx(6.0)


# function checker

def function_record(stuck_high=False):
    time = np.linspace(0, 300e-6, 30001)
    rail = np.interp(time, [0, 3.3e-6, 150e-6, 150.9e-6, 300e-6], [0, 3.3, 3.3, 2.4, 2.4])
    vccd = np.full_like(time, 1.8)
    io = step_signal(time, [40e-6, 151e-6], 1.0) * rail
    core = step_signal(time, [40e-6], 1.0) * rail
    if stuck_high:
        io = rail.copy()
    return {"scale": time, "v(vddio)": rail, "v(vccd)": vccd, "v(rstio)": io, "v(rstcore)": core}


def test_function_checker_passes_a_right_record():
    table = function_record()
    assert function_check.count_errors(table, "io")[0] == 0


def test_function_checker_counts_a_stuck_reset():
    table = function_record(stuck_high=True)
    errors, low_time, _ = function_check.count_errors(table, "io")
    # rst_n must be low from 5 us after VDDIO first drops under 2.58 V, and while VDDIO sits over 1.2 V
    # below 2.58 V on the way up, so every such sample is wrong
    assert errors == pytest.approx(low_time / function_check.STEP, abs=1)
    assert errors > 1000


def test_function_checker_counts_a_release_during_a_deep_hold():
    time = np.linspace(0, 400e-6, 40001)
    rail = np.interp(time, [0, 3.3e-6, 150e-6, 151.9e-6, 251.9e-6, 253.8e-6, 400e-6], [0, 3.3, 3.3, 1.4, 1.4, 3.3, 3.3])
    vccd = np.full_like(time, 1.8)
    right = step_signal(time, [40e-6, 152e-6, 290e-6], 1.0) * rail
    # released again 30 us into the hold at 1.4 V
    wrong = step_signal(time, [40e-6, 152e-6, 182e-6], 1.0) * rail
    table = {"scale": time, "v(vddio)": rail, "v(vccd)": vccd, "v(rstio)": right, "v(rstcore)": right}
    assert function_check.count_errors(table, "core")[0] == 0
    table["v(rstcore)"] = wrong
    errors = function_check.count_errors(table, "core")[0]
    # wrong from 182 us to the end of the hold at 1.4 V, and again while VDDIO climbs
    assert errors == pytest.approx((251.9e-6 - 182e-6) / function_check.STEP, abs=12)


def test_function_checker_refuses_a_profile_that_checks_nothing():
    table = function_record()
    with pytest.raises(measure.MeasureError, match="never checks"):
        function_check.count_errors(table, "core")


# loop gain

def test_loop_margin_of_a_two_pole_loop():
    import loop
    frequency = np.logspace(-2, 9, 2000)
    s = 2j * np.pi * frequency
    # 80 dB, poles at 10 Hz and 1 MHz: unity near 100 kHz, about 84 degrees of margin
    gain = 1e4 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * 1e6)))
    table = {"scale": frequency, "gain": np.abs(gain), "phase": np.degrees(np.unwrap(np.angle(gain)))}
    figures = loop.loop_figures(table)
    assert figures["dc_gain_db"] == pytest.approx(80.0, abs=0.01)
    unity = figures["unity_khz"] * 1e3
    expected = 180 + np.degrees(-np.arctan(unity / 10) - np.arctan(unity / 1e6))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.2)
    assert 80 < figures["phase_margin_deg"] < 90


def test_loop_refuses_positive_feedback():
    import loop
    frequency = np.logspace(0, 9, 200)
    table = {"scale": frequency, "gain": np.full_like(frequency, 100.0), "phase": np.full_like(frequency, 180.0)}
    with pytest.raises(measure.MeasureError, match="not negative"):
        loop.loop_figures(table)


# interruptions

def interrupt_record(runts=None, stuck_low=None):
    """Both macros through the six interruptions; runts maps (range, event) to a runt length in s."""
    import interrupt
    runts = runts or {}
    stop = interrupt.event_starts()[-1] + interrupt.SPACING
    time = np.linspace(0, stop, int(round(stop / 5e-9)) + 1)
    points = interrupt.supply_points(3.3)
    supply = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    table = {"scale": time}
    for name in interrupt.RANGES:
        vref = np.full_like(time, 0.75)
        reset = np.where(time > 40e-6, 1.0, 0.0)
        for number, start in enumerate(interrupt.event_starts()):
            floor, length = interrupt.EVENTS[number]
            back = start + 2 * interrupt.EDGE + length
            # VREF drops during the event and climbs back over 10 us
            dip = (time >= start) & (time < back)
            vref = np.where(dip, 0.4, vref)
            climb = (time >= back) & (time < back + 10e-6)
            vref = np.where(climb, 0.4 + 0.35 * (time - back) / 10e-6, vref)
            # rst_n falls with the event and is released 30 us after VDDIO returns
            release = back + 30e-6
            if stuck_low == (name, number):
                release = start + interrupt.SPACING + 1e-6
            reset = np.where((time >= start) & (time < release), 0.0, reset)
            runt = runts.get((name, number))
            if runt:
                reset = np.where((time >= back + 50e-9) & (time < back + 50e-9 + runt), 1.0, reset)
        table[f"v(vddio_{name})"] = supply
        table[f"v(rst_{name})"] = reset * supply
        table[f"v(x{name}.vref)"] = vref
    return table


def test_interrupt_clean_record_has_no_runt():
    import interrupt
    figures = interrupt.interrupt_figures(interrupt_record())
    assert figures["runt_ns"] == 0
    # VREF is within 1 % 9.9 us after VDDIO returns, and rst_n is released at 30 us
    assert figures["margin_io_us"] == pytest.approx(30 - 10 * (1 - 0.01 * 0.75 / 0.35), abs=0.05)


def test_interrupt_measures_a_known_runt():
    import interrupt
    figures = interrupt.interrupt_figures(interrupt_record({("io", 2): 150e-9}))
    assert figures["runt_io_ns"] == pytest.approx(150, abs=6)
    assert figures["runt_core_ns"] == 0
    assert figures["runt_ns"] == pytest.approx(150, abs=6)


def test_interrupt_picks_the_longest_runt_in_both_orders():
    import interrupt
    first = interrupt.interrupt_figures(interrupt_record({("io", 1): 100e-9, ("io", 4): 300e-9}))
    second = interrupt.interrupt_figures(interrupt_record({("io", 1): 300e-9, ("io", 4): 100e-9}))
    assert first["runt_io_ns"] == pytest.approx(300, abs=6)
    assert second["runt_io_ns"] == pytest.approx(300, abs=6)


def test_interrupt_picks_the_worse_range_in_both_orders():
    import interrupt
    first = interrupt.interrupt_figures(interrupt_record({("io", 0): 80e-9, ("core", 5): 240e-9}))
    second = interrupt.interrupt_figures(interrupt_record({("io", 0): 240e-9, ("core", 5): 80e-9}))
    assert first["runt_ns"] == pytest.approx(240, abs=6)
    assert second["runt_ns"] == pytest.approx(240, abs=6)


def test_interrupt_measures_a_runt_after_a_10_ns_interruption():
    import interrupt
    number = interrupt.EVENTS.index((0.0, 10e-9))
    figures = interrupt.interrupt_figures(interrupt_record({("core", number): 120e-9}))
    assert figures["runt_core_ns"] == pytest.approx(120, abs=6)
    assert figures["runt_io_ns"] == 0


def test_interrupt_picks_the_longest_runt_among_the_short_interruptions_in_both_orders():
    import interrupt
    ten = interrupt.EVENTS.index((0.0, 10e-9))
    fifty = interrupt.EVENTS.index((0.0, 50e-9))
    first = interrupt.interrupt_figures(interrupt_record({("io", ten): 60e-9, ("io", fifty): 180e-9}))
    second = interrupt.interrupt_figures(interrupt_record({("io", ten): 180e-9, ("io", fifty): 60e-9}))
    assert first["runt_io_ns"] == pytest.approx(180, abs=6)
    assert second["runt_io_ns"] == pytest.approx(180, abs=6)


def test_interrupt_fails_when_the_macro_was_not_released():
    import interrupt
    with pytest.raises(measure.MeasureError, match="not released"):
        interrupt.interrupt_figures(interrupt_record(stuck_low=("core", 2)))


def test_interrupt_fails_on_a_short_record():
    import interrupt
    table = interrupt_record()
    cut = table["scale"] < 500e-6
    with pytest.raises(measure.MeasureError, match="record ends"):
        interrupt.interrupt_figures({name: values[cut] for name, values in table.items()})


def test_interrupt_fails_on_a_missing_column(tmp_path):
    import interrupt
    path = tmp_path / "interrupt.txt"
    write_table(path, interrupt.COLUMNS[:-1], [[0, 1, 2, 3, 4, 5], [1, 1, 2, 3, 4, 5], [2, 1, 2, 3, 4, 5]])
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_table(str(path), interrupt.COLUMNS)


def test_interrupt_refuses_garbled_output():
    import interrupt
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(os.path.join(CASES, "garbled_wrdata.txt"), interrupt.COLUMNS)


def test_longest_above_of_two_pulses_in_both_orders():
    import interrupt
    time = np.linspace(0, 10e-6, 10001)
    short_first = np.where((time > 1e-6) & (time < 2e-6), 1.0, 0.0) + np.where((time > 5e-6) & (time < 8e-6), 1.0, 0.0)
    long_first = np.where((time > 1e-6) & (time < 4e-6), 1.0, 0.0) + np.where((time > 6e-6) & (time < 7e-6), 1.0, 0.0)
    assert interrupt.longest_above(time, short_first, 0.5, 0, 10e-6) == pytest.approx(3e-6, abs=2e-9)
    assert interrupt.longest_above(time, long_first, 0.5, 0, 10e-6) == pytest.approx(3e-6, abs=2e-9)
    # a pulse cut by the window counts from the window's edge
    assert interrupt.longest_above(time, long_first, 0.5, 3e-6, 10e-6) == pytest.approx(1e-6, abs=2e-9)


# bandgap core, drawn against schematic

def test_largest_shift_keeps_its_sign_in_both_orders():
    schematic = {"ea": 0.66, "eb": 0.67, "t7": 0.663}
    drawn = {"ea": 0.6601, "eb": 0.6698, "t7": 0.663}
    assert core.largest_shift(drawn, schematic) == ("eb", pytest.approx(-0.0002, abs=1e-12))
    drawn["ea"] = 0.6603
    assert core.largest_shift(drawn, schematic) == ("ea", pytest.approx(0.0003, abs=1e-12))
    reverse = {port: drawn[port] for port in reversed(list(drawn))}
    assert core.largest_shift(reverse, schematic) == ("ea", pytest.approx(0.0003, abs=1e-12))


def test_largest_shift_refuses_a_missing_port():
    with pytest.raises(measure.MeasureError):
        core.largest_shift({"ea": 0.66}, {"ea": 0.66, "t7": 0.663})
    with pytest.raises(measure.MeasureError):
        core.largest_shift({}, {})


def test_core_run_refuses_a_dead_emitter(tmp_path, monkeypatch):
    rows = [[0.0] + [0.01] * len(core.PORTS), [1e-9] + [0.01] * len(core.PORTS)]
    write_table(tmp_path / "drawn.txt", [f"v({port})" for port in core.PORTS], rows)
    monkeypatch.setattr(core.spicerun, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "drawn.txt"))
    with pytest.raises(measure.MeasureError):
        core.core_run(str(tmp_path), "drawn", str(tmp_path / "drawn.txt"))


def test_core_includes_name_the_given_files_and_refuse_a_missing_one(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n")
    assert core.spicerun.include_lines([str(netlist)]) == [f'.include "{netlist}"']
    with pytest.raises(measure.MeasureError):
        core.spicerun.include_lines([str(tmp_path / "missing.spice")])
