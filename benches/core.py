"""Bandgap core, drawn against its schematic"""

import os

import measure
import spicerun

# Ports read at the operating point, and the current into each branch (the mirror's at 27 C)
PORTS = ["ea", "eb", "vrefraw"] + [f"t{tap}" for tap in range(16)]
BRANCH_CURRENT = 1.08e-6
# an emitter held by a live pnp
EMITTER_LIVE = (0.3, 1.0)

BODY = f"""
iea 0 ea {BRANCH_CURRENT}
ieb 0 eb {BRANCH_CURRENT}
iref 0 vrefraw {BRANCH_CURRENT}
xcore 0 ea eb vrefraw {' '.join(PORTS[3:])} bandgap_core
"""


def core_run(folder, name, netlist):
    """Operating point of the core from one netlist, as a dict of port voltages."""
    columns = [f"v({port})" for port in PORTS]
    # two points, because a record needs two rows; the first, at the design current, is read
    control = [f"dc iref {BRANCH_CURRENT} {BRANCH_CURRENT * 1.001} {BRANCH_CURRENT * 0.001}",
               f"wrdata {name}.txt {' '.join(columns)}"]
    includes = [spicerun.environment("SIGNOFF_HEADER"), netlist]
    spicerun.run_deck(folder, name, f"maktrip bandgap core from {name}", BODY, control, includes)
    table = measure.read_table(os.path.join(folder, f"{name}.txt"), columns)
    voltages = {port: float(table[f"v({port})"][0]) for port in PORTS}
    for emitter in ("ea", "eb"):
        if not EMITTER_LIVE[0] <= voltages[emitter] <= EMITTER_LIVE[1]:
            raise measure.MeasureError(f"{name}: {emitter} is at {voltages[emitter]:.4f} V, so its pnp "
                                       f"does not conduct")
    return voltages


def largest_shift(drawn, schematic):
    """The port whose voltage moved most from the schematic, and the shift in V, with its sign."""
    if sorted(drawn) != sorted(schematic) or not drawn:
        raise measure.MeasureError(f"ports {sorted(drawn)} and {sorted(schematic)} differ")
    port = max(sorted(drawn), key=lambda name: abs(drawn[name] - schematic[name]))
    return port, drawn[port] - schematic[port]


def run():
    folder = measure.run_dir()
    drawn = core_run(folder, "drawn", spicerun.environment("SIGNOFF_NETLIST"))
    schematic_path = os.path.abspath("cells/bandgap_core.spice")
    if not os.path.isfile(schematic_path):
        raise measure.MeasureError("cells/bandgap_core.spice is missing")
    schematic = core_run(folder, "schematic", schematic_path)
    for port in PORTS:
        print(f"{port}: drawn {drawn[port]:.6f} V, schematic {schematic[port]:.6f} V", flush=True)
    port, shift = largest_shift(drawn, schematic)
    print(f"largest shift at {port}", flush=True)
    print(f"t7 (code 0111) shift {(drawn['t7'] - schematic['t7']) * 1e3:.4f} mV", flush=True)
    measure.figure("port_shift_mv", shift * 1e3)


if __name__ == "__main__":
    measure.main(run)
