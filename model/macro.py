"""Trip of the macro from its block runs, with trim and mismatch"""

import numpy as np

from model import cell, reference

TARGET = 2.70
TRIM_C = 27
CODES = 16
DEFAULT_CODE = 8
AREA_RATIO = 8


class ParameterError(Exception):
    """A block-run parameter set that the model cannot use."""


def _need(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ParameterError(f"{where} has no {key}")
    return mapping[key]


def _vector(mapping, key, where, length=None):
    values = np.asarray(_need(mapping, key, where), dtype=float)
    if values.ndim < 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ParameterError(f"{where}.{key} is not a list of finite numbers")
    if length is not None and values.shape[-1] != length:
        raise ParameterError(f"{where}.{key} has {values.shape[-1]} values, not {length}")
    return values


def _quadratic(temps, values, grid):
    """values at three temperatures carried onto grid by the parabola through them."""
    coefficients = np.polyfit(np.asarray(temps, dtype=float), np.asarray(values, dtype=float), len(temps) - 1)
    return np.polyval(coefficients, np.asarray(grid, dtype=float))


class Macro:
    """The VDDIO and core-range trips of one corner, from the parameters of its block runs."""

    SOURCES = ("amplifier offset", "mirror M2/M1", "mirror M3/M1", "pnp delta-VBE", "R2a", "R2b", "R3",
               "string", "comparator", "divider")

    def __init__(self, parameters):
        self.parameters = parameters
        try:
            self._read(parameters)
        except (TypeError, ValueError) as error:
            raise ParameterError(f"block-run parameters: {error}") from None

    def _read(self, p):
        self.temps = _vector(p, "temperatures_c", "parameters")
        count = len(self.temps)
        if TRIM_C not in self.temps:
            raise ParameterError(f"parameters.temperatures_c lacks the trim temperature {TRIM_C} C")
        self.trim_index = int(np.nonzero(self.temps == TRIM_C)[0][0])

        pnp = _need(p, "pnp", "parameters")
        currents = _vector(pnp, "currents_a", "pnp")
        one = _vector(pnp, "vbe_one_v", "pnp", len(currents))
        eight = _vector(pnp, "vbe_eight_v", "pnp", len(currents))
        if one.shape != (count, len(currents)) or eight.shape != one.shape:
            raise ParameterError("pnp tables are not one row of V_BE per temperature")
        self.q1 = [cell.Junction(currents, row) for row in one]
        self.q2 = [cell.Junction(currents, row) for row in eight]

        core = _need(p, "core", "parameters")
        self.r2a = _vector(core, "r2a", "core", count)
        self.r2b = _vector(core, "r2b", "core", count)
        self.r3 = _vector(core, "r3", "core", count)
        self.r_above = _vector(core, "r_above", "core", count)
        self.r_tap = _vector(core, "r_tap", "core", count)
        if self.r_tap.shape != (CODES, count) or self.r_above.shape != (CODES, count):
            raise ParameterError("core string tables are not one row a code")

        amp = _need(p, "amp", "parameters")
        amp_temps = _vector(amp, "temperatures_c", "amp")
        self.amp = {}
        for rail in ("io", "core"):
            rows = _need(amp, rail, "amp")
            self.amp[rail] = {key: _quadratic(amp_temps, _vector(rows, key, f"amp.{rail}", len(amp_temps)), self.temps)
                              for key in ("offset_v", "ratio_m2_m1", "ratio_m3_m1")}

        comparator = _need(p, "comparator", "parameters")
        comparator_temps = _vector(comparator, "temperatures_c", "comparator")
        self.comparator = {rail: _quadratic(comparator_temps,
                                            _vector(comparator, f"{rail}_offset_v", "comparator", len(comparator_temps)),
                                            self.temps) for rail in ("io", "core")}

        divider = _need(p, "divider", "parameters")
        self.ratio = {rail: _vector(divider, rail, "divider", count) for rail in ("io", "core")}

        lag = _need(p, "lag", "parameters")
        lag_temps = _vector(lag, "temperatures_c", "lag")
        self.lag = _quadratic(lag_temps, _vector(lag, "io_v", "lag", len(lag_temps)), self.temps)

        sigma = _need(p, "sigma", "parameters")
        self.sigma = {key: float(_vector(sigma, key, "sigma")[0]) for key in
                      ("offset_v", "ratio_m2_m1", "ratio_m3_m1", "delta_vbe_v", "r2a", "r2b", "r3", "r_tap",
                       "comparator_io_v", "comparator_core_v", "divider_io", "divider_core")}
        if any(value < 0 for value in self.sigma.values()):
            raise ParameterError("a mismatch sigma is negative")

    # single part

    def vref(self, index, code, rail="io", errors=None):
        """VREF at temperature index and code (one, or one a part), with the amplifier at the rail's supply."""
        e = errors or {}
        amp = self.amp[rail]
        code = np.asarray(code)
        result = cell.solve(self.q1[index], self.q2[index],
                            self.r2a[index] * (1 + e.get("r2a", 0.0)),
                            self.r2b[index] * (1 + e.get("r2b", 0.0)),
                            self.r3[index] * (1 + e.get("r3", 0.0)),
                            self.r_above[code, index] * (1 + e.get("r_tap", 0.0)),
                            self.r_tap[code, index] * (1 + e.get("r_tap", 0.0)),
                            amp["ratio_m2_m1"][index] * (1 + e.get("ratio_m2_m1", 0.0)),
                            amp["ratio_m3_m1"][index] * (1 + e.get("ratio_m3_m1", 0.0)),
                            amp["offset_v"][index] + e.get("offset_v", 0.0),
                            # a delta-VBE error lowers Q2's V_BE, as a larger Q2 would
                            q2_shift=e.get("delta_vbe_v", 0.0))
        return result["vref"]

    def trip(self, index, code, rail="io", errors=None, ramp=True):
        """The falling trip of the watched rail (DC, or on the 1 mV/us ramp)."""
        e = errors or {}
        offset = self.comparator[rail][index] + e.get(f"comparator_{rail}_v", 0.0)
        ratio = self.ratio[rail][index] * (1 + e.get(f"divider_{rail}", 0.0))
        lag = self.lag[index] if ramp else 0.0
        return reference.trip(self.vref(index, code, rail, errors), offset, ratio, lag)

    def trim(self, errors=None):
        """The code whose DC trip at 27 C lies nearest 2.70 V (ties to the lower code), and every code's trip."""
        trips = np.array([self.trip(self.trim_index, code, "io", errors, ramp=False) for code in range(CODES)])
        distance = np.round(np.abs(trips - TARGET), 9)
        return np.argmin(distance, axis=0), trips

    def trimmed(self, rail="io", errors=None):
        """Ramp trips of each part at its trimmed code, one row a temperature."""
        codes, _ = self.trim(errors)
        return np.array([self.trip(index, codes, rail, errors) for index in range(len(self.temps))])

    # mismatch

    def draws(self, count, seed, only=None):
        """count mismatch draws of every source, or of the sources named in only."""
        generator = np.random.default_rng(seed)
        names = {"amplifier offset": ["offset_v"], "mirror M2/M1": ["ratio_m2_m1"], "mirror M3/M1": ["ratio_m3_m1"],
                 "pnp delta-VBE": ["delta_vbe_v"], "R2a": ["r2a"], "R2b": ["r2b"], "R3": ["r3"], "string": ["r_tap"],
                 "comparator": ["comparator_io_v", "comparator_core_v"], "divider": ["divider_io", "divider_core"]}
        errors = {}
        for source, keys in names.items():
            for key in keys:
                values = generator.standard_normal(count) * self.sigma[key]
                errors[key] = values if only is None or source in only else np.zeros(count)
        return errors


def drift(trips, trim_index):
    """The largest excursion of each part's trimmed trip from its value at the trim temperature.

    trips holds one row a temperature and one column a part; the result keeps the sign.
    """
    trips = np.asarray(trips, dtype=float)
    excursion = trips - trips[trim_index]
    worst = np.argmax(np.abs(excursion), axis=0)
    return excursion[worst, np.arange(trips.shape[1])]


def three_sigma_bound(values):
    """The 99.73 % point of |values|, which is three sigma for a normal spread of either sign."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.size < 100:
        raise ValueError(f"{values.size} draws are too few for a three-sigma point")
    return float(np.quantile(values, 0.9973))
