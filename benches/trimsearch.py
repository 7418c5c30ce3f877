"""Trim code search"""

import os

import measure
import spicerun

TARGET = 2.70
COARSE = (3.2, 2.2, 0.01)
FINE_HALF = 0.02
FINE_STEP = 0.0005
SEARCH_TEMP = 27
CODES = range(16)


def code_bits(code):
    """alterparam values for the four strap bits of a code."""
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def macro_body(supply):
    """One macro with driven straps, and the given VDDIO source."""
    return f"""
.param b0=0 b1=0 b2=0 b3=1 sel=0 vtop=2.95 vbot=2.85 tramp=60u cctop=1.70 ccbot=1.70
{supply}
rsup supply vddio 10
vcore core 0 dc {{cctop}} pwl(0 {{cctop}} {{tramp}} {{ccbot}})
rcore core vccd 10
erange rangeset 0 vddio 0 {{sel}}
rrange range rangeset 1k
etrim0 set0 0 vddio 0 {{b0}}
rtrim0 trim0 set0 1k
etrim1 set1 0 vddio 0 {{b1}}
rtrim1 trim1 set1 1k
etrim2 set2 0 vddio 0 {{b2}}
rtrim2 trim2 set2 1k
etrim3 set3 0 vddio 0 {{b3}}
rtrim3 trim3 set3 1k
xdut vddio 0 vccd range trim0 trim1 trim2 trim3 rst_n maktrip
cload rst_n 0 1p
.save v(vddio) v(vccd) v(rst_n) v(xdut.rail_ok)
"""


RAMP_SUPPLY = "vsup supply 0 dc {vtop} pwl(0 {vtop} {tramp} {vbot})"


def setting(values, temp):
    """Control lines that set parameters, reload the circuit and set the temperature."""
    lines = [f"alterparam {name}={value}" for name, value in values.items()]
    return lines + ["reset", f"option temp={temp}"]


def dc_trip(table):
    """VDDIO where rail_ok falls through half of VDDIO on a falling DC sweep."""
    supply = table["v(vddio)"]
    ok = table["v(xdut.rail_ok)"] - 0.5 * supply
    for i in range(len(ok) - 1):
        if ok[i] >= 0 > ok[i + 1]:
            return float(supply[i] + (supply[i + 1] - supply[i]) * ok[i] / (ok[i] - ok[i + 1]))
    raise measure.MeasureError("rail_ok never falls on the DC sweep")


def sweep(folder, name, windows):
    """DC trips of every code in windows {code: (start, stop, step)} in one ngspice run."""
    control = []
    for code, (start, stop, step) in windows.items():
        control += setting(code_bits(code), SEARCH_TEMP)
        control.append(f"dc vsup {start:.4f} {stop:.4f} {-step:.4f}")
        control.append(f"wrdata {name}_{code}.txt v(vddio) v(xdut.rail_ok)")
    spicerun.run_deck(folder, name, f"maktrip {name} sweep", macro_body(RAMP_SUPPLY), control)
    trips = {}
    for code in windows:
        table = measure.read_table(os.path.join(folder, f"{name}_{code}.txt"), ["v(vddio)", "v(xdut.rail_ok)"])
        try:
            trips[code] = dc_trip(table)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"code {code:04b}: {error}") from None
    return trips


def search(folder):
    """DC trips of the 16 codes at 27 C, coarse then fine, and the code nearest 2.70 V."""
    coarse = sweep(folder, "coarse", {code: COARSE for code in CODES})
    fine = sweep(folder, "fine", {code: (trip + FINE_HALF, trip - FINE_HALF, FINE_STEP)
                                  for code, trip in coarse.items()})
    for code in CODES:
        print(f"code {code:04b}: DC trip {fine[code]:.4f} V", flush=True)
    return fine, measure.nearest_code(fine, TARGET)


def ramp_trip(table, what):
    """The watched rail where rst_n falls through half of VDDIO, from a released start."""
    time = table["scale"]
    supply = table["v(vddio)"]
    reset = table["v(rst_n)"]
    if reset[0] < 0.8 * supply[0]:
        raise measure.MeasureError(f"{what}: rst_n is not released at the ramp's start")
    return measure.first_crossing(time, reset, 0.5 * supply, "fall", what=f"rst_n on {what}")
