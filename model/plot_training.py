#!/usr/bin/env python3
"""Draw the training trace written by lane_model +trace=FILE."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="the run that made the trace")
    parser.add_argument("--words", type=int, default=2000, help="words to draw from the start")
    args = parser.parse_args()

    data = np.loadtxt(args.trace, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 4:
        sys.exit(f"{args.trace}: not a training trace")
    data = data[: args.words]
    word, error, code, p11 = data[:, 0], data[:, 1], data[:, 2], data[:, 3]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=100)
    axes[0].plot(word, error, lw=0.7)
    axes[0].axhline(3.2, color="grey", ls=":", lw=0.8)
    axes[0].axhline(-3.2, color="grey", ls=":", lw=0.8)
    axes[0].set_ylabel("phase error\n(codes)")
    axes[1].plot(word, code, ".", ms=1.5)
    axes[1].set_ylabel("PI code")
    axes[2].semilogy(word, np.maximum(p11, 1e-6), lw=0.8)
    axes[2].set_ylabel("P11 (codes²)")
    axes[2].set_xlabel("word")
    for axis in axes:
        axis.grid(True, lw=0.3)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
