"""First-order bandgap equations and their error sources"""

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c):
    """kT/q at temp_c."""
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + ZERO_CELSIUS) / CHARGE


def delta_vbe(temp_c, area_ratio, current_ratio=1.0):
    """V_BE1 less V_BE2 of a pair whose larger device has area_ratio units.

    current_ratio is I_C1 over I_C2.
    """
    return thermal_voltage(temp_c) * np.log(area_ratio * current_ratio)


def ptat_current(delta, r):
    """The current that delta-V_BE drives through r."""
    return delta / r


# reference of the poster's form

def first_order_reference(v_be, delta, r, r_ptat, multiple):
    """V_ref = V_BE + multiple * (delta-V_BE / R) * R_PTAT."""
    return v_be + multiple * ptat_current(delta, r) * r_ptat


def banba_reference(v_be1, delta, r2, r_tap, r3):
    """Banba cell: VREF = R3 (V_BE1 / R2 + delta-V_BE / r_T)."""
    return r3 * (v_be1 / r2 + delta / r_tap)


def banba_as_first_order(r2, r_tap, r3):
    """The Banba cell written as scale * (V_BE + multiple * delta-V_BE / R * R_PTAT).

    It is a first-order reference with R = r_T, R_PTAT = R2 and a multiple of 1, scaled by R3/R2.
    Returns (scale, r, r_ptat, multiple).
    """
    return r3 / r2, r_tap, r2, 1.0


# error sources of a first-order reference, as shifts of V_ref

def resistor_mismatch_error(i_ptat, r_ptat, multiple, delta):
    """R_PTAT off its ratio to R by delta."""
    return multiple * i_ptat * r_ptat * delta


def resistor_tolerance_error(temp_c, area_ratio, r, r_ptat, multiple, delta):
    """R off its value by delta, R_PTAT unchanged: V_BE2 and I_PTAT both move."""
    v_t = thermal_voltage(temp_c)
    return -(v_t * delta + multiple * v_t * np.log(area_ratio) / r * r_ptat * delta)


def resistor_drift_error(temp_c, reference_c, first, second):
    """R(T) = R(T_r) (1 + A (T - T_r) + B (T - T_r)^2): the PTAT term cancels, V_BE moves."""
    step = np.asarray(temp_c, dtype=float) - reference_c
    return -thermal_voltage(temp_c) * np.log(1 + first * step + second * step ** 2)


def area_mismatch_error(temp_c, area_ratio, r, r_ptat, multiple, delta):
    """The area ratio C off by delta (C becomes C (1 + delta))."""
    v_t = thermal_voltage(temp_c)
    return v_t * delta / np.log(area_ratio) + multiple * v_t / r * r_ptat * delta


def untrimmed_error_shape(error_at_trim, temp_c, trim_c):
    """What a constant error E leaves after a PTAT trim at trim_c: E (1 - T / T_trim)."""
    absolute = np.asarray(temp_c, dtype=float) + ZERO_CELSIUS
    return error_at_trim * (1 - absolute / (trim_c + ZERO_CELSIUS))


# trip

def trip(vref, offset, ratio, lag=0.0):
    """The watched rail at which the tap falls through VREF plus the comparator offset, less the ramp lag."""
    return (vref + offset) / ratio - lag
