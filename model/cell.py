"""Banba cell solved on the pnp and resistor values of block runs"""

import numpy as np

BISECTIONS = 60
# bracket of the Q2 emitter current
Q2_LOW, Q2_HIGH = 1e-9, 1e-4


class Junction:
    """V_BE of a pnp unit against its emitter current at one temperature, from a block run.

    Between the swept currents V_BE is interpolated in ln(I); outside them the end slopes are
    extended, which holds for the few tens of per cent that a bisection step can leave the sweep.
    """

    def __init__(self, currents, voltages):
        self.log_current = np.log(np.asarray(currents, dtype=float))
        self.voltage = np.asarray(voltages, dtype=float)
        if len(self.log_current) < 2 or len(self.log_current) != len(self.voltage):
            raise ValueError("a junction needs at least two (current, V_BE) points of equal count")
        if not (np.all(np.diff(self.log_current) > 0) and np.all(np.diff(self.voltage) > 0)):
            raise ValueError("V_BE must rise with current")

    def vbe(self, current):
        return _extend(np.log(current), self.log_current, self.voltage)

    def current(self, vbe):
        return np.exp(_extend(vbe, self.voltage, self.log_current))


def _extend(x, xs, ys):
    """np.interp with the end segments extended."""
    x = np.asarray(x, dtype=float)
    y = np.interp(x, xs, ys)
    low_slope = (ys[1] - ys[0]) / (xs[1] - xs[0])
    high_slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    y = np.where(x < xs[0], ys[0] + (x - xs[0]) * low_slope, y)
    return np.where(x > xs[-1], ys[-1] + (x - xs[-1]) * high_slope, y)


def solve(q1, q2, r2a, r2b, r3, r_above, r_tap, ratio_m2, ratio_m3, offset, q2_shift=0.0):
    """VREF and the branch currents of the Banba cell.

    q1 and q2 are the Junctions of Q1 and of the eight Q2 units in parallel. The amplifier
    holds tsel at ea + offset, M2 and M3 copy M1's current by ratio_m2 and ratio_m3, and the
    tap splits the string into r_above (eb to tsel) and r_tap (tsel to e2). The unknown is
    the Q2 current x:

        V_e2 = V_BE2(x) - q2_shift,  V_tsel = V_e2 + x r_T,  V_ea = V_tsel - offset
        I1 = I_Q1(V_ea) + V_ea / R2a,  I2 = (V_tsel + x r_above) / R2b + x = ratio_m2 I1

    Every argument may be an array, and the result has their broadcast shape.
    """
    arrays = np.broadcast_arrays(r2a, r2b, r3, r_above, r_tap, ratio_m2, ratio_m3, offset, q2_shift)
    r2a, r2b, r3, r_above, r_tap, ratio_m2, ratio_m3, offset, q2_shift = [np.asarray(a, dtype=float) for a in arrays]

    def mismatch(x):
        v_tsel = q2.vbe(x) - q2_shift + x * r_tap
        v_ea = v_tsel - offset
        i1 = q1.current(v_ea) + v_ea / r2a
        i2 = (v_tsel + x * r_above) / r2b + x
        return i2 - ratio_m2 * i1, i1, v_ea

    # bisect in ln(x): the residual is positive below the operating point and negative above
    low = np.full(r2a.shape, np.log(Q2_LOW))
    high = np.full(r2a.shape, np.log(Q2_HIGH))
    if np.any(mismatch(np.exp(low))[0] <= 0) or np.any(mismatch(np.exp(high))[0] >= 0):
        raise ValueError("the cell has no operating point between 1 nA and 100 uA of Q2 current")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        above = mismatch(np.exp(middle))[0] > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    x = np.exp(0.5 * (low + high))
    _, i1, v_ea = mismatch(x)
    return {"vref": ratio_m3 * i1 * r3, "i1": i1, "i_q2": x, "v_ea": v_ea}
