#!/usr/bin/env python3
"""Command bench `trim`: the code searched at 27 C, 1.8 V and 1 mA, then VOUT judged at the line and load extremes."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim" / "trim.sp"
TOP_LEVEL = ROOT / "netlist" / "jaldo.spice"

LEVELS = {0: 1.000, 1: 1.200}
VREF = 0.5
VREF_ERRORS = {"low": -0.03, "high": 0.03}
CODES = range(-16, 16)
LINE = (1.62, 1.98)
LSB = 0.00324
WINDOW = 2
LOADS_MA = (0.05, 5.0)

PINS = ["v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
COLUMNS = ["v(vout)", "v(vin)", "v(load)", "v(vref_source)", "v(range)", "v(code)"] + PINS


class BenchError(Exception):
    pass


def nearest_code(vout_by_code, level):
    """The code whose VOUT is nearest the level; of two equally near, the smaller code in magnitude.

    VOUT rises with the code, so a code whose neighbours were both tried, or that ends the range, is the nearest of all.
    """
    if not vout_by_code:
        raise BenchError("no code was tried")
    best = min(vout_by_code, key=lambda code: (abs(vout_by_code[code] - level), abs(code)))
    for neighbour in (best - 1, best + 1):
        if neighbour in CODES and neighbour not in vout_by_code:
            raise BenchError(f"code {best} is nearest {level} V of those tried, but code {neighbour} was not tried")
    return best


def error_mv(point):
    return abs(point["vout"] - LEVELS[point["range"]]) * 1e3


def worst_point(points):
    """The point of largest |VOUT - level|."""
    if not points:
        raise BenchError("nothing was judged")
    return max(points, key=error_mv)


def decoded(levels, vin):
    """The code that pin voltages carry, each read against VIN / 2, two's complement with TRIM4 first."""
    word = sum(int(level > vin / 2) << bit for bit, level in zip(range(4, -1, -1), levels))
    return word - 32 if word > 15 else word


def vref_name(vref):
    for name, error in VREF_ERRORS.items():
        if abs(vref - VREF * (1 + error)) < 1e-6:
            return name
    raise BenchError(f"VREF {vref} V is neither 3% low nor 3% high")


def read_table(path):
    """Rows of a wrdata file with vector names, each checked for the code that its pins carried."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no data")
    names = lines[0]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise BenchError(f"{path.name} has no column {', '.join(missing)}")
    points = []
    for words in lines[1:]:
        try:
            values = dict(zip(names, (float(word) for word in words), strict=True))
        except ValueError:
            raise BenchError(f"{path.name}: unreadable row: {' '.join(words)}") from None
        vin = values["v(vin)"]
        code = round(values["v(code)"])
        read = decoded([values[pin] for pin in PINS], vin)
        if read != code or abs(values["v(code)"] - code) > 1e-6:
            raise BenchError(f"{path.name}: code {values['v(code)']} was set but the pins carried {read}")
        points.append({"range": int(values["v(range)"] > vin / 2), "vref": vref_name(values["v(vref_source)"]),
                       "code": code, "vin": vin, "load_ma": values["v(load)"], "vout": values["v(vout)"]})
    return points


def searched_by_code(points):
    found = {}
    for point in points:
        found.setdefault((point["range"], point["vref"]), {})[point["code"]] = point["vout"]
    return found


def saved():
    return " ".join(COLUMNS)


def search_file(rng, error, untrimmed=False):
    return f"search_range{rng}_{error}{'_untrimmed' if untrimmed else ''}.txt"


def control_search(ranges):
    """Code 0 first, then the five codes around the one that an ideal string predicts from it."""
    lines = ["option temp=27", "alter vvin dc=1.8", "alter vload dc=1"]
    for rng in ranges:
        for error in VREF_ERRORS:
            lines += [f"alter vrange_bit dc={rng}", f"alter vref dc={VREF * (1 + VREF_ERRORS[error]):.6g}",
                      "let untrimmed = 0", "alter vcode dc=0", "op", f"wrdata {search_file(rng, error, True)} {saved()}",
                      "let const.untrimmed = v(vout)", "setplot const",
                      f"let centre = floor((1 - untrimmed / {LEVELS[rng]}) / {LSB} + 0.5)",
                      f"let low = {CODES[0]}", f"let high = {CODES[0] + 2 * WINDOW}",
                      f"if centre gt {CODES[0] + WINDOW}",
                      f"  let low = centre - {WINDOW}", f"  let high = centre + {WINDOW}", "end",
                      f"if centre gt {CODES[-1] - WINDOW}",
                      f"  let low = {CODES[-1] - 2 * WINDOW}", f"  let high = {CODES[-1]}", "end",
                      "dc vcode $&low $&high 1", f"wrdata {search_file(rng, error)} {saved()}", "destroy all"]
    return lines


def judge_file(rng, error):
    return f"judge_range{rng}_{error}.txt"


def control_judge(codes, temperature):
    low, high = LOADS_MA
    lines = [f"option temp={temperature:g}"]
    for (rng, error), code in sorted(codes.items()):
        lines += [f"alter vrange_bit dc={rng}", f"alter vref dc={VREF * (1 + VREF_ERRORS[error]):.6g}",
                  f"alter vcode dc={code}",
                  f"dc vload {low:g} {high:g} {high - low:g} vvin {LINE[0]:g} {LINE[1]:g} {LINE[1] - LINE[0]:.6g}",
                  f"wrdata {judge_file(rng, error)} {saved()}", "destroy all"]
    return lines


def write_deck(name, folder, header, netlist, control):
    lines = DECK.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {TOP_LEVEL}"]
    body = lines[1:]
    start = body.index(".control")
    setup = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {saved()}"]
    deck += body[:start + 1] + setup + control + body[start + 1:]
    run = folder / f"{name}.sp"
    run.write_text("\n".join(deck) + "\n")
    return run


def run_deck(run, outputs):
    log = run.with_suffix(".log")
    for output in outputs:
        (run.parent / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", run.name, "-o", log.name], cwd=run.parent, capture_output=True,
                            text=True)
    text = log.read_text() if log.is_file() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {run} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "failed" in line.lower():
            raise BenchError(f"{run}: {line.strip()} (see {log})")
    points = []
    for output in outputs:
        points += read_table(run.parent / output)
    return points


def ranges_to_run():
    chosen = os.environ.get("SIGNOFF_RANGE")
    if chosen is None:
        return sorted(LEVELS)
    try:
        rng = int(float(chosen))
    except ValueError:
        raise BenchError(f"range {chosen} is not a number") from None
    if rng not in LEVELS:
        raise BenchError(f"range {chosen} is neither 0 nor 1")
    return [rng]


def extreme_name(vin, load_ma):
    load = f"{load_ma:g}ma" if load_ma >= 1 else f"{load_ma * 1e3:g}ua"
    return f"{vin:.2f}".replace(".", "v") + "_" + load


def search(folder, header, netlist, ranges):
    outputs = [search_file(rng, error, untrimmed) for rng in ranges for error in VREF_ERRORS
               for untrimmed in (True, False)]
    points = run_deck(write_deck("search", folder, header, netlist, control_search(ranges)), outputs)
    searched = searched_by_code(points)
    codes = {}
    for rng in ranges:
        for error in VREF_ERRORS:
            if 0 not in searched.get((rng, error), {}):
                raise BenchError(f"the search gave no untrimmed VOUT for range {rng}, VREF {error}")
            codes[(rng, error)] = nearest_code(searched[(rng, error)], LEVELS[rng])
    return searched, codes


def check_judged(points, codes):
    """Every searched setting judged at each line and load extreme, once."""
    expected = sorted((vin, load) for vin in LINE for load in LOADS_MA)
    for (rng, error), code in codes.items():
        seen = sorted((point["vin"], point["load_ma"]) for point in points
                      if point["range"] == rng and point["vref"] == error and point["code"] == code)
        if len(seen) != len(expected) or any(abs(a - b) > 1e-6 for pair in zip(seen, expected)
                                                 for a, b in zip(*pair)):
            raise BenchError(f"range {rng}, VREF {error}, code {code}: judged at {seen}, not at {expected}")
    if len(points) != len(codes) * len(expected):
        raise BenchError(f"{len(points)} points judged, not {len(codes) * len(expected)}")


def judge(folder, header, netlist, codes, temperature):
    outputs = [judge_file(rng, error) for rng, error in sorted(codes)]
    points = run_deck(write_deck("judge", folder, header, netlist, control_judge(codes, temperature)), outputs)
    check_judged(points, codes)
    return points


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"error: trim: {missing} is not set or not a number", file=sys.stderr)
        return 1

    try:
        ranges = ranges_to_run()
        searched, codes = search(folder, header, netlist, ranges)
        judged = judge(folder, header, netlist, codes, temperature)
        worst = worst_point(judged)
    except BenchError as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1

    print(f"vout_trimmed_mv = {error_mv(worst):.6g}")
    for (rng, error), code in sorted(codes.items()):
        untrimmed = searched[(rng, error)][0]
        print(f"code_range{rng}_vref_{error} = {code}")
        print(f"untrimmed_range{rng}_vref_{error}_mv = {(untrimmed - LEVELS[rng]) * 1e3:.6g}")
    for rng in ranges:
        worst_in_range = worst_point([point for point in judged if point["range"] == rng])
        print(f"vout_trimmed_range{rng}_mv = {error_mv(worst_in_range):.6g}")
        for vin in LINE:
            for load in LOADS_MA:
                points = [point for point in judged if point["range"] == rng and abs(point["vin"] - vin) < 1e-6
                          and abs(point["load_ma"] - load) < 1e-6]
                print(f"error_range{rng}_{extreme_name(vin, load)}_mv = {error_mv(worst_point(points)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
