"""Block runs of the error model"""

import os
import re

import numpy as np

import measure
import spicerun

PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PBIAS_USERS = ("xuse{k} vuse{k} pb{k} vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 "
               "as=3.48 ad=3.48 ps=24.58 pd=24.58\nvuse{k} vuse{k} 0 1.5\n")
MIRROR_STAND_IN = ("xbias{k} pb{k} pb{k} {supply} {supply} sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 "
                   "as=0.58 ad=0.58 ps=4.58 pd=4.58\nibias{k} pb{k} 0 1u\n")

TEMPERATURES = list(range(-40, 126))
AMP_TEMPERATURES = (-40, 27, 125)
SEARCH_TEMP = 27
IO_SUPPLY = 2.70
CORE_RAIL = 1.60
# emitter currents of the V_BE table, wide enough for every corner and code
CURRENTS = (0.05e-6, 3.0e-6, 0.05e-6)
# reverse bias that reads a resistor alone: the pnp emitters carry only leakage there
READ = 0.1
CODES = range(16)
# copies in one deck, each with its own mismatch draw
COPIES = 60
LOOP_COPIES = 30
# the solver's time grows faster than the count of comparators in a deck
COMPARATOR_COPIES = 30
RAMP_RATE = 1e3
# tap volts a volt of comparator output error in the bench servo, which pins the output near half the supply
SERVO_GAIN = 1.0
MISMATCH_ON = ".param MC_MM_SWITCH=1"
# inner nets of bandgap_amp, whose nominal voltages start every mismatch copy
AMP_NETS = ("m1", "m2", "m3", "cs", "d1", "ld1", "ld2", "n2")


def printed(text, names, what):
    """Values printed as 'name = number' in an ngspice log."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise measure.MeasureError(f"{what}: ngspice printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise measure.MeasureError(f"{what}: {name} is not a number ({match.group(1)})") from None
        if not np.isfinite(value):
            raise measure.MeasureError(f"{what}: {name} is {value}")
        found[name] = value
    return found


def operating_point(folder, name, title, body, expressions):
    """Values of the expressions {name: ngspice expression} at one operating point at 27 C."""
    control = [f"option temp={SEARCH_TEMP}", "op"]
    control += [f"let {key} = {expression}" for key, expression in expressions.items()]
    control.append("print " + " ".join(expressions))
    text = spicerun.run_deck(folder, name, title, body, control)
    return printed(text, list(expressions), name)


def table(folder, name, columns):
    return measure.read_table(os.path.join(folder, name), columns)


# pnp units

def pnp_body():
    units = "\n".join(f"xq8_{unit} 0 0 e8 {PNP}" for unit in range(8))
    return f"""
i1 0 n1 0.5u
vs1 n1 e1 0
xq1 0 0 e1 {PNP}
f8 0 e8 vs1 1
{units}
.save v(e1) v(e8)
"""


def pnp_run(folder):
    """V_BE of one unit and of eight units at the same total current, over current and temperature."""
    start, stop, step = CURRENTS
    control = []
    for temp in TEMPERATURES:
        control += [f"option temp={temp}", f"dc i1 {start} {stop} {step}", f"wrdata pnp_{temp}.txt v(e1) v(e8)"]
    spicerun.run_deck(folder, "pnp", "model pnp units", pnp_body(), control)
    currents, one, eight = None, [], []
    for temp in TEMPERATURES:
        data = table(folder, f"pnp_{temp}.txt", ["v(e1)", "v(e8)"])
        if currents is None:
            currents = data["scale"]
        elif len(data["scale"]) != len(currents) or np.max(np.abs(data["scale"] - currents)) > 1e-12:
            raise measure.MeasureError(f"pnp_{temp}.txt: the current sweep differs from the first temperature's")
        one.append(data["v(e1)"])
        eight.append(data["v(e8)"])
    one, eight = np.array(one), np.array(eight)
    if not np.all(np.diff(one, axis=1) > 0):
        raise measure.MeasureError("pnp: V_BE does not rise with current at every temperature")
    if not np.all(np.diff(one, axis=0) < 0):
        raise measure.MeasureError("pnp: V_BE does not fall with temperature at every current")
    return {"temperatures_c": TEMPERATURES, "currents_a": currents.tolist(),
            "vbe_one_v": one.tolist(), "vbe_eight_v": eight.tolist()}


def pnp_pair_mismatch(folder, current):
    """Delta-V_BE of the 1:8 pair in COPIES copies, each with its own draw."""
    lines = [MISMATCH_ON]
    for k in range(COPIES):
        units = "\n".join(f"xq8_{k}_{unit} 0 0 e8_{k} {PNP}" for unit in range(8))
        lines.append(f"i1_{k} 0 e1_{k} {current:.4e}\nxq1_{k} 0 0 e1_{k} {PNP}\ni8_{k} 0 e8_{k} {current:.4e}\n{units}")
    values = operating_point(folder, "pnp_pairs", "model pnp pairs under mismatch", "\n".join(lines),
                             {f"d{k}": f"v(e1_{k}) - v(e8_{k})" for k in range(COPIES)})
    return np.array([values[f"d{k}"] for k in range(COPIES)])


# core resistors

def core_copy(k, tap):
    """One bandgap_core with its ports held at -READ and one tap at 0 V.

    The tap current splits into the string above (to eb) and below (to e2), and e2 is
    reached through the flattened net name, since it has no port.
    """
    ports = " ".join(f"t{j}_{k}" for j in CODES)
    return f"""xc{k} 0 ea{k} eb{k} vr{k} {ports} bandgap_core
vea{k} ea{k} 0 {-READ}
veb{k} eb{k} 0 {-READ}
vvr{k} vr{k} 0 {-READ}
ve2_{k} xc{k}.e2 0 {-READ}
vt{k} t{tap}_{k} 0 0
"""


def resistors(currents):
    """R2a, R2b, R3 and the string above and below the tap, from the source currents of one copy."""
    i_ea, i_eb, i_vr, i_e2, i_tap = currents
    below = READ / i_e2
    above = READ / (-i_tap - i_e2)
    return {"r2a": READ / i_ea, "r2b": READ / (i_eb - READ / above), "r3": READ / i_vr,
            "r_above": above, "r_tap": below}


def core_run(folder):
    """The core's resistors over temperature, one copy for each code's tap."""
    body = "\n".join(core_copy(code, code) for code in CODES)
    vectors = []
    for code in CODES:
        vectors += [f"i(vea{code})", f"i(veb{code})", f"i(vvr{code})", f"i(ve2_{code})", f"i(vt{code})"]
    control = [f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
               "wrdata core.txt " + " ".join(vectors)]
    spicerun.run_deck(folder, "core", "model core resistors", body, control)
    data = table(folder, "core.txt", vectors)
    if len(data["scale"]) != len(TEMPERATURES):
        raise measure.MeasureError(f"core.txt: {len(data['scale'])} temperatures, not {len(TEMPERATURES)}")
    result = {"r_above": [], "r_tap": []}
    for code in CODES:
        values = resistors([data[f"i(vea{code})"], data[f"i(veb{code})"], data[f"i(vvr{code})"],
                            data[f"i(ve2_{code})"], data[f"i(vt{code})"]])
        for key in ("r_above", "r_tap"):
            result[key].append(values[key].tolist())
        if code == 8:
            for key in ("r2a", "r2b", "r3"):
                result[key] = values[key].tolist()
    for key in ("r2a", "r2b", "r3"):
        if min(result[key]) <= 0:
            raise measure.MeasureError(f"core: {key} is not positive")
    taps = np.array(result["r_tap"])
    if not np.all(np.diff(taps, axis=0) < 0):
        raise measure.MeasureError("core: the tap resistance does not fall from code 0000 to 1111")
    return result


def core_sources(k):
    return (f"vea{k}", f"veb{k}", f"vvr{k}", f"ve2_{k}", f"vt{k}")


def core_mismatch(folder, tap=8):
    """The core's resistors at one tap in COPIES copies, each with its own draw."""
    body = MISMATCH_ON + "\n" + "\n".join(core_copy(k, tap) for k in range(COPIES))
    values = operating_point(folder, "core_copies", "model core resistors under mismatch", body,
                             {f"c_{source}": f"i({source})" for k in range(COPIES) for source in core_sources(k)})
    rows = [resistors([values[f"c_{source}"] for source in core_sources(k)]) for k in range(COPIES)]
    return {key: np.array([row[key] for row in rows]) for key in rows[0]}


# amplifier and mirror

def amp_copy(k, supply, ea):
    """The amplifier with ea held at V_BE1, tsel tied to eb, and M2 into a bench load.

    The load sets about the cell's branch current at ea's voltage, and vrefraw is held at 0.75 V.
    """
    return f"""vea{k} ea{k} 0 {ea:.5f}
xamp{k} {supply} 0 ea{k} eb{k} pb{k} pb{k} eb{k} vr{k} vref{k} o1_{k} bandgap_amp
vi2_{k} eb{k} load{k} 0
rload{k} load{k} 0 593k
vvr{k} vr{k} 0 0.75
xuse{k} vuse{k} pb{k} {supply} {supply} sky130_fd_pr__pfet_g5v0d10v5 w=12 l=10 as=3.48 ad=3.48 ps=24.58 pd=24.58
vuse{k} vuse{k} 0 1.5
"""


def amp_expressions(k):
    """Offset, mirror ratios and nets of amplifier copy k."""
    expressions = {f"a_off{k}": f"v(eb{k}) - v(ea{k})", f"a_r2_{k}": f"i(vi2_{k})/i(vea{k})",
                   f"a_r3_{k}": f"i(vvr{k})/i(vea{k})", f"a_pb{k}": f"v(pb{k})", f"a_o1_{k}": f"v(o1_{k})"}
    expressions.update({f"a_{net}_{k}": f"v(xamp{k}.{net})" for net in AMP_NETS})
    return expressions


def amp_run(folder, supplies, vbe_at):
    """Systematic amplifier offset and mirror ratios at each supply and temperature.

    vbe_at(temp) gives the voltage at which ea is held.
    """
    body = "\n".join(f"vs{k} sup{k} 0 {supply}\n" + amp_copy(k, f"sup{k}", vbe_at(SEARCH_TEMP))
                     for k, supply in enumerate(supplies))
    control, names = [], []
    for temp in AMP_TEMPERATURES:
        tag = f"{temp}".replace("-", "m")
        control += [f"option temp={temp}"] + [f"alter vea{k} dc {vbe_at(temp):.5f}" for k in range(len(supplies))]
        control.append("op")
        step = []
        for k in range(len(supplies)):
            for name, expression in amp_expressions(k).items():
                control.append(f"let {name}_{tag} = {expression}")
                step.append(f"{name}_{tag}")
        # print inside each operating point's plot, where its vectors live
        control.append("print " + " ".join(step))
        names += step
    text = spicerun.run_deck(folder, "amp", "model amplifier and mirror", body, control)
    values = printed(text, names, "amp")
    results = {}
    for k, supply in enumerate(supplies):
        rows = {"offset_v": [], "ratio_m2_m1": [], "ratio_m3_m1": [], "pbias_v": [], "nets": []}
        for temp in AMP_TEMPERATURES:
            tag = f"{temp}".replace("-", "m")
            rows["offset_v"].append(values[f"a_off{k}_{tag}"])
            rows["ratio_m2_m1"].append(values[f"a_r2_{k}_{tag}"])
            rows["ratio_m3_m1"].append(values[f"a_r3_{k}_{tag}"])
            rows["pbias_v"].append(values[f"a_pb{k}_{tag}"])
            nets = {net: values[f"a_{net}_{k}_{tag}"] for net in AMP_NETS}
            nets["o1"] = values[f"a_o1_{k}_{tag}"]
            rows["nets"].append(nets)
        results[supply] = rows
    return results


def amp_mismatch(folder, supply, ea, pbias, nets):
    """Offset and mirror ratios of COPIES amplifiers, each with its own draw.

    The self-biased amplifier also has a state with no current, which the solver finds
    first among many copies, so every copy starts from the nominal amplifier's nets.
    """
    body = MISMATCH_ON + f"\nvs sup 0 {supply}\n" + "\n".join(amp_copy(k, "sup", ea) for k in range(COPIES))
    for k in range(COPIES):
        inner = " ".join(f"v(xamp{k}.{net})={value:.4f}" for net, value in nets.items() if net != "o1")
        body += f"\n.nodeset v(pb{k})={pbias:.4f} v(eb{k})={ea:.4f} v(o1_{k})={nets['o1']:.4f} {inner}"
    expressions = {}
    for k in range(COPIES):
        expressions.update({f"a_off{k}": f"v(eb{k}) - v(ea{k})", f"a_r2_{k}": f"i(vi2_{k})/i(vea{k})",
                            f"a_r3_{k}": f"i(vvr{k})/i(vea{k})"})
    values = operating_point(folder, "amp_copies", "model amplifiers under mismatch", body, expressions)
    return {"offset_v": np.array([values[f"a_off{k}"] for k in range(COPIES)]),
            "ratio_m2_m1": np.array([values[f"a_r2_{k}"] for k in range(COPIES)]),
            "ratio_m3_m1": np.array([values[f"a_r3_{k}"] for k in range(COPIES)])}


def loop_mismatch(folder, supply, pbias):
    """The amplifier offset in the loop (tsel less ea) of LOOP_COPIES whole bandgaps at code 1000."""
    lines = [MISMATCH_ON, f"vs vddio 0 {supply}"]
    for k in range(LOOP_COPIES):
        lines.append(f"xbg{k} vddio 0 0 0 0 vddio vref{k} pb{k} bandgap")
        lines.append(PBIAS_USERS.format(k=k))
        lines.append(f".nodeset v(pb{k})={pbias:.4f} v(vref{k})=0.75")
    expressions = {}
    for k in range(LOOP_COPIES):
        expressions.update({f"l_off{k}": f"v(xbg{k}.tsel) - v(xbg{k}.ea)", f"l_vref{k}": f"v(vref{k})"})
    values = operating_point(folder, "loop_copies", "model bandgaps under mismatch", "\n".join(lines), expressions)
    vref = np.array([values[f"l_vref{k}"] for k in range(LOOP_COPIES)])
    if np.any((vref < 0.6) | (vref > 0.9)):
        raise measure.MeasureError(f"loop_copies: a bandgap did not start (VREF {vref.min():.3f} to {vref.max():.3f} V)")
    return np.array([values[f"l_off{k}"] for k in range(LOOP_COPIES)])


# comparator

def comparator_copy(k, supply, half, watched):
    """The comparator with an ideal 0.75 V reference and the watched tap held at its trip.

    A bench servo moves the tap until the output sits at half the supply, so one operating
    point gives the input at which the output switches.
    """
    other = "tap_idle" if watched == "io" else "tap_idle1"
    io_tap, core_tap = (f"in{k}", other) if watched == "io" else (other, f"in{k}")
    select = "0" if watched == "io" else supply
    return (MIRROR_STAND_IN.format(k=k, supply=supply)
            + f"bservo{k} insrc{k} 0 v = 0.75 + {SERVO_GAIN}*({half} - v(out{k}))\n"
            + f"rin{k} insrc{k} in{k} {'601k' if watched == 'io' else '448k'}\n"
            + f"xcmp{k} {supply} 0 pb{k} vref {io_tap} {core_tap} {select} out{k} comparator\n")


def comparator_trips(folder, name, copies, supplies, temps, mismatch):
    """Input trip of each comparator copy, one row a temperature."""
    lines = [MISMATCH_ON] if mismatch else []
    lines += ["vvref vref_src 0 0.75", "rvref vref_src vref 100k",
              "rtap_idle tap_idle 0 448k", "vidle1 idle1_src 0 0.917", "rtap_idle1 idle1_src tap_idle1 601k"]
    for supply_name, supply in supplies.items():
        lines.append(f"v{supply_name} {supply_name} 0 {supply}")
    for k, (supply_name, watched) in enumerate(copies):
        lines.append(comparator_copy(k, supply_name, 0.5 * supplies[supply_name], watched))
    control, names = [], []
    for temp in temps:
        tag = f"{temp}".replace("-", "m")
        step = [f"c{k}_{tag}" for k in range(len(copies))]
        control += [f"option temp={temp}", "op"]
        control += [f"let c{k}_{tag} = v(insrc{k})" for k in range(len(copies))]
        control += [f"let o{k}_{tag} = v(out{k})" for k in range(len(copies))]
        control.append("print " + " ".join(step + [f"o{k}_{tag}" for k in range(len(copies))]))
        names.append(step)
    text = spicerun.run_deck(folder, name, f"model comparator {name}", "\n".join(lines), control)
    trips = []
    for temp, step in zip(temps, names):
        tag = f"{temp}".replace("-", "m")
        values = printed(text, step + [f"o{k}_{tag}" for k in range(len(copies))], name)
        for k, (supply_name, _) in enumerate(copies):
            out = values[f"o{k}_{tag}"]
            if abs(out - 0.5 * supplies[supply_name]) > 0.1 * supplies[supply_name]:
                raise measure.MeasureError(f"{name}: comparator {k} at {temp} C did not settle at its trip "
                                           f"(output {out:.3f} V)")
        trips.append([values[name_k] for name_k in step])
    return np.array(trips)


# divider

def divider_body(copies, mismatch):
    lines = [MISMATCH_ON] if mismatch else []
    lines += [f"vio io 0 {IO_SUPPLY}", f"vcore core 0 {CORE_RAIL}"]
    for k in range(copies):
        lines.append(f"xdio{k} io 0 tio{k} 0 divider_io")
        lines.append(f"xdcore{k} core 0 tcore{k} 0 divider_core")
    return "\n".join(lines)


def divider_run(folder):
    """Released ratio of both dividers over temperature."""
    control = [f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} {TEMPERATURES[1] - TEMPERATURES[0]}",
               "wrdata divider.txt v(tio0) v(tcore0)"]
    spicerun.run_deck(folder, "divider", "model dividers", divider_body(1, False), control)
    data = table(folder, "divider.txt", ["v(tio0)", "v(tcore0)"])
    return {"io": (data["v(tio0)"] / IO_SUPPLY).tolist(), "core": (data["v(tcore0)"] / CORE_RAIL).tolist()}


def divider_mismatch(folder):
    expressions = {}
    for k in range(COPIES):
        expressions.update({f"d_io{k}": f"v(tio{k})/{IO_SUPPLY}", f"d_core{k}": f"v(tcore{k})/{CORE_RAIL}"})
    values = operating_point(folder, "divider_copies", "model dividers under mismatch", divider_body(COPIES, True),
                             expressions)
    return {"io": np.array([values[f"d_io{k}"] for k in range(COPIES)]),
            "core": np.array([values[f"d_core{k}"] for k in range(COPIES)])}


# ramp lag

def lag_body(supply_source):
    return f"""
{supply_source}
{MIRROR_STAND_IN.format(k=0, supply='vddio')}vvref vref_src 0 0.75
rvref vref_src vref 100k
cvref vref 0 30f
vccd vccd 0 0
xdio vddio 0 tap_io rail_low divider_io
xdcore vccd 0 tap_core rail_low divider_core
xcmp vddio 0 pb0 vref tap_io tap_core 0 above comparator
xdg vddio 0 above rail_ok rail_low deglitch
cw_tap_io tap_io 0 20f
cw_tap_core tap_core 0 20f
cw_above above 0 10f
cw_low rail_low 0 30f
cw_ok rail_ok 0 80f
.save v(vddio) v(rail_ok) v(above)
"""


def lag_run(folder, temps, dc_trip):
    """How far rail_ok falls below the DC trip on a 1 mV/us VDDIO ramp.

    dc_trip(temp) gives the DC trip of divider and comparator, from which the ramp starts
    40 mV above and ends 40 mV below.
    """
    lags = []
    for temp in temps:
        centre = dc_trip(temp)
        top, bottom = centre + 0.04, centre - 0.04
        stop = 5e-6 + (top - bottom) / RAMP_RATE
        source = f"vsup vddio 0 pwl(0 {top:.4f} 5u {top:.4f} {stop * 1e6:.1f}u {bottom:.4f})"
        name = f"lag_{temp}".replace("-", "m")
        control = [f"option temp={temp}", f"tran 20n {stop * 1e6:.1f}u",
                   f"wrdata {name}.txt v(vddio) v(rail_ok) v(above)"]
        spicerun.run_deck(folder, name, "model ramp lag", lag_body(source), control)
        data = table(folder, f"{name}.txt", ["v(vddio)", "v(rail_ok)", "v(above)"])
        fall = measure.first_crossing(data["scale"], data["v(rail_ok)"], 0.5 * data["v(vddio)"], "fall",
                                      what=f"rail_ok at {temp} C")
        lags.append(centre - measure.value_at(data["scale"], data["v(vddio)"], fall))
    return lags
