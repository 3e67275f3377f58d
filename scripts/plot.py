#!/usr/bin/env python3
"""Plots of a bench's waveforms, for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def cycle(record, output, title):
    time, (vout, enable, load_ma) = measure.load(record, ["v(vout)", "v(en)", "v(load)"])
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6), gridspec_kw={"height_ratios": [3, 1, 1]})
    axes[0].plot(time * 1e6, vout, lw=0.8)
    axes[0].axhspan(0.970, 1.030, color="tab:green", alpha=0.15, label="1.000 V +-30 mV")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_ylim(-0.05, 1.25)
    axes[0].legend(loc="lower right")
    axes[1].plot(time * 1e6, enable, color="tab:orange", lw=0.8)
    axes[1].set_ylabel("EN (V)")
    axes[2].plot(time * 1e6, load_ma, color="tab:red", lw=0.8)
    axes[2].set_ylabel("load (mA)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--title", default="jaldo cycle")
    args = parser.parse_args()
    try:
        cycle(args.record, args.output, args.title)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
