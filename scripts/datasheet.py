#!/usr/bin/env python3
"""maktrip datasheet"""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
RUN_DIR = "build/signoff/maktrip"
RECORDS = "build/model/records.json"
OUT_DIR = "doc/datasheet"
GENERATOR = "scripts/datasheet.py"

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100
TRIM_TARGET_V = 2.70
RECORD_DRAWS_MIN = 1000


class DatasheetError(Exception):
    pass


def log(text):
    print(f"datasheet.py: {text}", flush=True)


# reading the sign-off run

def require_file(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing ({what})")
    return path


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_values(path):
    """Rows of spec/values.csv as {row: [(where, value, unit)]}, in file order."""
    require_file(path, "signoff run writes spec/values.csv")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise DatasheetError(f"{path}: empty file")
    header = [field.strip() for field in lines[0]]
    expected = ["row", "where", "value", "unit", "netlist"]
    if header != expected:
        raise DatasheetError(f"{path}:1: header is {','.join(header)}, expected {','.join(expected)}")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(expected):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        name, where, value, unit, _ = fields
        if not name or not where:
            raise DatasheetError(f"{path}:{number}: no row name or no corner")
        rows.setdefault(name, []).append((where, parse_number(value, f"{path}:{number}"), unit))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def split_table_line(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    require_file(path, "signoff run writes spec/table.md")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("|"):
        raise DatasheetError(f"{path}: not a Markdown table")
    header = split_table_line(lines[0])
    for column in ("Row", "Limit", "Unit", "Status"):
        if column not in header:
            raise DatasheetError(f"{path}:1: no column {column}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, header has {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_report(path):
    require_file(path, "signoff run writes report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    try:
        items = report["checks"]["spec"]["items"]
        if not all("name" in item and "status" in item and "text" in item for item in items):
            raise KeyError("name, status or text of an item")
        report["verdict"], report["inputs"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no {error} where the spec check is expected") from None
    return report


LIMIT_IN_TEXT = re.compile(r"\(((?:at least|at most) [^)]*)\)")


def join_rows(report, table, path):
    """Pair each spec item of report.json with its line of table.md, which adds the text and unit."""
    items = report["checks"]["spec"]["items"]
    lines = list(table)
    if len(lines) != len(items):
        # a stretch row is in the table but has no item
        lines = [line for line in lines if not line["Status"].endswith("(stretch)")]
    if len(lines) != len(items):
        raise DatasheetError(f"{path}: {len(table)} rows against {len(items)} spec items of report.json")
    rows = []
    for item, line in zip(items, lines):
        found = LIMIT_IN_TEXT.search(item["text"])
        if found and found.group(1) != line["Limit"]:
            raise DatasheetError(f"{path}: row '{line['Row']}' has limit '{line['Limit']}', "
                                 f"report.json item {item['name']} has '{found.group(1)}'")
        rows.append({"name": item["name"], "about": line["Row"], "unit": line["Unit"],
                     "limit": line["Limit"], "status": line["Status"], "item": item})
    stretch = [line for line in table if line not in lines]
    return rows, stretch


def parse_limit(text):
    """(low, high) from 'at least A, at most B', either side None when absent."""
    low = high = None
    for part in filter(None, (piece.strip() for piece in text.split(","))):
        found = re.fullmatch(r"at (least|most) (\S+)", part)
        if not found:
            raise DatasheetError(f"limit '{text}' is not 'at least A, at most B'")
        value = parse_number(found.group(2), f"limit '{text}'")
        if found.group(1) == "least":
            low = value
        else:
            high = value
    if low is None and high is None:
        raise DatasheetError(f"limit '{text}' gives no bound")
    return low, high


def source_of_run(run_dir):
    """Which netlist each cell was simulated from, read from the run's netlists folder."""
    folder = os.path.join(run_dir, "netlists")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder} is missing (signoff run writes the netlists it simulated)")
    extracted, schematic = [], []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            schematic.append(name[: -len(".schematic.spice")])
        elif name.endswith(".spice"):
            with open(os.path.join(folder, name)) as handle:
                first = handle.readline()
            if "extracted" not in first:
                raise DatasheetError(f"{folder}/{name}: neither a schematic nor an extracted netlist")
            extracted.append(name[: -len(".spice")])
    if not schematic and not extracted:
        raise DatasheetError(f"{folder}: no netlists")
    if not extracted:
        return "schematic"
    cells = ", ".join(extracted)
    if not schematic:
        return f"extracted layout ({cells})"
    return f"schematic, {cells} extracted from layout"


def default_run_name(report, root):
    """Name the run after commit HEAD, once every committed input of the run matches it."""
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], check=True,
                              capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("no git commit to name the run after; name it with --run") from None
    for path, digest in sorted(report["inputs"].items()):
        path = os.path.normpath(path)
        if path.startswith("build" + os.sep):
            continue
        shown = subprocess.run(["git", "-C", root, "show", f"HEAD:{path}"], capture_output=True)
        if shown.returncode != 0 or hashlib.sha256(shown.stdout).hexdigest() != digest:
            raise DatasheetError(f"{path} of the run differs from commit {head}; name the run with --run")
    return f"signoff run on the cells of commit {head}"


def read_wrdata(path, columns):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames) as {column: array}, read by the benches' reader."""
    require_file(path, "the bench's waveform")
    try:
        table = measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    table["time"] = table.pop("scale")
    return table


def read_printed(path, names):
    """Figures printed as 'name = number' in a bench log."""
    require_file(path, "the bench's log")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match and match.group(1) in names:
                found[match.group(1)] = parse_number(match.group(2), f"{path}:{number}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def read_ramp_trips(path):
    """The 16 ramp trips and the chosen code from a trim bench log at 27 C."""
    require_file(path, "the trim bench's log")
    trips, code = {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.fullmatch(r"code ([01]{4}): ramp trip (\S+) V\s*", line)
            if match:
                trips[int(match.group(1), 2)] = parse_number(match.group(2), f"{path}:{number}")
            match = re.fullmatch(r"code = (\d+)\s*", line)
            if match:
                code = int(match.group(1))
    if sorted(trips) != list(range(16)):
        raise DatasheetError(f"{path}: ramp trips of {len(trips)} codes, expected 16")
    if code is None or not 0 <= code <= 15:
        raise DatasheetError(f"{path}: no chosen code")
    return [trips[index] for index in range(16)], code


def sample_folders(bench_dir, corner):
    pattern = re.compile(rf"{corner}_sample_(\d+)")
    folders = {}
    if os.path.isdir(bench_dir):
        for name in os.listdir(bench_dir):
            match = pattern.fullmatch(name)
            if match:
                folders[int(match.group(1))] = os.path.join(bench_dir, name)
    if not folders:
        raise DatasheetError(f"{bench_dir}: no {corner}_sample_N folders")
    return [folders[index] for index in sorted(folders)]


# reading the model's records

def read_records(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path} is missing (the model's records script writes it)")
    try:
        with open(path) as handle:
            records = json.load(handle)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(records, dict):
        raise DatasheetError(f"{path}: not a JSON object")

    def need(key, kind):
        if key not in records:
            raise DatasheetError(f"{path}: no key {key}")
        if not isinstance(records[key], kind):
            raise DatasheetError(f"{path}: {key} is not a {kind.__name__}")
        return records[key]

    def numbers(value, where, least=1):
        if not isinstance(value, list) or len(value) < least:
            raise DatasheetError(f"{path}: {where} is not a list of at least {least} numbers")
        if not all(isinstance(number, (int, float)) and not isinstance(number, bool)
                   and math.isfinite(number) for number in value):
            raise DatasheetError(f"{path}: {where} holds an entry that is not a finite number")
        return np.array(value, dtype=float)

    if not need("run", str).strip():
        raise DatasheetError(f"{path}: run is empty")
    if need("source", str) != "model":
        raise DatasheetError(f"{path}: source is '{records['source']}', expected 'model'")
    result = {"run": records["run"].strip(), "source": "model"}
    for key in ("untrimmed_io_v", "untrimmed_core_v"):
        result[key] = numbers(need(key, list), key, RECORD_DRAWS_MIN)
    result["temperatures_c"] = numbers(need("temperatures_c", list), "temperatures_c", 2)
    for key in ("trimmed_io_v", "trimmed_core_v"):
        curves = need(key, dict)
        result[key] = {}
        for name in ("mean", "minus_3sigma", "plus_3sigma"):
            if name not in curves:
                raise DatasheetError(f"{path}: no key {key}.{name}")
            curve = numbers(curves[name], f"{key}.{name}", 2)
            if len(curve) != len(result["temperatures_c"]):
                raise DatasheetError(f"{path}: {key}.{name} has {len(curve)} points, "
                                     f"temperatures_c has {len(result['temperatures_c'])}")
            result[key][name] = curve
    breakdown = need("sigma_breakdown", dict)
    result["sigma_breakdown"] = {}
    for rail in ("io", "core"):
        sources = breakdown.get(rail)
        if not isinstance(sources, dict) or not sources:
            raise DatasheetError(f"{path}: sigma_breakdown.{rail} is not a table of sources")
        for name, sigma in sources.items():
            if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) \
                    or not math.isfinite(sigma) or sigma < 0:
                raise DatasheetError(f"{path}: sigma_breakdown.{rail}.{name} is not a sigma in mV")
        result["sigma_breakdown"][rail] = {name: float(sigma) for name, sigma in sources.items()}
    return result


# reductions

def split_where(where):
    """('tt temp=-40 sample 3') -> corner 'tt', condition 'tt temp=-40', sample 3."""
    text = where.strip()
    sample = None
    match = re.fullmatch(r"(.*?) sample (\d+)", text)
    if match:
        text, sample = match.group(1), int(match.group(2))
    corner = re.split(r"[ ,]", text, maxsplit=1)[0]
    return corner, text, sample


def is_nominal(where):
    corner, condition, sample = split_where(where)
    return corner == "tt" and sample is None and condition in ("tt", "tt temp=27")


def worst(values, limit):
    """The (where, value) with the least margin to the limit; the first one on a tie."""
    low, high = parse_limit(limit)

    def margin(entry):
        value = entry[1]
        sides = []
        if low is not None:
            sides.append(value - low)
        if high is not None:
            sides.append(high - value)
        return min(sides)

    if not values:
        raise DatasheetError("no values to pick the worst from")
    return min(values, key=margin)


def corner_summary(values):
    """min, typ and max over the corners, typ being the tt value at 27 C."""
    if not values:
        raise DatasheetError("no values to summarise")
    numbers = [value for _, value in values]
    nominal = [value for where, value in values if is_nominal(where)]
    if len(nominal) > 1:
        raise DatasheetError(f"{len(nominal)} typical values")
    return {"min": min(numbers), "typ": nominal[0] if nominal else None, "max": max(numbers)}


def sample_summary(values):
    """Sample statistics of each condition ('tt temp=-40') of a per-sample figure."""
    groups = {}
    for where, value in values:
        _, condition, sample = split_where(where)
        if sample is None:
            raise DatasheetError(f"'{where}' is not a sample")
        groups.setdefault(condition, []).append(value)
    result = {}
    for condition, numbers in groups.items():
        if len(numbers) < 2:
            raise DatasheetError(f"{condition}: one sample gives no statistics")
        array = np.array(numbers)
        result[condition] = {"count": len(array), "mean": float(array.mean()),
                             "sigma": float(array.std(ddof=1)), "min": float(array.min()),
                             "max": float(array.max())}
    return result


def spread_summary(values):
    """The pair mean -3 sigma, mean +3 sigma that signoff prints for a 3sigma row."""
    if len(values) != 2:
        raise DatasheetError(f"a 3sigma row holds {len(values)} values, expected 2")
    match = re.search(r"3sigma of (\d+) samples", values[0][0])
    if not match:
        raise DatasheetError(f"'{values[0][0]}' does not name its sample count")
    low, high = sorted(value for _, value in values)
    return {"count": int(match.group(1)), "min": low, "max": high,
            "mean": (low + high) / 2, "sigma": (high - low) / 6}


def variance_shares(breakdown):
    total = sum(sigma ** 2 for sigma in breakdown.values())
    if total <= 0:
        raise DatasheetError("the sigma breakdown sums to zero")
    return {name: sigma ** 2 / total for name, sigma in breakdown.items()}, math.sqrt(total)


# plots

def figure(rows=1, columns=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.1})
    return plt.subplots(rows, columns, figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI, **options)


def save(fig, path, title, footer):
    import matplotlib.pyplot as plt

    fig.suptitle(title, fontsize=10)
    lines = footer.split("; ")
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (len(lines) + 1), 1, 0.97))
    comment = f"Generated by {GENERATOR} from {footer}; do not edit"
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # store a 64-colour palette image to keep each plot small
    from PIL import Image, PngImagePlugin

    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", comment)
    image.save(path, pnginfo=info, optimize=True)
    size = os.path.getsize(path)
    log(f"wrote {path} ({size // 1024} kB)")


def limit_lines(axis, low, high, label="limits", vertical=False):
    draw = axis.axvline if vertical else axis.axhline
    for value in (low, high):
        if value is not None:
            draw(value, color="0.45", linestyle="--", linewidth=0.9, label=label)
            label = None


def plot_trimmed(values, rows, run_dir, path, footer):
    codes = {}
    for corner in CORNERS:
        _, codes[corner] = read_ramp_trips(os.path.join(run_dir, "spec", "trim", f"{corner}_temp_27", "command.log"))
    fig, axes = figure(1, 2)
    for axis, name, label in zip(axes, ("trip_io_trimmed", "trip_core_trimmed"), ("VDDIO range", "core range")):
        if name not in values:
            raise DatasheetError(f"values.csv has no row {name}")
        for corner in CORNERS:
            points = []
            for where, value, _ in values[name]:
                match = re.fullmatch(rf"{corner} temp=(-?\d+)", where)
                if match:
                    points.append((int(match.group(1)), value))
            if len(points) < 2:
                raise DatasheetError(f"values.csv: {name} has {len(points)} temperatures at {corner}")
            points.sort()
            axis.plot([t for t, _ in points], [v for _, v in points], "o-", color=COLOURS[corner],
                      markersize=3, label=f"{corner}, code {codes[corner]:04b}")
        limit_lines(axis, *parse_limit(rows[name]["limit"]))
        axis.set_title(label)
        axis.set_xlabel("Temperature (C)")
        axis.set_ylabel("Falling trip at rst_n (V)")
        axis.legend(loc="lower right")
    save(fig, path, "Trimmed falling trip against temperature (trim bench)", footer)


def plot_codes(run_dir, step_limit, path, footer):
    fig, (axis, lower) = figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        trips, code = read_ramp_trips(os.path.join(run_dir, "spec", "trim", f"{corner}_temp_27", "command.log"))
        axis.plot(range(16), trips, "o-", color=COLOURS[corner], markersize=3,
                  label=f"{corner}: span {(trips[-1] - trips[0]) * 1e3:.1f} mV, code by DC trip {code:04b}")
        axis.plot([code], [trips[code]], "s", color=COLOURS[corner], markerfacecolor="none", markersize=8)
        lower.plot(np.arange(15) + 0.5, np.diff(trips) * 1e3, "o-", color=COLOURS[corner], markersize=3)
    axis.axhline(TRIM_TARGET_V, color="0.45", linestyle="--", linewidth=0.9, label="2.70 V")
    axis.set_ylabel("Ramp trip (V)")
    axis.legend(loc="upper left")
    limit_lines(lower, *parse_limit(step_limit))
    lower.set_ylabel("Step (mV)")
    lower.legend(loc="lower right")
    lower.set_xticks(range(16))
    lower.set_xticklabels([f"{code:04b}" for code in range(16)], rotation=60)
    lower.set_xlabel("Trim code (trim3 to trim0); steps from the trips printed to 0.1 mV")
    save(fig, path, "VDDIO trip against trim code at 27 C, 1 mV/us ramps (trim bench)", footer)


def plot_powerup(run_dir, path, footer):
    fig, (top, bottom) = figure(2, 1, sharex=True)
    highest = 0.0
    for corner in CORNERS:
        table = read_wrdata(os.path.join(run_dir, "spec", "powerup", corner, "powerup.txt"),
                            ["v(vddio)", "v(rst_n)", "v(xdut.vref)"])
        figures = read_printed(os.path.join(run_dir, "spec", "powerup", corner, "post.log"), ["release_us"])
        time = table["time"] * 1e6
        if corner == "tt":
            top.plot(time, table["v(vddio)"], color="0.6", linestyle=":", label="VDDIO")
        top.plot(time, table["v(rst_n)"], color=COLOURS[corner],
                 label=f"rst_n {corner}, released {figures['release_us']:.1f} us after the ramp")
        bottom.plot(time, table["v(xdut.vref)"], color=COLOURS[corner], label=f"VREF {corner}")
        highest = max(highest, float(table["v(xdut.vref)"].max()))
    top.set_ylabel("V")
    top.legend(loc="lower right")
    bottom.set_ylabel("VREF (V)")
    bottom.set_ylim(0, highest * 1.05)
    bottom.set_xlabel("Time (us), VDDIO from 0 to 3.3 V in 10 us")
    bottom.legend(loc="upper right")
    save(fig, path, "Power-up (powerup bench)", footer)


def plot_brownout(run_dir, path, footer):
    fig, (whole, zoom) = figure(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    for corner in CORNERS:
        table = read_wrdata(os.path.join(run_dir, "spec", "brownout", corner, "brownout.txt"),
                            ["v(vddio)", "v(rst_n)"])
        figures = read_printed(os.path.join(run_dir, "spec", "brownout", corner, "post.log"), ["assert_us"])
        time = table["time"] * 1e6
        for axis in (whole, zoom):
            if corner == "tt":
                axis.plot(time, table["v(vddio)"], color="0.6", linestyle=":", label="VDDIO")
            axis.plot(time, table["v(rst_n)"], color=COLOURS[corner],
                      label=f"rst_n {corner}, asserted {figures['assert_us']:.2f} us after 2.70 V")
    whole.set_xlabel("Time (us)")
    whole.set_ylabel("V")
    whole.legend(loc="center right")
    zoom.set_xlim(69.5, 73.5)
    target = zoom.axhline(TRIM_TARGET_V, color="0.45", linestyle="--", linewidth=0.9, label="2.70 V")
    zoom.legend(handles=[target], loc="center right")
    zoom.set_xlabel("Time (us), fall at 1 V/us")
    zoom.set_title("the fall from 3.3 to 2.4 V")
    save(fig, path, "Brown-out (brownout bench)", footer)


STARTUP_EVENTS = {"fast": (2e-6, "-", "0 to VDDIO in 1 us"), "slow": (1001e-6, ":", "0 to VDDIO in 1 ms"),
                  "dip": (101.2e-6, "--", "dip to 0.5 V for 1 us")}


def plot_startup(run_dir, path, footer):
    fig, axis = figure()
    highest = 0.0
    for corner in CORNERS:
        columns = [f"v(x{name}.vref)" for name in STARTUP_EVENTS]
        table = read_wrdata(os.path.join(run_dir, "spec", "startup", corner, "startup.txt"), columns)
        figures = read_printed(os.path.join(run_dir, "spec", "startup", corner, "post.log"), ["settle_us"])
        for name, (end, style, text) in STARTUP_EVENTS.items():
            label = f"{corner}, worst {figures['settle_us']:.1f} us" if name == "fast" else None
            axis.plot((table["time"] - end) * 1e6, table[f"v(x{name}.vref)"], color=COLOURS[corner],
                      linestyle=style, label=label)
            highest = max(highest, float(table[f"v(x{name}.vref)"].max()))
    for name, (_, style, text) in STARTUP_EVENTS.items():
        axis.plot([], [], color="0.4", linestyle=style, label=text)
    axis.set_xlim(-3, 32)
    axis.set_ylim(0.0, highest * 1.05)
    axis.set_xlabel("Time after the end of the supply event (us)")
    axis.set_ylabel("VREF (V)")
    axis.legend(loc="upper right", ncol=2)
    save(fig, path, "VREF start-up (startup bench)", footer)


def untrimmed_samples(run_dir, spread):
    """falling_v of each tt mismatch sample of trip_io, checked against the spread row."""
    folders = sample_folders(os.path.join(run_dir, "spec", "trip_io"), "tt")
    trips = np.array([read_printed(os.path.join(folder, "post.log"), ["falling_v"])["falling_v"]
                      for folder in folders])
    if len(trips) != spread["count"]:
        raise DatasheetError(f"{len(trips)} trip_io samples, but spread_io counts {spread['count']}")
    low = trips.mean() - 3 * trips.std(ddof=1)
    high = trips.mean() + 3 * trips.std(ddof=1)
    if abs(low - spread["min"]) > 1e-4 or abs(high - spread["max"]) > 1e-4:
        raise DatasheetError(f"trip_io samples give {low:.4f} to {high:.4f} V, spread_io in values.csv "
                             f"{spread['min']:.4f} to {spread['max']:.4f} V")
    return trips


def plot_histogram(trips, draws, limit, path, footer):
    fig, axis = figure()
    low, high = parse_limit(limit)
    edges = np.arange(low - 0.02, high + 0.0201, 0.01)
    axis.hist(trips, bins=edges, color="tab:blue", alpha=0.55,
              label=f"{len(trips)} transistor samples, mean {trips.mean():.4f} V, "
                    f"sigma {trips.std(ddof=1) * 1e3:.1f} mV")
    counts, _ = np.histogram(draws, bins=edges)
    scaled = counts * len(trips) / len(draws)
    axis.stairs(scaled, edges, color="tab:red", linewidth=1.4,
                label=f"model, {len(draws)} draws scaled to {len(trips)}, mean {draws.mean():.4f} V, "
                      f"sigma {draws.std(ddof=1) * 1e3:.1f} mV")
    limit_lines(axis, low, high, label="limits of mean ±3 sigma", vertical=True)
    axis.set_xlabel("Untrimmed falling trip, VDDIO range, code 1000 (V)")
    axis.set_ylabel("Samples per 10 mV")
    axis.legend(loc="upper left")
    save(fig, path, "Untrimmed VDDIO trip under mismatch at tt, 27 C (trip_io bench and model)", footer)


def plot_model_trimmed(records, rows, path, footer):
    fig, axes = figure(1, 2)
    temperatures = records["temperatures_c"]
    for axis, key, name, label in zip(axes, ("trimmed_io_v", "trimmed_core_v"),
                                      ("trip_io_trimmed", "trip_core_trimmed"), ("VDDIO range", "core range")):
        curves = records[key]
        axis.fill_between(temperatures, curves["minus_3sigma"], curves["plus_3sigma"], color="tab:red",
                          alpha=0.2, label="mean ±3 sigma")
        axis.plot(temperatures, curves["mean"], color="tab:red", label="mean")
        low, high = parse_limit(rows[name]["limit"])
        limit_lines(axis, low, high)
        window = high - low
        axis.set_ylim(min(low, curves["minus_3sigma"].min()) - 0.1 * window,
                      max(high, curves["plus_3sigma"].max()) + 0.45 * window)
        axis.set_title(label)
        axis.set_xlabel("Temperature (C)")
        axis.set_ylabel("Trimmed falling trip (V)")
        axis.legend(loc="upper center", ncol=2)
    save(fig, path, "Trimmed trip over temperature at 3 sigma (model)", footer)


# characteristics table

def number(value, unit):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2e}"
    if unit == "V" and abs(value) >= 1:
        return f"{value:.4f}"
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def sigma_text(sigma, unit):
    if unit == "V":
        return f"sigma {sigma * 1e3:.1f} mV"
    return f"sigma {number(sigma, unit)} {unit}".rstrip()


def table_rows(rows, values, source):
    lines = []
    for row in rows:
        name, unit, limit = row["name"], row["unit"], row["limit"]
        label = f"{row['about']} ({name})"
        entries = [(where, value) for where, value, _ in values.get(name, [])]
        if not entries:
            lines.append([label, unit, "", "", "", limit, "", f"not measured in this run "
                                                             f"({row['item']['text']})"])
            continue
        samples = [where for where, _ in entries if split_where(where)[2] is not None]
        if "3sigma of" in entries[0][0]:
            spread = spread_summary(entries)
            lines.append([f"{label}, mean ±3 sigma of {spread['count']} samples at tt", unit,
                          number(spread["min"], unit), number(spread["mean"], unit), number(spread["max"], unit),
                          limit, sigma_text(spread["sigma"], unit), source])
        elif samples:
            for condition, stats in sample_summary(entries).items():
                lines.append([f"{label}, {stats['count']} samples at {condition}", unit,
                              number(stats["min"], unit), number(stats["mean"], unit),
                              number(stats["max"], unit), limit,
                              sigma_text(stats["sigma"], unit), source])
        else:
            summary = corner_summary(entries)
            where, _ = worst(entries, limit)
            lines.append([label, unit, number(summary["min"], unit), number(summary["typ"], unit),
                          number(summary["max"], unit), limit, f"worst at {where}", source])
        if row["status"].startswith("missed"):
            lines[-1][6] = f"{lines[-1][6]}, missed".lstrip(", ")
    return lines


def model_rows(records, rows):
    source = f"model ({records['run']})"
    lines = []
    for key, name, label in (("untrimmed_io_v", "spread_io", "Untrimmed falling trip, VDDIO range"),
                             ("untrimmed_core_v", "spread_core", "Untrimmed falling trip, core range")):
        draws = records[key]
        mean, sigma = float(draws.mean()), float(draws.std(ddof=1))
        lines.append([f"{label}, mean ±3 sigma of {len(draws)} draws", "V", number(mean - 3 * sigma, "V"),
                      number(mean, "V"), number(mean + 3 * sigma, "V"), rows[name]["limit"],
                      sigma_text(sigma, "V"), source])
    for key, name, label in (("trimmed_io_v", "trip_io_trimmed", "Trimmed falling trip, VDDIO range"),
                             ("trimmed_core_v", "trip_core_trimmed", "Trimmed falling trip, core range")):
        curves, temperatures = records[key], records["temperatures_c"]
        nominal = np.flatnonzero(np.isclose(temperatures, 27.0))
        typical = float(curves["mean"][nominal[0]]) if nominal.size else None
        lines.append([f"{label}, ±3 sigma from {temperatures.min():g} to {temperatures.max():g} C", "V",
                      number(float(curves["minus_3sigma"].min()), "V"), number(typical, "V"),
                      number(float(curves["plus_3sigma"].max()), "V"), rows[name]["limit"],
                      "typ is the mean at 27 C", source])
    return lines


# notes printed under the measured table, for the rows that it holds
ROW_NOTES = {
    "loop_stability": "loop_stability: the loop bench's break also opens xp2's diode connection and overstates "
                      "the closed loop's margin (doc/benches.rst, Figures).",
}


def row_notes(rows):
    names = {row["name"] for row in rows}
    return [note for name, note in ROW_NOTES.items() if name in names]


def list_table(lines, header, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return "\n".join(text) + "\n"


def write_characteristics(path, run_name, source, rows, stretch, values, records):
    header = ["Figure", "Unit", "Min", "Typ", "Max", "Limit", "Note", "Source"]
    measured = table_rows(rows, values, source)
    for line in stretch:
        if line["Status"].startswith("not measured"):
            measured.append([f"{line['Row']}, stretch row", line["Unit"], "", "", "", line["Limit"], "",
                             "not measured in this run"])
        else:
            measured.append([f"{line['Row']}, stretch row", line["Unit"], line["Least"], "", line["Greatest"],
                             line["Limit"], line["Status"], "model"])
    model = model_rows(records, {row["name"]: row for row in rows})
    breakdown = []
    for rail, label in (("io", "VDDIO trip"), ("core", "core trip")):
        shares, total = variance_shares(records["sigma_breakdown"][rail])
        for name, sigma in records["sigma_breakdown"][rail].items():
            breakdown.append([label, name, f"{sigma:.2f}", f"{shares[name] * 100:.1f} %"])
        breakdown.append([label, "root sum of squares", f"{total:.2f}", ""])

    text = [f".. Generated by {GENERATOR} from the sign-off run ({run_name}) and the model records "
            f"({records['run']}). Do not edit.", ""]
    text.append(f"The figures below come from {run_name}, simulated from the {source}. Min and max are taken "
                "over the corners tt, slow_cold and fast_hot and the temperatures that each row names, and typ "
                "is the tt value at 27 C. A row with mismatch samples gives their statistics, and typ is then "
                "their mean.")
    text.append("")
    text.append(list_table(measured, header, [30, 6, 9, 9, 9, 12, 14, 11]))
    for note in row_notes(rows):
        text.append(note)
        text.append("")
    text.append(f"The model's figures come from {records['run']}.")
    text.append("")
    text.append(list_table(model, header, [30, 6, 9, 9, 9, 12, 14, 11]))
    text.append(f"The model splits the untrimmed trip sigma by source as follows ({records['run']}).")
    text.append("")
    text.append(list_table(breakdown, ["Trip", "Source", "Sigma (mV)", "Share of the variance"]))
    with open(path, "w") as handle:
        handle.write("\n".join(text))
    log(f"wrote {path}")


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the maktrip datasheet plots and tables.")
    parser.add_argument("--run-dir", default=os.path.join(ROOT, RUN_DIR))
    parser.add_argument("--records", default=os.environ.get("DATASHEET_RECORDS") or os.path.join(ROOT, RECORDS))
    parser.add_argument("--run", default=os.environ.get("DATASHEET_RUN"),
                        help="text naming the sign-off run (default: its commit, when the inputs match HEAD)")
    parser.add_argument("--out", default=os.path.join(ROOT, OUT_DIR))
    options = parser.parse_args(argv)

    try:
        # read the run's tables and the model records before writing anything
        run_dir = options.run_dir
        log(f"reading {run_dir}")
        report = read_report(os.path.join(run_dir, "report.json"))
        values = read_values(os.path.join(run_dir, "spec", "values.csv"))
        table_path = os.path.join(run_dir, "spec", "table.md")
        rows, stretch = join_rows(report, read_table(table_path), table_path)
        rows_by_name = {row["name"]: row for row in rows}
        for name in ("trip_io_trimmed", "trip_core_trimmed", "trim_step", "spread_io", "spread_core"):
            if name not in rows_by_name or name not in values:
                raise DatasheetError(f"the run has no row {name}")
        source = source_of_run(run_dir)
        run_name = options.run or default_run_name(report, ROOT)
        log(f"run: {run_name}; netlists: {source}")
        log(f"reading {options.records}")
        records = read_records(options.records)
        log(f"model records: {records['run']}")
        spread = spread_summary([(where, value) for where, value, _ in values["spread_io"]])
        trips = untrimmed_samples(run_dir, spread)

        # write the plots, then the table
        os.makedirs(options.out, exist_ok=True)
        footer = f"{run_name}, {source}"
        model_footer = f"model: {records['run']}"
        plot_trimmed(values, rows_by_name, run_dir, os.path.join(options.out, "trimmed_trip.png"), footer)
        plot_codes(run_dir, rows_by_name["trim_step"]["limit"], os.path.join(options.out, "trim_codes.png"), footer)
        plot_powerup(run_dir, os.path.join(options.out, "powerup.png"), footer)
        plot_brownout(run_dir, os.path.join(options.out, "brownout.png"), footer)
        plot_startup(run_dir, os.path.join(options.out, "startup.png"), footer)
        plot_histogram(trips, records["untrimmed_io_v"], rows_by_name["spread_io"]["limit"],
                       os.path.join(options.out, "untrimmed_io_histogram.png"),
                       f"samples: {footer}; {model_footer}")
        plot_model_trimmed(records, rows_by_name, os.path.join(options.out, "model_trimmed_trip.png"),
                           model_footer)
        write_characteristics(os.path.join(options.out, "characteristics.rst"), run_name, source, rows,
                              stretch, values, records)
    except DatasheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
