"""ngspice runs of command benches"""

import os
import subprocess

import measure

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PARENTS = ["cells/bandgap.spice", "cells/maktrip.spice"]


def environment(name):
    """A setting that the sign-off gives every command bench."""
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set: run this bench through signoff")
    return value


def include_lines(paths=None):
    """The kit models, the leaf cells and the parents, as .include cards, or the given files."""
    if paths is not None:
        for path in paths:
            if not os.path.isfile(path):
                raise measure.MeasureError(f"{path} is missing")
        return [f'.include "{path}"' for path in paths]
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = environment(name)
        if not os.path.isfile(path):
            raise measure.MeasureError(f"{name} names {path}, which does not exist")
        lines.append(f'.include "{path}"')
    for parent in PARENTS:
        path = os.path.abspath(parent)
        if not os.path.isfile(path):
            raise measure.MeasureError(f"{parent} is missing")
        lines.append(f'.include "{path}"')
    return lines


def run_deck(folder, name, title, body, control, includes=None):
    """Write name.sp in folder, run ngspice on it, and return the log's text."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(title + "\n")
        handle.write("\n".join(include_lines(includes)) + "\n")
        handle.write(body.strip() + "\n")
        handle.write(".control\nset wr_singlescale\nset wr_vecnames\n")
        handle.write("\n".join(control) + "\n.endc\n.end\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    print(f"running {name}", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    problems = measure.log_errors(log)
    if problems:
        raise measure.MeasureError(f"{log}: {problems[0]}")
    with open(log) as handle:
        return handle.read()
