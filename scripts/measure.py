#!/usr/bin/env python3
"""Figures of jaldo's transient benches, read from the waveforms a deck writes with wrdata."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# output level of each range, by the deck parameter range
LEVELS = {0: 1.000, 1: 1.200}


class MeasureError(Exception):
    pass


def load(path, names, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: the first line is not a wrdata header starting with '{scale}'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns on at least two rows")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    # a nested dc sweep restarts its inner scale, so only time and frequency must rise
    time = columns[scale]
    if scale != "v-sweep" and np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return time, [columns[name.lower()] for name in names]


def rising_edges(time, signal, level):
    above = signal > level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return [crossing(time, signal, i, level) for i in index]


def falling_edges(time, signal, level):
    above = signal > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    return [crossing(time, signal, i, level) for i in index]


def crossing(time, signal, i, level):
    step = signal[i + 1] - signal[i]
    share = 0.0 if step == 0 else (level - signal[i]) / step
    return time[i] + share * (time[i + 1] - time[i])


def settle_time(time, vout, start, tolerance=0.01, final_window=0.5e-6):
    """Time from start until vout stays within tolerance of its final value, the mean over the last final_window."""
    if start >= time[-1] - final_window:
        raise MeasureError("the record ends before the settling window")
    tail = vout[time >= time[-1] - final_window]
    final = np.mean(tail)
    band = abs(final) * tolerance
    if np.ptp(tail) > band:
        raise MeasureError("the output still moves in the settling window at the end of the record")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(vout - final) > band))
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last >= len(time) - 1:
        raise MeasureError("the output is still outside its band at the end of the record")
    level = final + band if vout[last] > final else final - band
    return crossing(time, vout, last, level) - start, final


def undershoot(time, vout, step_time, before=0.5e-6, after=3e-6):
    """Drop below the settled value before a load step, in volts."""
    settled = vout[(time >= step_time - before) & (time < step_time)]
    window = vout[(time >= step_time) & (time <= step_time + after)]
    if settled.size == 0 or window.size == 0:
        raise MeasureError("no samples around the load step")
    return float(np.mean(settled) - np.min(window))


def load_edges(time, load_ma, fast=1.0):
    """Intervals where the load moves faster than fast mA/us: the steps, not the ramps."""
    rate = np.abs(np.diff(load_ma)) / np.maximum(np.diff(time), 1e-15) * 1e-6
    moving = rate > fast
    edges, start = [], None
    for i, value in enumerate(moving):
        if value and start is None:
            start = time[i]
        if not value and start is not None:
            edges.append((start, time[i]))
            start = None
    if start is not None:
        edges.append((start, time[-1]))
    return edges


def regulation_windows(time, enable, load_ma, high, after_enable=2e-6, after_edge=2e-6):
    """Where the regulator must hold its output: from after_enable past each enable edge until it falls,
    less after_edge past each fast load edge."""
    rises = rising_edges(time, enable, high / 2)
    falls = falling_edges(time, enable, high / 2)
    if enable[0] > high / 2:
        raise MeasureError("enable starts high, so no wake-up is recorded")
    if not rises:
        raise MeasureError("enable never rises")
    windows = []
    for rise in rises:
        end = min([fall for fall in falls if fall > rise], default=time[-1])
        windows.append((rise + after_enable, end))
    for start, stop in load_edges(time, load_ma):
        cut = (start, stop + after_edge)
        windows = [piece for window in windows for piece in subtract(window, cut)]
    return [window for window in windows if window[1] > window[0]]


def subtract(window, cut):
    start, stop = window
    if cut[1] <= start or cut[0] >= stop:
        return [window]
    return [piece for piece in ((start, cut[0]), (cut[1], stop)) if piece[1] > piece[0]]


def output_level(environment):
    """The output voltage of the range that signoff passes in SIGNOFF_RANGE, 1.000 V where none is given."""
    text = environment.get("SIGNOFF_RANGE", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_RANGE is '{text}', not a number") from None
    if value not in LEVELS:
        raise MeasureError(f"SIGNOFF_RANGE is {text}, not one of {sorted(LEVELS)}")
    return LEVELS[int(value)]


def regulation_error(time, vout, windows, target=LEVELS[0]):
    if not windows:
        raise MeasureError("no regulation window")
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no samples from {start:.3g} s to {stop:.3g} s")
        worst = max(worst, float(np.max(np.abs(vout[inside] - target))))
    return worst


def wake(folder):
    time, (vout, enable) = load(Path(folder) / "wake.txt", ["v(vout)", "v(en)"])
    rise = rising_edges(time, enable, np.max(enable) / 2)
    if len(rise) != 1:
        raise MeasureError(f"expected one enable edge, found {len(rise)}")
    settle, final = settle_time(time, vout, rise[0])
    return {"settle_us": settle * 1e6, "peak_v": float(np.max(vout[time >= rise[0]])), "final_v": final}


def step(folder):
    time, (vout, load_ma) = load(Path(folder) / "step.txt", ["v(vout)", "v(load)"])
    edges = load_edges(time, load_ma)
    if len(edges) != 1:
        raise MeasureError(f"expected one load step, found {len(edges)}")
    return {"undershoot_mv": undershoot(time, vout, edges[0][0]) * 1e3}


def cycle(folder, target=LEVELS[0]):
    time, (vout, enable, load_ma) = load(Path(folder) / "cycle.txt", ["v(vout)", "v(en)", "v(load)"])
    windows = regulation_windows(time, enable, load_ma, np.max(enable))
    return {"vout_err_mv": regulation_error(time, vout, windows, target) * 1e3, "windows": len(windows)}


def start(folder):
    """Reference current within 10% of its final value for good: from EN rising, and from VIN at 95% on each ramp."""
    names = ["i(vib1)", "i(vib2)", "i(vib3)", "v(vin1)", "v(vin2)", "v(vin3)", "v(en1)"]
    time, (current_en, current_fast, current_slow, _, vin_fast, vin_slow, enable) = load(Path(folder) / "start.txt", names)
    figures = {}
    cases = [("bias_en_us", current_en, enable, 0.5), ("bias_ramp_fast_us", current_fast, vin_fast, 0.95),
             ("bias_ramp_slow_us", current_slow, vin_slow, 0.95)]
    for name, current, edge, share in cases:
        rises = rising_edges(time, edge, share * np.max(edge))
        if len(rises) != 1:
            raise MeasureError(f"{name}: expected one rising edge, found {len(rises)}")
        figures[name] = settle_time(time, current, rises[0], tolerance=0.10, final_window=1e-6)[0] * 1e6
    figures["bias_us"] = max(figures.values())
    return figures


# the clamp takes vg from about 1.05 v in regulation to some 45 mv within 0.1 us of the filter's expiry, then slowly
# on to 0 v; under 100 mv the array is off at any sleep level of vout
CLAMPED_V = 0.100


def sleep_entries(time, enable, vg, high, clamped=CLAMPED_V):
    """EN's low pulses after its first rise, and how many of them ended with VG never clamped."""
    rises = rising_edges(time, enable, high / 2)
    falls = [fall for fall in falling_edges(time, enable, high / 2) if rises and fall > rises[0]]
    missed = 0
    for fall in falls:
        end = min([rise for rise in rises if rise > fall], default=None)
        if end is None:
            if time[-1] - fall < 1e-6:
                raise MeasureError(f"the record ends {(time[-1] - fall) * 1e6:.3g} us after EN's last fall")
            end = time[-1]
        low = (time >= fall) & (time <= end)
        if not np.any(low) or np.min(vg[low]) > clamped:
            missed += 1
    return len(falls), missed


def wake_margins(time, vout, enable, ready, load_ma, high):
    """READY's delay after EN less the output's own settling to 1% of its value for good, at each READY rise."""
    en_rises = rising_edges(time, enable, high / 2)
    en_falls = falling_edges(time, enable, high / 2)
    edges = [start for start, _ in load_edges(time, load_ma)]
    margins = []
    for ready_rise in rising_edges(time, ready, 0.5):
        before = [edge for edge in en_rises if edge < ready_rise]
        if not before:
            raise MeasureError("READY rises before EN")
        rise = before[-1]
        end = min([moment for moment in en_falls + edges if moment > ready_rise], default=time[-1])
        window = (time > rise) & (time <= end)
        if end - ready_rise < 0.5e-6:
            raise MeasureError(f"only {(end - ready_rise) * 1e6:.3g} us of regulation after READY rises")
        settle, _ = settle_time(time[window], vout[window], rise)
        margins.append((ready_rise - rise - settle) * 1e6)
    if not margins:
        raise MeasureError("READY never rises")
    return margins


def cosim(folder):
    """Worst VOUT error against its range's level while READY is high, outside 2 us after each load edge; EN's low
    pulses that left VG unclamped; READY's margin over the output's own settling."""
    names = ["v(vout)", "v(en)", "v(ready)", "v(load)", "v(xdut.vg)", "v(range)"]
    time, (vout, enable, ready, load_ma, vg, range_pin) = load(Path(folder) / "cosim.txt", names)
    high = np.max(enable)
    windows = regulation_windows(time, ready, load_ma, 1.0, after_enable=0.0)
    if not windows:
        raise MeasureError("no regulation window")
    worst = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        level = np.where(range_pin[inside] > high / 2, 1.200, 1.000)
        worst = max(worst, float(np.max(np.abs(vout[inside] - level))))
    pulses, missed = sleep_entries(time, enable, vg, high)
    if pulses == 0:
        raise MeasureError("EN never falls after its first rise")
    margins = wake_margins(time, vout, enable, ready, load_ma, high)
    return {"vout_error_mv": worst * 1e3, "sleep_entries": pulses, "missed_sleeps": missed,
            "ready_margin_us": min(margins), "windows": len(windows)}


BENCHES = {"wake": wake, "step": step, "cycle": cycle, "start": start, "cosim": cosim}
LEVELLED = {"cycle"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.bench in LEVELLED:
            figures = BENCHES[args.bench](args.folder, output_level(os.environ))
        else:
            figures = BENCHES[args.bench](args.folder)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
