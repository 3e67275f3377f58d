#!/usr/bin/env python3
"""Command bench `model`: block runs at the corner, the real-number model's runs, and its wake against the transistors'."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"
TOP_LEVEL = ROOT / "netlist" / "jaldo.spice"
PINS = ROOT / "benches" / "pins.sp"

# decks in the order the parameters need them, and whether each holds the top level
BLOCK_RUNS = [("pass", False), ("cout", False), ("div", False), ("loop", False), ("bias", False), ("wake", False),
              ("boost", False), ("slew", False), ("ground", True), ("sleep", True)]

PARAMETERS = {
    "pass": ["pass_vgs_50ua", "pass_vgs_100ua", "pass_vgs_200ua", "pass_vgs_500ua", "pass_vgs_1ma", "pass_vgs_2ma",
             "pass_vgs_5ma", "pass_vgs_10ma", "pass_cgs_f", "pass_off_1ua_v", "pass_off_10ua_v", "pass_off_100ua_v",
             "pass_off_1ma_v"],
    "cout": ["cout_f"],
    "loop": ["ea_offset_v", "div_current_a", "ea_a0", "follower_gain", "loop_fu_hz", "loop_p2_hz", "loop_fp_hz",
             "supply_gain", "vg_cap_f", "loop_gain_5ma", "loop_fp_5ma_hz", "supply_gain_5ma", "supply_gain_hf_5ma"],
    "wake": ["clamp_release_s", "precharge_time_s", "precharge_vg_v", "precharge_vout_v"],
    "boost": ["boost_band_v", "boost_20mv_a", "boost_30mv_a", "boost_50mv_a", "boost_100mv_a", "boost_delay_s"],
    "slew": ["ea_max_a"],
    "ground": ["ground_50ua_a", "ground_5ma_a"],
    "sleep": ["sleep_current_a"],
}

MODEL_FIGURES = ["wake_us", "peak_v", "vout_v", "wake12_us", "peak12_v", "vout12_v", "vout_50ua_v", "vout_1ma_v",
                 "vout_5ma_v", "vout_1v62_v", "vout_1v98_v", "undershoot_mv", "burst_avg_ua", "burst_misses",
                 "psrr_10k_db", "psrr_1m_db"]

# the model's dc against the transistors': 1 ma at the corner's vin sets the model's level, the rest are agreement
DC_POINTS = {"50ua": "vout_50ua_v", "5ma": "vout_5ma_v", "1v62": "vout_1v62_v", "1v98": "vout_1v98_v"}
CALIBRATION = "vout_1ma_v"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def wake_error_pct(model_us, transistor_us):
    if transistor_us <= 0:
        raise BenchError(f"transistor wake time {transistor_us} us is not positive")
    return abs(model_us - transistor_us) / transistor_us * 100


DIVIDER_LINE = re.compile(r"^(div_ratio|div_share|div_time) ([01])(?: (-?\d+))? ([-+0-9.eE]+)\s*$")


def divider(text):
    """The divider run's echo lines: a ratio for every range and code, and each range's share and relaxation time."""
    values = {}
    for line in text.splitlines():
        match = DIVIDER_LINE.match(line)
        if not match:
            continue
        kind, table_range, code, number = match.groups()
        if kind == "div_ratio":
            if code is None:
                raise BenchError(f"div: no code on the line '{line}'")
            name = f"div_ratio_range{table_range}_code{int(code)}"
        else:
            if code is not None:
                raise BenchError(f"div: a code on the line '{line}'")
            name = f"{kind}_range{table_range}" + ("_s" if kind == "div_time" else "")
        if name in values:
            raise BenchError(f"div: {name} printed twice")
        values[name] = float(number)
    expected = [f"div_ratio_range{r}_code{c}" for r in (0, 1) for c in range(-16, 16)]
    expected += [f"{kind}_range{r}" for kind in ("div_share", "div_time") for r in (0, 1)]
    missing = [name for name in expected if name not in values and name + "_s" not in values]
    if missing:
        raise BenchError(f"div: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''} printed")
    return values


def dc_errors_mv(model, transistor):
    """The model's dc less the transistors' in mV, at the agreement points and at the calibration point."""
    errors = {}
    for point, name in list(DC_POINTS.items()) + [("1ma_calibration", CALIBRATION)]:
        if name not in model or name not in transistor:
            raise BenchError(f"dc: no {name} from the {'model' if name not in model else 'transistors'}")
        errors[f"dc_{point}_error_mv"] = (model[name] - transistor[name]) * 1e3
    return errors


def run_deck(name, folder, header, netlist, top_level, parameters=None):
    lines = (DECKS / f"{name}.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    if top_level:
        deck.append(f".include {TOP_LEVEL}")
    if "trim4" in "\n".join(lines):
        deck.append(f".include {PINS}")
    for key, value in (parameters or {}).items():
        deck.append(f".param {key}={value:.9g}")
    deck += lines[1:]
    run = folder / f"{name}.sp"
    run.write_text("\n".join(deck) + "\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", run.name, "-o", log.name], cwd=folder, capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {run} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "failed" in line.lower():
            raise BenchError(f"{run}: {line.strip()} (see {log})")
    if name == "div":
        return divider(text)
    return figures(text)


def bias_record(folder):
    """The reference current after EN_I rises, its enable edge and its final value over the last 0.5 us."""
    time, (current, enable) = measure.load(folder / "bias.txt", ["ib", "v(en_i)"])
    rises = measure.rising_edges(time, enable, np.max(enable) / 2)
    if len(rises) != 1:
        raise BenchError(f"bias: expected one enable edge, found {len(rises)}")
    final = np.mean(current[time >= time[-1] - 0.5e-6])
    if final <= 0:
        raise BenchError("bias: no reference current at the end of the record")
    return time, current, rises[0], final


def bias_start(folder):
    """EN_I rising to the reference current's first reach of 90% of its final value."""
    time, current, edge, final = bias_record(folder)
    reached = [moment for moment in measure.rising_edges(time, current, 0.9 * final) if moment > edge]
    if not reached:
        raise BenchError("bias: the reference current never reaches 90% of its final value")
    return reached[0] - edge


RATIO_TIMES = {"bias_ratio_200ns": 0.2e-6, "bias_ratio_400ns": 0.4e-6, "bias_ratio_600ns": 0.6e-6,
               "bias_ratio_800ns": 0.8e-6, "bias_ratio_1us": 1e-6, "bias_ratio_2us": 2e-6}


def bias_ratios(folder):
    """The reference current over its final value, averaged over 100 ns around each time after EN_I rises."""
    time, current, edge, final = bias_record(folder)
    ratios = {}
    for name, moment in RATIO_TIMES.items():
        window = (time >= edge + moment - 50e-9) & (time <= edge + moment + 50e-9)
        if not np.any(window):
            raise BenchError(f"bias: no samples {moment * 1e6:g} us after the enable edge")
        ratios[name] = float(np.mean(current[window]) / final)
    return ratios


def write_parameters(path, corner, values):
    lines = [f"# generated by scripts/model_bench.py from block runs at {corner}; make model-params copies it into",
             "# model/params from a run whose model rows were met, so do not edit it by hand"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, params):
    binary = folder / "jaldo_model.vvp"
    sources = [str(MODEL / "jaldo_model.sv"), str(MODEL / "jaldo_model_run.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}"], cwd=folder, capture_output=True,
                            text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    found = figures(result.stdout)
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise BenchError(f"the model's runs printed no {', '.join(missing)}")
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: model: {missing} is not set", file=sys.stderr)
        return 1

    try:
        # block runs
        values = {"vin_v": vdd, "vref_v": 0.5}
        for name, top_level in BLOCK_RUNS:
            extra = {"vg_1ma": found_vg} if name in ("boost", "slew") else None
            found = run_deck(name, folder, header, netlist, top_level, extra)
            if name == "div":
                values.update(found)
            if name == "loop":
                if "vg_1ma_v" not in found:
                    raise BenchError("loop: no vg_1ma_v printed")
                found_vg = found["vg_1ma_v"]
            if name == "bias":
                values["bias_start_s"] = bias_start(folder)
                values.update(bias_ratios(folder))
            for parameter in PARAMETERS.get(name, []):
                if parameter not in found:
                    raise BenchError(f"{name}: no {parameter} printed, see {folder / (name + '.log')}")
                values[parameter] = found[parameter]

        # model
        params = folder / "params.txt"
        write_parameters(params, corner, values)
        model = run_model(folder, params)

        # transistors on the same netlist: wake in each range, each in a folder of its own, and dc
        run_deck("wake_top", folder, header, netlist, True)
        transistor = measure.wake(folder)
        folder12 = folder / "range1"
        folder12.mkdir(exist_ok=True)
        run_deck("wake_top", folder12, header, netlist, True, {"range": 1})
        transistor12 = measure.wake(folder12)
        dc = dc_errors_mv(model, run_deck("dc", folder, header, netlist, True))
        error_pct = wake_error_pct(model["wake_us"], transistor["settle_us"])
        error12_pct = wake_error_pct(model["wake12_us"], transistor12["settle_us"])
    except (BenchError, measure.MeasureError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print(f"wake_error_pct = {error_pct:.6g}")
    print(f"wake12_error_pct = {error12_pct:.6g}")
    print(f"burst_avg_ua = {model['burst_avg_ua']:.6g}")
    print(f"burst_misses = {model['burst_misses']:.6g}")
    print(f"wake_us = {model['wake_us']:.6g}")
    print(f"wake_transistor_us = {transistor['settle_us']:.6g}")
    print(f"wake12_us = {model['wake12_us']:.6g}")
    print(f"wake12_transistor_us = {transistor12['settle_us']:.6g}")
    print(f"vout_v = {model['vout_v']:.6g}")
    print(f"vout_transistor_v = {transistor['final_v']:.6g}")
    print(f"vout12_v = {model['vout12_v']:.6g}")
    print(f"vout12_transistor_v = {transistor12['final_v']:.6g}")
    for name, value in dc.items():
        print(f"{name} = {value:.6g}")
    print(f"undershoot_mv = {model['undershoot_mv']:.6g}")
    print(f"psrr_10k_db = {model['psrr_10k_db']:.6g}")
    print(f"psrr_1m_db = {model['psrr_1m_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
