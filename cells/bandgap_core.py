#!/usr/bin/env python3
"""Bandgap core tap generator

Solves the Banba cell at 27 C for equal trip steps and writes
bandgap_core.spice beside this script.
"""
import math
import pathlib

# Physical constants and temperature
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THERMAL_VOLTAGE = BOLTZMANN * 300.15 / CHARGE

# Emitter current of one pnp_05v5_W3p40L3p40 unit at 27 C, typical corner.
# Two exponentials fitted to a DC sweep of the kit's model from 10 nA to 2 uA
# (collector term and base recombination term), within 0.1 % of the model.
IS_MAIN, N_MAIN = 5.1612e-18, 1.011
IS_RECOMBINATION, N_RECOMBINATION = 2.2250e-15, 1.96

# res_high_po at 27 C, typical corner, from the kit's scalable model: one head of
# 345.83 ohm um over (W_eff + 0.156), and a body of 325 ohm/sq over L + 0.247 at
# W_eff, scaled by the body's temperature coefficients from 30 C to 27 C
HEAD_OHM_UM = 345.8312
SHEET = 325.0
BODY_AT_27C = 1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2

# Geometries
TAP_DEVICE, TAP_WIDTH = "sky130_fd_pr__res_high_po_5p73", 5.73
UNIT_DEVICE, UNIT_WIDTH = "sky130_fd_pr__res_high_po_1p41", 1.41

# Unit counts. R2b has one unit fewer than R2a, 2 % low, which is the start direction
# out of the dead zone.
UNIT = 24.0e3
R2A_UNITS = 50
R2B_UNITS = 49
R3_UNITS = 29
BOTTOM_UNITS = 4        # string below the lowest tap segment
R_TOP = 2.0e3           # eb to t0, keeps eb and t0 separate nets

Q2_UNITS = 8
VREF_MID = 0.750        # VREF at code 7.5, 2.70 V trip on the VDDIO range
TAP_RATIO = 0.2778      # divider_io ratio
TRIP_STEP = 21.67e-3    # trip step a code

# Corrections fitted to the simulated cell at tt, 27 C, 3.3 V (benches/blocks/bandgap_codes.sp).
# The mirror's drain-voltage error and the amplifier's systematic offset are missing from the
# model above, so the model is solved for a VREF that is VREF_FIT high and a step that is
# STEP_FIT long.
VREF_FIT = 1.000311
STEP_FIT = 1.00396
CODES = 16


def effective_width(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0.0)


def resistance(width, length):
    w_eff = effective_width(width)
    return HEAD_OHM_UM / (w_eff + 0.1558) + SHEET * BODY_AT_27C * (length + 0.247) / w_eff


def length(width, value):
    w_eff = effective_width(width)
    head = HEAD_OHM_UM / (w_eff + 0.1558)
    return (value - head) * w_eff / (SHEET * BODY_AT_27C) - 0.247


def emitter_current(voltage):
    return (IS_MAIN * math.exp(voltage / (N_MAIN * THERMAL_VOLTAGE))
            + IS_RECOMBINATION * math.exp(voltage / (N_RECOMBINATION * THERMAL_VOLTAGE)))


def bisect(function, low, high, tolerance=1e-15, steps=200):
    f_low = function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if high - low <= tolerance * max(abs(low), abs(high), 1e-30):
            break
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


class Cell:
    """Banba cell with its resistors built from units of unit_value."""

    def __init__(self, unit_value):
        self.unit = unit_value
        self.r2a = R2A_UNITS * unit_value
        self.r2b = R2B_UNITS * unit_value
        self.r3 = R3_UNITS * unit_value
        self.bottom = BOTTOM_UNITS * unit_value

    def branch_current(self, r_tap, r_string):
        """Mirror current with r_tap from the tap to e2 and r_string from eb to e2."""

        def q2_emitter(v_ea):
            return bisect(lambda v: v + r_tap * Q2_UNITS * emitter_current(v) - v_ea, 0.0, v_ea)

        def residual(v_ea):
            current_1 = emitter_current(v_ea) + v_ea / self.r2a
            v_e2 = q2_emitter(v_ea)
            string_current = Q2_UNITS * emitter_current(v_e2)
            current_2 = string_current + (v_e2 + string_current * r_string) / self.r2b
            return current_1 - current_2

        v_ea = bisect(residual, 0.3, 0.8)
        return emitter_current(v_ea) + v_ea / self.r2a

    def tap_for_current(self, current, r_string):
        """r_tap at which both branches carry current."""
        v_ea = bisect(lambda v: emitter_current(v) + v / self.r2a - current, 0.0, 1.0)

        def branch_2(v_e2):
            string_current = Q2_UNITS * emitter_current(v_e2)
            return string_current + (v_e2 + string_current * r_string) / self.r2b - current

        v_e2 = bisect(branch_2, 0.0, v_ea)
        return (v_ea - v_e2) / (Q2_UNITS * emitter_current(v_e2))

    def taps(self):
        step = TRIP_STEP * TAP_RATIO * STEP_FIT
        targets = [(VREF_MID * VREF_FIT + (code - 7.5) * step) / self.r3 for code in range(CODES)]
        r_string = 1.2 * self.bottom
        for _ in range(50):
            taps = [self.tap_for_current(target, r_string) for target in targets]
            r_string_new = taps[0] + R_TOP
            if abs(r_string_new - r_string) < 1e-6:
                break
            r_string = r_string_new
        return taps


def solve():
    cell = Cell(UNIT)
    return cell, cell.taps()


def resistor(name, node_0, node_1, device, width, value):
    return f"x{name} {node_0} {node_1} vss {device} l={length(width, value):.4f}"


def chain(name, node_0, node_1, units, value):
    nodes = [node_0] + [f"{name}_{k}" for k in range(1, units)] + [node_1]
    return [resistor(f"{name}_{k}", nodes[k], nodes[k + 1], UNIT_DEVICE, UNIT_WIDTH, value)
            for k in range(units)]


def netlist(cell, taps):
    tap_ports = " ".join(f"t{code}" for code in range(CODES))
    r_mid = 0.5 * (taps[7] + taps[8])
    current_mid = VREF_MID * VREF_FIT / cell.r3
    lines = [
        "* Bandgap core",
        f"* Generated by cells/bandgap_core.py, do not edit. Unit {cell.unit / 1e3:.4f} kOhm, "
        f"r_T at code 7.5 {r_mid / 1e3:.3f} kOhm, R2a {cell.r2a / 1e6:.4f} MOhm, "
        f"R2b {cell.r2b / 1e6:.4f} MOhm, R3 {cell.r3 / 1e6:.4f} MOhm, I {current_mid * 1e6:.4f} uA at 27 C.",
        f".subckt bandgap_core vss ea eb vrefraw {tap_ports}",
        "",
        "* Q1, one unit at the array centre",
        "xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40",
        "",
        "* Q2, eight units around Q1",
    ]
    for unit in range(Q2_UNITS):
        lines.append(f"xq2_{unit} vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40")

    lines += ["", f"* R2a, {R2A_UNITS} units"]
    lines += chain("r2a", "ea", "vss", R2A_UNITS, cell.unit)

    lines += ["", f"* R2b, {R2B_UNITS} units"]
    lines += chain("r2b", "eb", "vss", R2B_UNITS, cell.unit)

    lines += ["", "* PTAT string, 5.73 um tap segments solved for equal trip steps"]
    lines.append(resistor("rtop", "eb", "t0", TAP_DEVICE, TAP_WIDTH, R_TOP))
    for code in range(CODES - 1):
        lines.append(resistor(f"rs_{code}", f"t{code}", f"t{code + 1}", TAP_DEVICE, TAP_WIDTH,
                              taps[code] - taps[code + 1]))
    lines.append(resistor(f"rs_{CODES - 1}", f"t{CODES - 1}", "rb", TAP_DEVICE, TAP_WIDTH,
                          taps[CODES - 1] - cell.bottom))

    lines += ["", f"* string bottom, {BOTTOM_UNITS} units"]
    lines += chain("rb", "rb", "e2", BOTTOM_UNITS, cell.unit)

    lines += ["", f"* R3, {R3_UNITS} units"]
    lines += chain("r3", "vrefraw", "vss", R3_UNITS, cell.unit)

    lines += ["", ".ends", ""]
    return "\n".join(lines)


def poly_area(cell, taps):
    unit_area = UNIT_WIDTH * length(UNIT_WIDTH, cell.unit)
    units = R2A_UNITS + R2B_UNITS + R3_UNITS + BOTTOM_UNITS
    segments = [R_TOP] + [taps[code] - taps[code + 1] for code in range(CODES - 1)]
    segments.append(taps[CODES - 1] - cell.bottom)
    return units * unit_area + sum(TAP_WIDTH * length(TAP_WIDTH, value) for value in segments)


def main():
    print("bandgap_core.py: solving the unit value and taps")
    cell, taps = solve()
    r_string = taps[0] + R_TOP
    for code, r_tap in enumerate(taps):
        print(f"  code {code:2d}  r_T {r_tap / 1e3:9.4f} kOhm  "
              f"VREF {cell.r3 * cell.branch_current(r_tap, r_string) / VREF_FIT:.5f} V")
    print(f"  unit {cell.unit / 1e3:.4f} kOhm ({length(UNIT_WIDTH, cell.unit):.2f} um), "
          f"R3 {cell.r3 / 1e6:.5f} MOhm, poly area {poly_area(cell, taps):.0f} um2")
    target = pathlib.Path(__file__).with_name("bandgap_core.spice")
    target.write_text(netlist(cell, taps))
    print(f"bandgap_core.py: wrote {target}")


if __name__ == "__main__":
    main()
