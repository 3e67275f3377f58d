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


CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}


def corner_records(runs, bench):
    records = []
    for folder in sorted(Path(runs).glob("*")):
        record = folder / f"{bench}.txt"
        if folder.is_dir() and record.exists():
            records.append((folder.name, record))
    if not records:
        raise measure.MeasureError(f"no {bench}.txt under {runs}")
    return records


def overlay(runs, output, title, bench, signal, window_us, shift_us, ylabel, limit=None):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner, record in corner_records(runs, bench):
        time, (trace,) = measure.load(record, [signal])
        shown = (time * 1e6 >= window_us[0]) & (time * 1e6 <= window_us[1])
        axis.plot(time[shown] * 1e6 - shift_us, trace[shown], lw=0.9, label=corner,
                  color=CORNER_COLOURS.get(corner[:2], None))
    if limit is not None:
        axis.axhline(limit, color="grey", ls="--", lw=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["cycle", "wake", "step"])
    parser.add_argument("record", help="cycle.txt for a cycle, the bench's run folder of corners otherwise")
    parser.add_argument("output")
    parser.add_argument("--title", default="jaldo")
    args = parser.parse_args()
    try:
        if args.kind == "cycle":
            cycle(args.record, args.output, args.title)
        elif args.kind == "wake":
            overlay(args.record, args.output, args.title, "wake", "v(vout)", (0.5, 4.0), 1.0, "VOUT (V)", 1.1)
        else:
            overlay(args.record, args.output, args.title, "step", "v(vout)", (9.5, 14.0), 10.0, "VOUT (V)")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
