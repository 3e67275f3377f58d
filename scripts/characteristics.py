#!/usr/bin/env python3
"""Electrical characteristics, min, typical and max over the corners, from a signoff run's folder."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import CORNERS, TableError, read_values  # noqa: E402

TYPICAL = CORNERS[0]

# parameter, condition, unit, source (a row of values.csv, or bench.figure printed in the bench's log), and the
# worst value of a corner that has several
CHARACTERISTICS = [
    ("Output voltage, mean -3 sigma", "VIN 1.62-1.98 V, 50 uA-5 mA, untrimmed, 30 mismatch samples", "V",
     "row:vout_low", "lowest"),
    ("Output voltage, mean +3 sigma", "VIN 1.62-1.98 V, 50 uA-5 mA, untrimmed, 30 mismatch samples", "V",
     "row:vout_high", "highest"),
    ("Line regulation", "VOUT at VIN 1.8 V less at 1.62 V, 5 mA", "mV", "row:line_drop", "highest"),
    ("Lowest VIN in regulation", "VOUT within 1% of its value at VIN 1.8 V, 1 mA", "V",
     "row:dropout_1ma", "highest"),
    ("Lowest VIN in regulation", "VOUT within 1% of its value at VIN 1.8 V, 5 mA", "V",
     "row:dropout_5ma", "highest"),
    ("Ground current", "VIN current less load current, 50 uA", "uA", "row:ground_current", "highest"),
    ("Sleep current", "EN low, no load, 85 C", "uA", "row:sleep_current", "highest"),
    ("Wake-up time", "EN rising to VOUT within 1%, 1 mA as a 1 kOhm resistor", "us", "row:wake_time", "highest"),
    ("Wake-up time", "EN rising to VOUT within 1%, 50 uA as a 20 kOhm resistor", "us", "row:wake_light_time",
     "highest"),
    ("Peak VOUT in wake-up", "1 mA as a 1 kOhm resistor", "V", "row:wake_overshoot", "highest"),
    ("Peak VOUT in wake-up", "50 uA as a 20 kOhm resistor", "V", "row:wake_light_overshoot", "highest"),
    ("Undershoot", "load step 0.5 to 5 mA, 100 ns edge", "mV", "row:undershoot", "highest"),
    ("Ripple rejection", "10 kHz, 5 mA", "dB", "row:psrr_10k", "lowest"),
    ("Ripple rejection", "1 MHz, 5 mA", "dB", "row:psrr_1m", "lowest"),
    ("Phase margin", "50 uA and 5 mA, lowest", "deg", "row:phase_margin", "lowest"),
    ("Output noise", "10 Hz to 100 kHz, 1 mA, reference noise excluded", "uV rms", "row:output_noise", "highest"),
    ("Output noise", "10 Hz to 100 kHz, 5 mA, reference noise excluded", "uV rms", "row:output_noise_heavy", "highest"),
    ("VOUT error through an EN glitch", "EN low for 30-100 ns, 1 mA and 5 mA", "mV", "row:glitch_hold", "highest"),
    ("Average VIN current, model", "bursts of 200 us at 5 mA every 10 ms", "uA", "row:burst_current", "highest"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def logged(spec, bench, name, corner):
    folder = Path(spec) / bench / corner
    logs = [folder / "run.log", folder / "command.log"]
    found = None
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match and match.group(1) == name:
                try:
                    found = float(match.group(2))
                except ValueError:
                    raise TableError(f"{log}: unreadable value for {name}: {match.group(2)}") from None
    if found is None:
        raise TableError(f"no {name} in the logs of {folder}")
    return found


def per_corner(spec, values, rows, source, pick):
    """The figure at each corner where it was measured, the worst where a corner has several."""
    kind, _, name = source.partition(":")
    result = {}
    if kind == "row":
        row = rows.get(name)
        if row is None:
            raise TableError(f"no row {name} in the configuration")
        for corner in CORNERS:
            found = values.get((name, corner))
            if found:
                result[corner] = min(found) if pick == "lowest" else max(found)
        if not result:
            raise TableError(f"row {name} has no value in values.csv")
        return result
    bench, _, figure = source.partition(".")
    return {corner: logged(spec, bench, figure, corner) for corner in CORNERS}


def table(spec, rows, characteristics=CHARACTERISTICS):
    values = read_values(Path(spec) / "values.csv")
    lines = []
    for parameter, condition, unit, source, pick in characteristics:
        found = per_corner(spec, values, rows, source, pick)
        numbers = list(found.values())
        typical = found.get(TYPICAL)
        if len(found) == 1:
            low = high = ""
        else:
            low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
        lines.append([parameter, condition, low, f"{typical:.4g}" if typical is not None else "", high, unit])
    return lines


HEAD = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit"]

# the model's figure beside the transistors': unit, the model bench's figure, the transistors' source and pick
COMPARED = [
    ("Wake-up time at 1 mA", "us", "model.wake_us", "model.wake_transistor_us", "highest"),
    ("VOUT at 1 mA", "V", "model.vout_v", "model.vout_transistor_v", "highest"),
    ("Undershoot, 0.5 to 5 mA in 100 ns", "mV", "model.undershoot_mv", "row:undershoot", "highest"),
    ("Ripple rejection at 10 kHz, 5 mA", "dB", "model.psrr_10k_db", "row:psrr_10k", "lowest"),
    ("Ripple rejection at 1 MHz, 5 mA", "dB", "model.psrr_1m_db", "row:psrr_1m", "lowest"),
]

MODEL_HEAD = ["Figure", "Unit"] + [f"{corner}: model / transistors" for corner in CORNERS]


def model_table(spec, rows, compared=COMPARED):
    values = read_values(Path(spec) / "values.csv")
    lines = []
    for figure, unit, model_source, transistor_source, pick in compared:
        model = per_corner(spec, values, rows, model_source, pick)
        transistors = per_corner(spec, values, rows, transistor_source, pick)
        cells = []
        for corner in CORNERS:
            if corner not in model or corner not in transistors:
                raise TableError(f"{figure}: no value at {corner}")
            cells.append(f"{model[corner]:.4g} / {transistors[corner]:.4g}")
        lines.append([figure, unit] + cells)
    return lines


def restructured(lines, head=HEAD):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [head] + lines:
        out.append("   * - " + line[0])
        out += [("     - " + cell) if cell else "     -" for cell in line[1:]]
    return "\n".join(out)


def main():
    import tomllib

    from results_table import rows_of

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("spec", help="the run's spec folder, with values.csv and a folder for each bench")
    parser.add_argument("--model", action="store_true", help="the model beside the transistors")
    args = parser.parse_args()
    try:
        rows = {row["name"]: row for row in rows_of(args.config)}
        if args.model:
            print(restructured(model_table(args.spec, rows), MODEL_HEAD))
        else:
            print(restructured(table(args.spec, rows)))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
