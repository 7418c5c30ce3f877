"""Trip noise estimate"""

import math
import os
import re

import numpy as np

import measure
import spicerun
import trimsearch

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TRIP_IO = 2.70
TRIP_CORE = 1.60
DEFAULT_CODE = 0b1000
# the .noise and .ac sweeps share this grid, so their points line up
SWEEP = "dec 20 1 10meg"
BAND_START = 1.0
SPOT = 1e3
# a resistor's density must lie within this share of 4kTR
RESISTOR_TOLERANCE = 0.2
RESISTOR_LENGTH = 103.0022
# an nfet is taken as a fully-on switch above this overdrive and below this drain voltage
SWITCH_OVERDRIVE = 0.3
SWITCH_VDS = 1e-3
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
SWITCH_VALUES = ("vgs", "vds", "vth", "gds")
# the servo gain and time constant hold the comparator output near half of VDDIO at DC
# and open the servo loop far below the 1 Hz start of the band
SERVO_GAIN = 1.0
SERVO_FARAD = 1e12


# netlist reading

def netlist_lines(text):
    """Cards of a SPICE text with continuations joined and comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def card_words(text):
    """Cards of a SPICE text as lists of lower-case words."""
    return [card.lower().split() for card in netlist_lines(text)]


def subcircuits(texts):
    """{name: (ports, cards)} of every .subckt in the given texts, names in lower case."""
    found = {}
    current = None
    for text in texts:
        for card in netlist_lines(text):
            words = card.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                found[current][1].append(words)
    return found


def instance_nodes(words):
    """Nodes and model of an x card, without its parameters."""
    fields = [word for word in words[1:] if "=" not in word]
    return fields[:-1], fields[-1]


def nfets(cards, library, path="", mapping=None):
    """Every nfet_g5v0d10v5 below the x cards: (device, drain, source) in flattened names."""
    mapping = mapping or {}
    found = []
    for words in cards:
        if not words[0].startswith("x"):
            continue
        nodes, model = instance_nodes(words)
        nodes = [mapping.get(node, f"{path}.{node}" if path else node) for node in nodes]
        name = f"{path}.{words[0]}" if path else words[0]
        if model == NFET:
            found.append((f"m.{name}.m{NFET}", nodes[0], nodes[2]))
        elif model in library:
            ports, inner = library[model]
            if len(ports) != len(nodes):
                raise measure.MeasureError(f"{name} has {len(nodes)} nodes, {model} has {len(ports)} ports")
            found += nfets(inner, library, name, dict(zip(ports, nodes)))
    return found


def library_texts():
    """The cells that run_deck includes, as text."""
    texts = []
    for line in spicerun.include_lines():
        path = line.split('"')[1]
        with open(path) as handle:
            texts.append(handle.read())
    return texts



# ngspice output

def printed(log):
    """{expression: number} of every 'name = value' line that a print left in a log."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"not a number in '{line.strip()}'") from None
    return values


def lookup(values, expression, name):
    """One printed value, which must be there and finite."""
    value = values.get(expression.lower())
    if value is None:
        raise measure.MeasureError(f"{name}: the log has no {expression}")
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name}: {expression} is {value}")
    return value


def noise_table(path, columns, name, signed=()):
    """Noise densities (V^2/Hz) from a wrdata file; a nan, missing or negative value fails.

    Only the columns in signed may be negative.
    """
    try:
        table = measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    for column in columns:
        if column in signed:
            continue
        negative = np.nonzero(table[column] < 0)[0]
        if len(negative):
            raise measure.MeasureError(f"{name}: {column} is negative at {table['scale'][negative[0]]:g} Hz")
    return table


def check_log(log, name):
    """Fail on an aborted analysis, which ngspice does not report as an error, or on KLU."""
    if re.search(r"simulation\(s\) aborted|no such plot|no such vector", log, re.I):
        raise measure.MeasureError(f"{name}: ngspice aborted an analysis or lost a vector")
    if re.search(r"Using KLU", log):
        raise measure.MeasureError(f"{name}: ngspice solved with KLU, which breaks .noise")


# noise arithmetic

def band_power(frequency, density, start, stop):
    """Integral of a density over [start, stop], piecewise power law between the points.

    The power law is exact for a white and for a 1/f density, so a white S over B gives
    S B and K/f gives K ln(stop/start).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)):
        raise measure.MeasureError("the density holds nan or inf")
    if np.any(density <= 0):
        raise measure.MeasureError("the density is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the frequencies do not rise")
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise measure.MeasureError(f"band {start:g} to {stop:g} Hz leaves the sweep "
                                   f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    logs = np.log(frequency)
    edges = np.log([start, stop])
    inside = (logs > edges[0]) & (logs < edges[1])
    points = np.concatenate(([edges[0]], logs[inside], [edges[1]]))
    levels = np.interp(points, logs, np.log(density))
    total = 0.0
    for i in range(len(points) - 1):
        low, high = math.exp(points[i]), math.exp(points[i + 1])
        slope = (levels[i + 1] - levels[i]) / (points[i + 1] - points[i])
        if abs(slope + 1) < 1e-9:
            total += math.exp(levels[i]) * low * math.log(high / low)
        else:
            total += math.exp(levels[i]) * low / (slope + 1) * ((high / low) ** (slope + 1) - 1)
    return total


def band_rms(frequency, density, start, stop):
    """RMS of a density over [start, stop]."""
    return math.sqrt(band_power(frequency, density, start, stop))


def spot(frequency, density, point):
    """A positive density at one frequency, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= point <= frequency[-1]:
        raise measure.MeasureError(f"{point:g} Hz lies outside the sweep")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("the density is not positive and finite")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def quadrature(*parts):
    """The sum of uncorrelated densities (V^2/Hz) on one grid."""
    total = np.zeros_like(np.asarray(parts[0], dtype=float))
    for part in parts:
        part = np.asarray(part, dtype=float)
        if part.shape != total.shape:
            raise measure.MeasureError("densities on different grids")
        total = total + part
    return total


def rail_rms(input_rms, ratio):
    """An rms at the comparator input referred to the watched rail."""
    if not 0 < ratio < 1:
        raise measure.MeasureError(f"divider ratio {ratio} is not between 0 and 1")
    return input_rms / ratio


def bandwidth(frequency, gain):
    """The -3 dB frequency of a gain magnitude against its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise measure.MeasureError("the gain is not a positive finite magnitude")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise measure.MeasureError(f"the gain does not fall 3 dB by {frequency[-1]:g} Hz")
    i = int(below[0])
    before, after = math.log(gain[i - 1] / level), math.log(gain[i] / level)
    step = math.log(frequency[i] / frequency[i - 1])
    return float(frequency[i - 1] * math.exp(step * before / (before - after)))


def thermal(temp):
    """4kT at a temperature in C."""
    return 4 * BOLTZMANN * (temp + KELVIN)


# runs

class Part:
    """One block's noise bench: its body, output node and noise input source."""

    def __init__(self, name, title, body, output, source, prints=(), after=()):
        self.name = name
        self.title = title
        self.body = body
        self.output = output
        self.source = source
        self.prints = list(prints)
        self.after = list(after)


def switch_list(values):
    """The nfets of an op that sit fully on with no drain voltage."""
    return sorted(device for device, value in values.items()
                  if value["vgs"] - value["vth"] > SWITCH_OVERDRIVE and abs(value["vds"]) < SWITCH_VDS)


def same_grid(frequency, reference, name):
    """Fail unless two sweeps have the same points."""
    if len(frequency) != len(reference) or not np.allclose(frequency, reference, rtol=1e-6):
        raise measure.MeasureError(f"{name}: the sweeps have different points")


def switch_transfer(folder, part, switches, frequency):
    """|Z|^2 from a current across each switch to the output, one ac run a switch."""
    params = " ".join(f"a{i}=0" for i in range(len(switches)))
    body = f".param {params}\n{part.body.strip()}\n"
    control = []
    for i, (_, drain, source) in enumerate(switches):
        body += f"iswitch{i} {drain} {source} dc 0 ac {{a{i}}}\n"
        control += [f"alterparam a{k}={int(k == i)}" for k in range(len(switches))]
        control += ["reset", f"ac {SWEEP}", f"let transfer{i} = mag(v({part.output}))^2",
                    f"wrdata {part.name}_switch{i}.txt transfer{i}"]
    log = spicerun.run_deck(folder, f"{part.name}_switch", f"{part.title} switch transfer", body, control)
    check_log(log, part.name)
    transfers = []
    for i in range(len(switches)):
        table = noise_table(os.path.join(folder, f"{part.name}_switch{i}.txt"), [f"transfer{i}"], part.name)
        same_grid(table["scale"], frequency, part.name)
        transfers.append(table[f"transfer{i}"])
    return transfers


def run_part(folder, part, temp, library):
    """Output density (V^2/Hz) of a part, with every fully-on nfet's channel noise set to 4kT gds.

    The kit's nfet_g5v0d10v5 reads a channel thermal noise that is low, or negative, when
    it sits fully on with no drain current. For each such switch the reported channel term
    is taken out of the total and 4kT gds |Z|^2 is put in, where Z is the transimpedance
    from a current across the switch to the output, from an ac run. A switch carries no DC
    current, so it has no flicker term to replace.
    """
    devices = nfets(card_words(part.body), library)
    # print the op values to a file of their own, because ngspice's notes break into the log's lines
    control = ["op", f"echo {part.name} operating point > {part.name}_op.txt"]
    control += [f"print {expression} >> {part.name}_op.txt" for expression in part.prints]
    for device, _, _ in devices:
        control.append("print " + " ".join(f"@{device}[{key}]" for key in SWITCH_VALUES) + f" >> {part.name}_op.txt")
    columns = ["onoise_spectrum", "inoise_spectrum"] + [f"onoise.{device}.id" for device, _, _ in devices]
    control += ["set sqrnoise", f"noise v({part.output}) {part.source} {SWEEP} 1", "setplot noise1",
                f"wrdata {part.name}.txt " + " ".join(columns)]
    control += part.after
    # name every noise vector in .save, which otherwise drops the analysis or the device terms
    body = part.body.strip() + "\n.save " + " ".join(columns + ["onoise_total", "inoise_total"]) + "\n"
    log = spicerun.run_deck(folder, part.name, part.title, body, control)
    check_log(log, part.name)
    operating_file = os.path.join(folder, f"{part.name}_op.txt")
    if not os.path.isfile(operating_file):
        raise measure.MeasureError(f"{part.name}: ngspice wrote no operating point")
    with open(operating_file) as handle:
        values = printed(handle.read())

    # find the fully-on switches
    operating = {device: {key: lookup(values, f"@{device}[{key}]", part.name) for key in SWITCH_VALUES}
                 for device, _, _ in devices}
    chosen = set(switch_list(operating))
    switches = [entry for entry in devices if entry[0] in chosen]

    # read the densities, where only a switch's channel term may be negative
    table = noise_table(os.path.join(folder, f"{part.name}.txt"), columns, part.name,
                        signed=[f"onoise.{device}.id" for device in chosen])
    frequency = table["scale"]
    output = table["onoise_spectrum"].copy()

    # replace their channel noise
    corrections = []
    if switches:
        for (device, _, _), transfer in zip(switches, switch_transfer(folder, part, switches, frequency)):
            reported = table[f"onoise.{device}.id"]
            expected = thermal(temp) * operating[device]["gds"] * transfer
            output = output - reported + expected
            at = int(np.argmin(np.abs(frequency - SPOT)))
            corrections.append({"device": device, "reported": float(reported[at]), "expected": float(expected[at])})
            print(f"{part.name}: switch {device} reads {reported[at]:.3g} V^2/Hz at {frequency[at]:g} Hz "
                  f"against 4kT gds |Z|^2 = {expected[at]:.3g} V^2/Hz", flush=True)
    if not np.all(np.isfinite(output)) or np.any(output <= 0):
        raise measure.MeasureError(f"{part.name}: the output density is not positive after the switch correction")
    return {"frequency": frequency, "output": output, "input": table["inoise_spectrum"], "values": values,
            "switches": corrections}


# benches

def bandgap_part(supply, name):
    """The bandgap at the default code, VREF noise against VDDIO."""
    bits = " ".join(f"{key}={value}" for key, value in trimsearch.code_bits(DEFAULT_CODE).items())
    body = f"""
.param {bits}
vsup vddio 0 dc {supply} ac 1
{trimsearch.STRAPS}xbg vddio 0 trim0 trim1 trim2 trim3 vref pbias bandgap
.save v(vref) v(vddio)
"""
    return Part(name, f"maktrip {name} noise", body, "vref", "vsup", prints=["v(vref)"])


def divider_part(cell, supply, name):
    """A divider, released (rail_low at vss), tap noise against its rail."""
    body = f"""
vsup rail 0 dc {supply} ac 1
xdiv rail 0 tap 0 {cell}
.save v(rail) v(tap) i(vsup)
"""
    return Part(name, f"maktrip {name} noise", body, "tap", "vsup", prints=["v(tap)", "v(rail)", "i(vsup)"])


def comparator_part(name, supply, vref, core_range, source_resistance, idle_level, idle_resistance):
    """The comparator near its trip, with a DC servo on the tap and noiseless source resistances.

    The tap source sits behind the watched divider's Thevenin resistance and VREF behind
    100 kOhm, both noiseless, because the divider and the bandgap are counted in their own
    runs. The servo holds the output near half of VDDIO at DC only.
    """
    watched, idle = ("tap_core", "tap_io") if core_range else ("tap_io", "tap_core")
    body = f"""
vsup vddio 0 dc {supply}
xbias pbias pbias vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
ibias pbias 0 1u
vvref vref_src 0 {vref:.6f}
rvref vref_src vref 100k noisy=0
vin in_src servo dc 0 ac 1
rtap in_src {watched} {source_resistance:.6g} noisy=0
vidle idle_src 0 {idle_level:.6f}
ridle idle_src {idle} {idle_resistance:.6g} noisy=0
erange rangeset 0 vddio 0 {1 if core_range else 0}
rrange range rangeset 1k noisy=0
xcmp vddio 0 pbias vref tap_io tap_core range above comparator
emid mid 0 vddio 0 0.5
eservo drive 0 mid above {SERVO_GAIN}
vlevel level drive {vref:.6f}
rservo level servo 1 noisy=0
cservo servo 0 {SERVO_FARAD:g}
.save v(above) v(vddio) v({watched})
"""
    after = [f"ac {SWEEP}", "let gain = mag(v(above))", f"wrdata {name}_gain.txt gain"]
    return Part(name, f"maktrip {name} noise", body, "above", "vin", prints=["v(above)", f"v({watched})"],
                after=after)


def resistor_check(folder, temp, library):
    """One res_high_po_1p41 unit of the bandgap core must make 4kTR of noise."""
    body = f"""
itest 0 top dc 1u ac 1
xr top 0 0 sky130_fd_pr__res_high_po_1p41 l={RESISTOR_LENGTH}
.save v(top)
"""
    result = run_part(folder, Part("resistor", "maktrip resistor noise", body, "top", "itest", prints=["v(top)"]),
                      temp, library)
    resistance = lookup(result["values"], "v(top)", "resistor") / 1e-6
    density = spot(result["frequency"], result["output"], SPOT)
    expected = thermal(temp) * resistance
    print(f"resistor: {resistance / 1e3:.3f} kOhm, {density:.4g} V^2/Hz at {SPOT:g} Hz "
          f"against 4kTR = {expected:.4g} V^2/Hz", flush=True)
    if abs(density / expected - 1) > RESISTOR_TOLERANCE:
        raise measure.MeasureError(f"res_high_po_1p41 makes {density:.4g} V^2/Hz, over "
                                   f"{RESISTOR_TOLERANCE:.0%} from 4kTR = {expected:.4g} V^2/Hz")
    return density / expected


def divider_run(folder, cell, supply, name, temp, library):
    """Tap density, ratio and Thevenin resistance of a divider."""
    result = run_part(folder, divider_part(cell, supply, name), temp, library)
    tap = lookup(result["values"], "v(tap)", name)
    rail = lookup(result["values"], "v(rail)", name)
    current = -lookup(result["values"], "i(vsup)", name)
    if rail <= 0 or current <= 0:
        raise measure.MeasureError(f"{name}: rail {rail:g} V draws {current:g} A")
    ratio = tap / rail
    result["ratio"] = ratio
    result["thevenin"] = ratio * (1 - ratio) * rail / current
    print(f"{name}: ratio {ratio:.5f}, Thevenin {result['thevenin'] / 1e3:.1f} kOhm", flush=True)
    return result


def comparator_run(folder, part, supply, temp, library):
    """Input-referred density and -3 dB bandwidth of the comparator bench."""
    result = run_part(folder, part, temp, library)
    above = lookup(result["values"], "v(above)", part.name)
    if not 0.2 * supply < above < 0.8 * supply:
        raise measure.MeasureError(f"{part.name}: the servo left the output at {above:.3f} V, not near its trip")
    gain = noise_table(os.path.join(folder, f"{part.name}_gain.txt"), ["gain"], part.name)
    same_grid(gain["scale"], result["frequency"], part.name)
    magnitude = gain["gain"]
    if np.any(magnitude <= 0):
        raise measure.MeasureError(f"{part.name}: the gain is zero")
    result["input"] = result["output"] / magnitude ** 2
    result["bandwidth"] = bandwidth(result["frequency"], magnitude)
    result["gain"] = float(magnitude[0])
    return result


def trip_noise(folder):
    """Trip noise referred to each rail (mV rms), from .noise runs of the blocks at the run's corner.

    The densities of VREF, the watched tap and the comparator's input-referred noise are
    summed at the comparator input and integrated from 1 Hz to the comparator's bandwidth,
    the -3 dB frequency of its small-signal gain from the tap source to its output (above),
    taken from an ac run of the comparator bench. The rms is divided by the divider ratio.
    The VDDIO range runs at VDDIO = 2.70 V, the core range at the run's supply with
    vccd = 1.60 V.
    """
    temp = float(spicerun.environment("SIGNOFF_TEMP"))
    vdd = float(spicerun.environment("SIGNOFF_VDD"))
    library = subcircuits(library_texts())
    figures = {}

    # check the poly resistors
    figures["resistor_ratio"] = resistor_check(folder, temp, library)

    # run the dividers
    divider_io = divider_run(folder, "divider_io", TRIP_IO, "divider_io", temp, library)
    divider_core = divider_run(folder, "divider_core", TRIP_CORE, "divider_core", temp, library)

    # run the bandgap at both supplies
    vref_io = run_part(folder, bandgap_part(TRIP_IO, "bandgap_io"), temp, library)
    vref_core = run_part(folder, bandgap_part(vdd, "bandgap_core"), temp, library)

    # run the comparator on each range
    level_io = lookup(vref_io["values"], "v(vref)", "bandgap_io")
    level_core = lookup(vref_core["values"], "v(vref)", "bandgap_core")
    comparator_io = comparator_run(folder, comparator_part(
        "comparator_io", TRIP_IO, level_io, False, divider_io["thevenin"], 0.0, divider_core["thevenin"]),
        TRIP_IO, temp, library)
    comparator_core = comparator_run(folder, comparator_part(
        "comparator_core", vdd, level_core, True, divider_core["thevenin"], divider_io["ratio"] * vdd,
        divider_io["thevenin"]), vdd, temp, library)

    # sum, integrate and refer to the rails
    for result in (divider_io, divider_core, vref_core, comparator_io, comparator_core):
        same_grid(result["frequency"], vref_io["frequency"], "trip noise")
    frequency = vref_io["frequency"]
    ranges = {
        "io": (vref_io, divider_io, comparator_io),
        "core": (vref_core, divider_core, comparator_core),
    }
    for rail, (vref, divider, comparator) in ranges.items():
        total = quadrature(vref["output"], divider["output"], comparator["input"])
        rms = band_rms(frequency, total, BAND_START, comparator["bandwidth"])
        figures[f"noise_{rail}_mv"] = rail_rms(rms, divider["ratio"]) * 1e3
        figures[f"input_{rail}_uv"] = rms * 1e6
        figures[f"bandwidth_{rail}_hz"] = comparator["bandwidth"]
        figures[f"ratio_{rail}"] = divider["ratio"]
        figures[f"vref_{rail}_nv"] = math.sqrt(spot(frequency, vref["output"], SPOT)) * 1e9
        switches = sum(entry["expected"] for entry in vref["switches"])
        figures[f"vref_switch_{rail}_pct"] = 100 * switches / spot(frequency, vref["output"], SPOT)
        figures[f"tap_{rail}_nv"] = math.sqrt(spot(frequency, divider["output"], SPOT)) * 1e9
        figures[f"comparator_{rail}_nv"] = math.sqrt(spot(frequency, comparator["input"], SPOT)) * 1e9
    return figures


def run():
    figures = trip_noise(measure.run_dir())
    for name, value in figures.items():
        measure.figure(name, value)


if __name__ == "__main__":
    measure.main(run)
