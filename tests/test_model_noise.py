"""Trip noise estimate tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
import model_noise  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
# the grid of the benches, 20 points a decade from 1 Hz to 10 MHz
GRID = np.logspace(0, 7, 141)


# integration over the band

def test_white_density_integrates_to_s_times_b():
    print("white density over an edge between grid points")
    density = np.full_like(GRID, 4e-14)
    rms = model_noise.band_rms(GRID, density, 1.0, 4232.0)
    assert rms == pytest.approx(math.sqrt(4e-14 * (4232.0 - 1.0)), rel=1e-9)
    assert rms != pytest.approx(math.sqrt(2 * 4e-14 * 4232.0), rel=0.05)


def test_white_density_over_a_wide_band():
    print("white density from 1 Hz to 1 MHz")
    density = np.full_like(GRID, 1e-16)
    assert model_noise.band_rms(GRID, density, 1.0, 1e6) == pytest.approx(math.sqrt(1e-16 * (1e6 - 1)), rel=1e-9)


def test_flicker_density_gives_the_log_form():
    print("1/f density from 1 Hz to 3 kHz")
    corner = 2e-9
    density = corner / GRID
    power = model_noise.band_power(GRID, density, 1.0, 3000.0)
    assert power == pytest.approx(corner * math.log(3000.0), rel=1e-9)


def test_flicker_and_white_add_in_the_band():
    print("1/f plus white density")
    density = 1e-10 / GRID + 1e-14
    expected = 1e-10 * math.log(5e3) + 1e-14 * (5e3 - 1)
    assert model_noise.band_power(GRID, density, 1.0, 5e3) == pytest.approx(expected, rel=1e-3)


def test_band_outside_the_sweep_fails():
    print("band beyond the sweep")
    with pytest.raises(measure.MeasureError, match="leaves the sweep"):
        model_noise.band_rms(GRID, np.full_like(GRID, 1e-16), 1.0, 2e7)


def test_zero_density_fails():
    print("zero density in the band")
    density = np.full_like(GRID, 1e-16)
    density[20] = 0.0
    with pytest.raises(measure.MeasureError, match="not positive"):
        model_noise.band_rms(GRID, density, 1.0, 1e3)


def test_nan_density_fails():
    print("nan density in the band")
    density = np.full_like(GRID, 1e-16)
    density[20] = float("nan")
    with pytest.raises(measure.MeasureError, match="nan"):
        model_noise.band_rms(GRID, density, 1.0, 1e3)


# sums and referral

def test_densities_add_in_quadrature():
    print("two white densities summed as powers")
    first = np.full_like(GRID, 9e-14)
    second = np.full_like(GRID, 16e-14)
    total = model_noise.quadrature(first, second)
    rms = model_noise.band_rms(GRID, total, 1.0, 1e3)
    assert rms == pytest.approx(math.sqrt(25e-14 * (1e3 - 1)), rel=1e-9)
    amplitude = math.sqrt(9e-14 * (1e3 - 1)) + math.sqrt(16e-14 * (1e3 - 1))
    assert rms < 0.75 * amplitude


def test_quadrature_rejects_different_grids():
    print("densities on different grids")
    with pytest.raises(measure.MeasureError, match="different grids"):
        model_noise.quadrature(np.ones(3), np.ones(4))


def test_rail_referral_divides_by_the_ratio():
    print("input rms referred to the rail")
    assert model_noise.rail_rms(138e-6, 0.27778) == pytest.approx(138e-6 / 0.27778, rel=1e-12)
    assert model_noise.rail_rms(138e-6, 0.27778) > 138e-6


def test_rail_referral_rejects_a_bad_ratio():
    print("divider ratio outside 0 to 1")
    with pytest.raises(measure.MeasureError, match="ratio"):
        model_noise.rail_rms(1e-4, 3.6)


# bandwidth and spot values

def test_bandwidth_of_a_single_pole():
    print("-3 dB point of a single pole at 4.2 kHz")
    gain = 5e8 / np.sqrt(1 + (GRID / 4200.0) ** 2)
    assert model_noise.bandwidth(GRID, gain) == pytest.approx(4200.0, rel=0.01)


def test_bandwidth_without_a_roll_off_fails():
    print("gain that never falls")
    with pytest.raises(measure.MeasureError, match="does not fall"):
        model_noise.bandwidth(GRID, np.full_like(GRID, 10.0))


def test_spot_density_at_1khz():
    print("density at 1 kHz")
    assert model_noise.spot(GRID, 1e-9 / GRID, 1e3) == pytest.approx(1e-12, rel=1e-9)


def test_thermal_noise_of_a_resistor():
    print("4kT at 27 C")
    assert model_noise.thermal(27.0) * 24e3 == pytest.approx(3.978e-16, rel=1e-3)


# ngspice output

def test_missing_noise_output_fails(tmp_path):
    print("no wrdata file")
    with pytest.raises(measure.MeasureError, match="bandgap_io: .*no ngspice output"):
        model_noise.noise_table(str(tmp_path / "absent.txt"), ["onoise_spectrum"], "bandgap_io")


def test_garbled_noise_output_fails():
    print("garbled wrdata file")
    with pytest.raises(measure.MeasureError, match="not a number"):
        model_noise.noise_table(os.path.join(CASES, "noise_garbled.txt"), ["onoise_spectrum", "inoise_spectrum"],
                                "bandgap_io")


def test_nan_noise_output_fails():
    print("nan in a wrdata file")
    with pytest.raises(measure.MeasureError, match="nan"):
        model_noise.noise_table(os.path.join(CASES, "noise_nan.txt"), ["onoise_spectrum", "inoise_spectrum"],
                                "bandgap_io")


def test_negative_noise_output_fails():
    print("negative total density")
    switch = "onoise.m.xbg.xtrim.xs0_8.msky130_fd_pr__nfet_g5v0d10v5.id"
    with pytest.raises(measure.MeasureError, match="onoise_spectrum is negative at 1.12"):
        model_noise.noise_table(os.path.join(CASES, "noise_negative.txt"), ["onoise_spectrum", switch],
                                "bandgap_io", signed=[switch])


def test_negative_switch_term_fails_unless_replaced():
    print("negative channel term of a switch")
    switch = "onoise.m.xbg.xtrim.xs0_8.msky130_fd_pr__nfet_g5v0d10v5.id"
    with pytest.raises(measure.MeasureError, match="xs0_8.*negative"):
        model_noise.noise_table(os.path.join(CASES, "noise_negative.txt"), ["inoise_spectrum", switch], "bandgap_io")
    table = model_noise.noise_table(os.path.join(CASES, "noise_negative.txt"), ["inoise_spectrum", switch],
                                    "bandgap_io", signed=[switch])
    assert table[switch][0] < 0


def test_missing_noise_column_fails():
    print("wrdata file without a device column")
    with pytest.raises(measure.MeasureError, match="no column"):
        model_noise.noise_table(os.path.join(CASES, "noise_negative.txt"), ["onoise.m.xcmp.xmio.id"], "comparator_io")


def test_garbled_operating_point_fails():
    print("garbled op value")
    with open(os.path.join(CASES, "noise_op_garbled.txt")) as handle:
        text = handle.read()
    with pytest.raises(measure.MeasureError, match="not a number"):
        model_noise.printed(text)


def test_nan_operating_point_fails():
    print("nan op value")
    with open(os.path.join(CASES, "noise_op_nan.txt")) as handle:
        values = model_noise.printed(handle.read())
    device = "@m.xbg.xtrim.xs0_8.msky130_fd_pr__nfet_g5v0d10v5"
    with pytest.raises(measure.MeasureError, match="is nan"):
        model_noise.lookup(values, f"{device}[gds]", "bandgap_io")
    with pytest.raises(measure.MeasureError, match="has no"):
        model_noise.lookup(values, f"{device}[vds]", "bandgap_io")


def test_aborted_analysis_fails():
    print("aborted noise analysis")
    with pytest.raises(measure.MeasureError, match="aborted"):
        model_noise.check_log("Warning: Noise input source vsup has no AC value\nnoise simulation(s) aborted\n",
                              "bandgap_io")


# switches

def test_trim_path_switches_are_found_in_the_cells():
    print("nfets of the bandgap, flattened")
    texts = []
    for name in ("bandgap_trim", "bandgap_amp", "bandgap_startup", "bandgap"):
        with open(os.path.join(ROOT, "cells", f"{name}.spice")) as handle:
            texts.append(handle.read())
    library = model_noise.subcircuits(texts)
    cards = model_noise.card_words("xbg vddio 0 trim0 trim1 trim2 trim3 vref pbias bandgap")
    found = {device: (drain, source) for device, drain, source in model_noise.nfets(cards, library)}
    assert found["m.xbg.xtrim.xs0_8.msky130_fd_pr__nfet_g5v0d10v5"] == ("xbg.t8", "xbg.xtrim.a4")
    assert found["m.xbg.xtrim.xs3_1.msky130_fd_pr__nfet_g5v0d10v5"] == ("xbg.xtrim.c1", "xbg.tsel")
    assert found["m.xbg.xstart.xan.msky130_fd_pr__nfet_g5v0d10v5"] == ("xbg.xstart.armed_n", "0")


def test_switch_list_takes_only_fully_on_nfets():
    print("fully-on switches from op values")
    values = {
        "on": {"vgs": 2.0, "vds": 1e-8, "vth": 1.0, "gds": 1e-4},
        "conducting": {"vgs": 2.0, "vds": 0.2, "vth": 1.0, "gds": 1e-5},
        "off": {"vgs": 0.0, "vds": 1e-8, "vth": 1.0, "gds": 1e-12},
    }
    assert model_noise.switch_list(values) == ["on"]


def test_klu_solver_fails():
    print("KLU in the log")
    with pytest.raises(measure.MeasureError, match="KLU"):
        model_noise.check_log("Using KLU as Direct Linear Solver\n", "divider_io")


# runs on canned ngspice output

SWITCH = "m.xsw.msky130_fd_pr__nfet_g5v0d10v5"
SWITCH_BODY = """
vsup rail 0 dc 2.7 ac 1
rtop rail out 100k
xsw out on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
"""


def canned_deck(total, channel, transfer, gds=1e-4):
    """A stand-in for spicerun.run_deck that writes the files ngspice would write."""

    def run_deck(folder, name, title, body, control, includes=None):
        if name == "part":
            with open(os.path.join(folder, "part_op.txt"), "w") as handle:
                handle.write("part operating point\nv(out) = 1.0e-08\n")
                for key, value in (("vgs", 2.7), ("vds", 1e-8), ("vth", 0.8), ("gds", gds)):
                    handle.write(f"@{SWITCH}[{key}] = {value:e}\n")
            with open(os.path.join(folder, "part.txt"), "w") as handle:
                handle.write(f" frequency onoise_spectrum inoise_spectrum onoise.{SWITCH}.id\n")
                for point in GRID:
                    handle.write(f" {point:e} {total:e} {total:e} {channel}\n")
        elif name == "part_switch":
            with open(os.path.join(folder, "part_switch0.txt"), "w") as handle:
                handle.write(" frequency transfer0\n")
                for point in GRID:
                    handle.write(f" {point:e} {transfer:e}\n")
        else:
            raise AssertionError(f"unexpected deck {name}")
        return ""

    return run_deck


def test_switch_channel_noise_is_replaced_by_4ktgds(tmp_path, monkeypatch):
    print("negative channel term of a fully-on switch replaced")
    monkeypatch.setattr(model_noise.spicerun, "run_deck", canned_deck(1e-15, "-2.0e-16", 1e-2))
    part = model_noise.Part("part", "canned", SWITCH_BODY, "out", "vsup", prints=["v(out)"])
    result = model_noise.run_part(str(tmp_path), part, 27.0, {})
    expected = 1e-15 + 2e-16 + model_noise.thermal(27.0) * 1e-4 * 1e-2
    assert result["output"] == pytest.approx(np.full_like(GRID, expected), rel=1e-6)
    assert result["switches"][0]["device"] == SWITCH


def test_nan_switch_term_fails(tmp_path, monkeypatch):
    print("nan channel term of a fully-on switch")
    monkeypatch.setattr(model_noise.spicerun, "run_deck", canned_deck(1e-15, "nan", 1e-2))
    part = model_noise.Part("part", "canned", SWITCH_BODY, "out", "vsup", prints=["v(out)"])
    with pytest.raises(measure.MeasureError, match="part: .*nan"):
        model_noise.run_part(str(tmp_path), part, 27.0, {})


def test_negative_total_fails_before_the_correction(tmp_path, monkeypatch):
    print("negative total density")
    monkeypatch.setattr(model_noise.spicerun, "run_deck", canned_deck(-1e-15, "-2.0e-16", 1e-2))
    part = model_noise.Part("part", "canned", SWITCH_BODY, "out", "vsup", prints=["v(out)"])
    with pytest.raises(measure.MeasureError, match="onoise_spectrum is negative"):
        model_noise.run_part(str(tmp_path), part, 27.0, {})


def test_resistor_off_4ktr_fails(tmp_path, monkeypatch):
    print("poly resistor with half its thermal noise")
    resistance = 24e3

    def half_noise(folder, part, temp, library):
        density = 0.5 * model_noise.thermal(temp) * resistance
        return {"frequency": GRID, "output": np.full_like(GRID, density), "values": {"v(top)": resistance * 1e-6}}

    monkeypatch.setattr(model_noise, "run_part", half_noise)
    with pytest.raises(measure.MeasureError, match="res_high_po_1p41 makes .* from 4kTR"):
        model_noise.resistor_check(str(tmp_path), 27.0, {})


def test_resistor_at_4ktr_passes(tmp_path, monkeypatch):
    print("poly resistor at 4kTR")
    resistance = 24e3

    def full_noise(folder, part, temp, library):
        density = model_noise.thermal(temp) * resistance
        return {"frequency": GRID, "output": np.full_like(GRID, density), "values": {"v(top)": resistance * 1e-6}}

    monkeypatch.setattr(model_noise, "run_part", full_noise)
    assert model_noise.resistor_check(str(tmp_path), -40.0, {}) == pytest.approx(1.0, rel=1e-9)
