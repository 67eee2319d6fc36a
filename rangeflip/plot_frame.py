#!/usr/bin/env python3
"""Plot a frame written by benches/typ.spice: output, hold and the phases."""

import argparse
import sys
from pathlib import Path

import numpy as np

SIGNALS = ("out", "hold", "sum", "pad", "win", "rst_b", "p1_b", "p2_b", "p3", "p4", "smp")


def read(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS):
        raise ValueError(f"{path}: expected {2 * len(SIGNALS)} columns of wrdata output, found {data.shape}")
    time = data[:, 0]
    return time, {name: data[:, 2 * n + 1] for n, name in enumerate(SIGNALS)}


def plot(path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, traces = read(path)
    # the last frame from its edge 0 and the sample after it; the calibration before it is left out
    keep = time >= time[-1] - 227e-9
    time, traces = time[keep], {name: trace[keep] for name, trace in traces.items()}
    ns = (time - time[0]) * 1e9
    figure, (analog, phases) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), height_ratios=(3, 2))
    for name in ("out", "hold", "sum"):
        analog.plot(ns, traces[name], label=name)
    analog.set_ylabel("V")
    analog.legend(loc="lower left")
    analog.grid(alpha=0.3)
    swing = max(traces["win"].max(), 1e-3)
    for n, name in enumerate(SIGNALS[4:]):
        phases.plot(ns, n * 1.2 + traces[name] / swing, label=name)
    phases.set_yticks([n * 1.2 + 0.5 for n in range(len(SIGNALS) - 4)], SIGNALS[4:])
    phases.set_xlabel("time from the frame's start (ns)")
    phases.grid(alpha=0.3)
    analog.set_title("rangeflip, one frame at tt, 100 nA step (schematic)")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        plot(args.data, args.png)
    except (OSError, ValueError) as error:
        print(f"plot_frame.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(args.png)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
