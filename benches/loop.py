"""Loop gain and phase margin"""

import math
import os

import numpy as np

import measure


def loop_figures(table):
    """DC loop gain, unity-gain frequency and phase margin from |T| and its unwrapped phase in degrees."""
    frequency = table["scale"]
    gain = table["gain"]
    phase = table["phase"]
    if gain[0] <= 1:
        raise measure.MeasureError(f"the loop gain starts at {gain[0]:.3g}, not above 1")
    if abs(phase[0]) > 20:
        raise measure.MeasureError(f"the loop phase starts at {phase[0]:.1f} degrees: the feedback is not negative")
    log_frequency = np.log10(frequency)
    crossing = measure.first_crossing(log_frequency, gain, 1.0, "fall", what="|T|")
    unity = 10 ** crossing
    margin = 180 + float(np.interp(crossing, log_frequency, phase))
    return {"dc_gain_db": 20 * math.log10(gain[0]), "unity_khz": unity / 1e3, "phase_margin_deg": margin}


def run():
    table = measure.read_table(os.path.join(measure.run_dir(), "loop.txt"), ["gain", "phase"])
    for name, value in loop_figures(table).items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
