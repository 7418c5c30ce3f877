"""Reset and reference after each VDDIO event of a review case"""

import sys

import numpy as np

TRIPS = {"io": 2.70, "core": 2.39}


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, i] for i, name in enumerate(names)}


def spans(time, flag):
    """Total time and longest single run where flag holds."""
    total, longest, since = 0.0, 0.0, None
    for i in range(1, len(time)):
        if flag[i] and since is None:
            since = time[i - 1]
        if since is not None and (not flag[i] or i == len(time) - 1):
            longest = max(longest, time[i] - since)
            total += time[i] - since
            since = None
    return total, longest


def report(table, starts, stop_after):
    time = table["time"]
    for name in TRIPS:
        supply = table[f"v(vddio_{name})"]
        reset = table[f"v(rst_{name})"]
        vref = table[f"v(x{name}.vref)"]
        for number, start in enumerate(starts):
            stop = starts[number + 1] if number + 1 < len(starts) else start + stop_after
            inside = (time >= start - 1e-6) & (time < stop - 1e-7)
            final = np.mean(vref[(time > stop - 6e-6) & (time < stop - 1e-6)])
            level = reset / np.maximum(supply, 0.1)
            low = np.min(level[inside])
            error = np.abs(vref / final - 1)
            back = time[inside][np.argmax(supply[inside] < TRIPS[name])] if np.any(supply[inside] < TRIPS[name]) else start
            after = inside & (time > back)
            rising = np.where(after & (supply >= TRIPS[name]))[0]
            back_up = time[rising[0]] if len(rising) else stop
            unsafe = after & (time >= back_up) & (level > 0.5) & (error > 0.01)
            total, longest = spans(time, unsafe)
            released = np.where(after & (time > back_up) & (level > 0.8))[0]
            release = (time[released[0]] - back_up) * 1e6 if len(released) else float("nan")
            print(f"{name} event {number}: rst_n min {low:.2f} of VDDIO, VREF {np.min(vref[after]):.3f} to "
                  f"{np.max(vref[after]):.3f} V (final {final:.4f}), first release {release:.2f} us after VDDIO is back, "
                  f"released with VREF off by more than 1 % for {total * 1e6:.2f} us (longest {longest * 1e6:.2f} us)",
                  flush=True)


if __name__ == "__main__":
    path = sys.argv[1]
    starts = [float(value) * 1e-6 for value in sys.argv[2].split(",")]
    report(load(path), starts, float(sys.argv[3]) * 1e-6)
