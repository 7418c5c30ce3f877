"""Model records too long for CI"""

import argparse
import json
import os
import sys

import numpy as np

from model import macro

DRAWS = 10000
SEED = 1


def load(path):
    """The block-run parameters that the model bench wrote."""
    if not os.path.isfile(path):
        raise macro.ParameterError(f"{path} is missing (run the model bench through signoff first)")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise macro.ParameterError(f"{path} is not JSON: {error}") from None


def band(trips):
    """Mean and mean -/+ 3 sigma of each row (one row a temperature)."""
    mean = trips.mean(axis=1)
    spread = 3 * trips.std(axis=1, ddof=1)
    return {"mean": mean.tolist(), "minus_3sigma": (mean - spread).tolist(), "plus_3sigma": (mean + spread).tolist()}


def records(parameters, run, draws=DRAWS, seed=SEED):
    model = macro.Macro(parameters)
    index = model.trim_index
    errors = model.draws(draws, seed)
    result = {"run": run, "source": "model", "draws": draws, "seed": seed,
              "temperatures_c": model.temps.tolist()}

    # untrimmed trips at the default code
    for rail in ("io", "core"):
        print(f"records: untrimmed {rail} trip, {draws} draws", flush=True)
        result[f"untrimmed_{rail}_v"] = model.trip(index, macro.DEFAULT_CODE, rail, errors).tolist()

    # trimmed trips over temperature
    for rail in ("io", "core"):
        print(f"records: trimmed {rail} trip over temperature", flush=True)
        trimmed = model.trimmed(rail, errors)
        result[f"trimmed_{rail}_v"] = band(trimmed)
        if rail == "io":
            result["drift_io_mv"] = macro.three_sigma_bound(macro.drift(trimmed, index)) * 1e3

    # one source at a time
    print("records: sigma of the untrimmed trip by source", flush=True)
    result["sigma_breakdown"] = {"io": {}, "core": {}}
    for source in macro.Macro.SOURCES:
        alone = model.draws(draws, seed, only=[source])
        for rail in ("io", "core"):
            trips = model.trip(index, macro.DEFAULT_CODE, rail, alone)
            result["sigma_breakdown"][rail][source] = float(np.std(trips, ddof=1)) * 1e3
    # drift with one source at a time, and with none
    print("records: drift of the trimmed VDDIO trip by source", flush=True)
    result["drift_breakdown_mv"] = {}
    for source in ("none",) + macro.Macro.SOURCES:
        alone = model.draws(draws, seed, only=[] if source == "none" else [source])
        trimmed = model.trimmed("io", alone)
        result["drift_breakdown_mv"][source] = macro.three_sigma_bound(macro.drift(trimmed, index)) * 1e3
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model's long records from a model bench's parameters.")
    parser.add_argument("parameters", help="parameters.json of the model bench at tt")
    parser.add_argument("--run", required=True, help="words naming the run that made the parameters")
    parser.add_argument("--out", default="build/model/records.json")
    options = parser.parse_args(arguments)
    try:
        result = records(load(options.parameters), options.run)
    except macro.ParameterError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    with open(options.out, "w") as handle:
        json.dump(result, handle)
    print(f"records: wrote {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
