#!/usr/bin/env python3
"""Plots the input and held current of the function testbench from its wrdata file."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(data_path, image_path):
    try:
        data = np.loadtxt(data_path, ndmin=2)
    except (OSError, ValueError) as error:
        print(f"plot_function: cannot read {data_path}: {error}", file=sys.stderr)
        return 1
    if data.shape[1] != 8:
        print(f"plot_function: {data_path} does not hold the function testbench's four vectors", file=sys.stderr)
        return 1
    time = data[:, 0] * 1e6
    clock, held, current = data[:, 1], data[:, 3] * 1e9, data[:, 5] * 1e9

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    tracking = clock > 0.5 * clock.max()
    axis.fill_between(time, -5, 5, where=tracking, color="0.92", step="mid", label="track")
    axis.plot(time, current, color="tab:blue", label="input")
    axis.plot(time, -held, color="tab:red", label="held, inverted")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential current (nA)")
    axis.set_ylim(-5, 5)
    axis.set_xlim(time[0], time[-1])
    axis.legend(loc="lower left", fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(image_path)
    print(f"plot_function: wrote {image_path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_function.py FUNCTION_DAT IMAGE_PNG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
