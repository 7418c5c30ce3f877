"""Trim code search"""

import os

import measure
import spicerun

TARGET = 2.70
# design trips of codes 0000 and 1111, 7.5 steps of 21.65 mV either side of 2.70 V, the
# centres of the coarse sweeps
DESIGN_ENDS = {0: 2.538, 15: 2.862}
COARSE_HALF = 0.25
COARSE_STEP = 0.01
FINE_HALF = 0.008
FINE_STEP = 0.001
WIDE_HALF = 0.06
# a live reference on the sweep, well clear of the dead zone
VREF_LIVE = (0.6, 0.9)
SEARCH_TEMP = 27
CODES = range(16)


# trim straps from VDDIO through 1 kOhm, set by the parameters b0 to b3
STRAPS = """etrim0 set0 0 vddio 0 {b0}
rtrim0 trim0 set0 1k
etrim1 set1 0 vddio 0 {b1}
rtrim1 trim1 set1 1k
etrim2 set2 0 vddio 0 {b2}
rtrim2 trim2 set2 1k
etrim3 set3 0 vddio 0 {b3}
rtrim3 trim3 set3 1k
"""


def code_bits(code):
    """alterparam values for the four strap bits of a code."""
    return {f"b{bit}": (code >> bit) & 1 for bit in range(4)}


def macro_body(supply):
    """One macro with driven straps, and the given VDDIO source."""
    return f"""
.param b0=0 b1=0 b2=0 b3=1 sel=0 vstart=2.95 tlead=1u vtop=2.95 tend=61u vbot=2.85 tramp=60u cctop=1.70 ccbot=1.70
{supply}
rsup supply vddio 10
vcore core 0 dc {{cctop}} pwl(0 {{cctop}} {{tramp}} {{ccbot}})
rcore core vccd 10
erange rangeset 0 vddio 0 {{sel}}
rrange range rangeset 1k
{STRAPS}xdut vddio 0 vccd range trim0 trim1 trim2 trim3 rst_n maktrip
cload rst_n 0 1p
.save v(vddio) v(vccd) v(rst_n)
"""


def search_body():
    """The reference, divider_io and comparator of the macro, released, on a swept VDDIO.

    The whole macro has two DC solutions across its hysteresis band, because the
    deglitched output closes a positive loop through the divider's hysteresis switch,
    and the DC solver lands on either. With rail_low held at vss, as in the released
    state, the DC trip is where the comparator output falls.
    """
    return f"""
.param b0=0 b1=0 b2=0 b3=1
vsup vddio 0 dc 2.95
{STRAPS}rrange range 0 1k
xbg vddio 0 trim0 trim1 trim2 trim3 vref pbias bandgap
xdio vddio 0 tap_io 0 divider_io
xcmp vddio 0 pbias vref tap_io 0 range above comparator
.save v(vddio) v(above) v(vref)
"""


RAMP_SUPPLY = "vsup supply 0 dc {vstart} pwl(0 {vstart} {tlead} {vtop} {tend} {vbot})"


def setting(values, temp):
    """Control lines that set parameters, reload the circuit and set the temperature."""
    lines = [f"alterparam {name}={value}" for name, value in values.items()]
    return lines + ["reset", f"option temp={temp}"]


def dc_trip(table):
    """VDDIO where the comparator output falls through half of VDDIO on a falling DC sweep."""
    supply = table["v(vddio)"]
    low = [float(v) for v in table["v(vref)"] if not VREF_LIVE[0] <= v <= VREF_LIVE[1]]
    if low:
        raise measure.MeasureError(f"VREF leaves {VREF_LIVE[0]} to {VREF_LIVE[1]} V on the DC sweep ({low[0]:.4f} V)")
    above = table["v(above)"] - 0.5 * supply
    for i in range(len(above) - 1):
        if above[i] >= 0 > above[i + 1]:
            return float(supply[i] + (supply[i + 1] - supply[i]) * above[i] / (above[i] - above[i + 1]))
    raise measure.MeasureError("the comparator output never falls on the DC sweep")


def sweep_tables(folder, name, windows):
    """Records of falling DC sweeps of every code in windows {code: (start, stop, step)}, in one ngspice run."""
    control = []
    for code, (start, stop, step) in windows.items():
        control += setting(code_bits(code), SEARCH_TEMP)
        control.append(f"dc vsup {start:.4f} {stop:.4f} {-step:.4f}")
        control.append(f"wrdata {name}_{code}.txt v(vddio) v(above) v(vref)")
    spicerun.run_deck(folder, name, f"maktrip {name} sweep", search_body(), control)
    return {code: measure.read_table(os.path.join(folder, f"{name}_{code}.txt"), ["v(vddio)", "v(above)", "v(vref)"])
            for code in windows}


def sweep(folder, name, windows):
    """DC trips of the codes in windows, and the reasons of the codes without one."""
    trips, failed = {}, {}
    for code, table in sweep_tables(folder, name, windows).items():
        try:
            trips[code] = dc_trip(table)
        except measure.MeasureError as error:
            failed[code] = f"code {code:04b}: {error}"
    return trips, failed


def sweep_all(folder, name, windows):
    """DC trips of every code in windows; a code without a trip fails the search."""
    trips, failed = sweep(folder, name, windows)
    if failed:
        raise measure.MeasureError(next(iter(failed.values())))
    return trips


def window(centre, half, step):
    """A falling DC sweep from centre + half down to centre - half."""
    return (centre + half, centre - half, step)


def search(folder, every_code=True):
    """DC trips at 27 C and the code nearest 2.70 V.

    Coarse sweeps find the trips of codes 0000 and 1111; the taps give equal steps, so the
    codes between are predicted on the line through those two and swept finely around the
    prediction. every_code sweeps all 16 codes; otherwise only the codes predicted within
    1.5 steps of 2.70 V, among which the nearest must lie. A code whose trip falls outside its
    fine window is swept again over a wider one.
    """
    ends = sweep_all(folder, "coarse", {code: window(trip, COARSE_HALF, COARSE_STEP)
                                    for code, trip in DESIGN_ENDS.items()})
    step = (ends[15] - ends[0]) / 15
    if step <= 0:
        raise measure.MeasureError(f"code 1111 trips at {ends[15]:.4f} V, not above code 0000 at {ends[0]:.4f} V")
    predicted = {code: ends[0] + step * code for code in CODES}
    wanted = [code for code in CODES if every_code or abs(predicted[code] - TARGET) <= 1.5 * step]
    fine, missed = sweep(folder, "fine", {code: window(predicted[code], FINE_HALF, FINE_STEP) for code in wanted})
    if missed:
        fine.update(sweep_all(folder, "wide", {code: window(predicted[code], WIDE_HALF, FINE_STEP) for code in missed}))
    for code in wanted:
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
