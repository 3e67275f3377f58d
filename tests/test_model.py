import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_bench  # noqa: E402


# comparison

def test_known_error():
    assert model_bench.wake_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.wake_error_pct(0.5616, 0.5616) == 0.0


@pytest.mark.parametrize("magnitude", [0.05, 0.1, 0.3])
def test_faster_and_slower_model_give_the_same_positive_error(magnitude):
    transistor = 0.754
    slower = model_bench.wake_error_pct(transistor * (1 + magnitude), transistor)
    faster = model_bench.wake_error_pct(transistor * (1 - magnitude), transistor)
    assert slower > 0
    assert slower == pytest.approx(faster)
    assert slower == pytest.approx(magnitude * 100)


def test_error_refuses_a_transistor_time_of_zero():
    with pytest.raises(model_bench.BenchError):
        model_bench.wake_error_pct(0.5, 0.0)


def test_figures_read_name_equals_number():
    found = model_bench.figures("wake_us = 0.55\nnoise\nvg_cap_f = 5.1e-12\nx = nan-ish\n")
    assert found == {"wake_us": 0.55, "vg_cap_f": 5.1e-12}


# wake measure on a known waveform: en crosses 0.9 v at 1.0005 us, vout leaves the upper band (1.01 v) for the
# last time at 1.65 us

def test_wake_measure_on_a_known_waveform():
    figures = measure.wake(CASES / "model_wake")
    assert figures["settle_us"] == pytest.approx(1.65 - 1.0005, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.02)
    assert figures["final_v"] == pytest.approx(1.0)


# parameter file, read by the model in vvp

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed on the PATH")
    binary = tmp_path_factory.mktemp("model") / "jaldo_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "jaldo_model", "-o", str(binary), str(ROOT / "model" / "jaldo_model.sv")],
                   check=True, capture_output=True, text=True)
    return binary


def run(model, params):
    result = subprocess.run(["vvp", "-n", str(model), f"+params={params}"], capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout + result.stderr


def test_good_file_is_read(model):
    code, output = run(model, CASES / "model_params.txt")
    assert code == 0, output
    assert "FATAL" not in output


def test_missing_file_fails(model, tmp_path):
    missing = tmp_path / "none.txt"
    code, output = run(model, missing)
    assert code != 0
    assert f"cannot open parameter file {missing}" in output


def test_garbled_line_fails(model, tmp_path):
    lines = (CASES / "model_params.txt").read_text().splitlines()
    lines[5] = lines[5].split()[0] + " 1.0e-3V extra"
    params = tmp_path / "garbled.txt"
    params.write_text("\n".join(lines) + "\n")
    code, output = run(model, params)
    assert code != 0
    assert f"{params} line 6 does not read as 'name value'" in output


def test_missing_name_fails(model, tmp_path):
    lines = [line for line in (CASES / "model_params.txt").read_text().splitlines() if not line.startswith("ea_a0 ")]
    params = tmp_path / "short.txt"
    params.write_text("\n".join(lines) + "\n")
    code, output = run(model, params)
    assert code != 0
    assert f"{params} has no parameter ea_a0" in output


def test_repeated_name_fails(model, tmp_path):
    text = (CASES / "model_params.txt").read_text() + "ea_a0 700\n"
    params = tmp_path / "twice.txt"
    params.write_text(text)
    code, output = run(model, params)
    assert code != 0
    assert "ea_a0 given twice" in output


def test_value_out_of_range_fails(model, tmp_path):
    lines = [("follower_gain 3.0" if line.startswith("follower_gain ") else line)
             for line in (CASES / "model_params.txt").read_text().splitlines()]
    params = tmp_path / "range.txt"
    params.write_text("\n".join(lines) + "\n")
    code, output = run(model, params)
    assert code != 0
    assert "follower_gain = 3 is outside" in output


def test_enable_falling_mid_wake_leaves_the_output_asleep(tmp_path):
    binary = tmp_path / "midwake.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "jaldo_model.sv"),
                    str(CASES / "model_midwake_tb.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / 'model_params.txt'}"],
                            capture_output=True, text=True, timeout=30)
    figures = model_bench.figures(result.stdout)
    assert figures["vout_asleep"] == pytest.approx(parameters()["pass_off_1ma_v"], abs=1e-6), result.stdout
    assert figures["vout_awake"] == pytest.approx(1.0, abs=0.01)


def parameters():
    found = {}
    for line in (CASES / "model_params.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            name, number = line.split()
            found[name] = float(number)
    return found


def run_case(tmp_path, bench):
    binary = tmp_path / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "jaldo_model.sv"),
                    str(CASES / f"{bench}.sv")], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={CASES / 'model_params.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    return model_bench.figures(result.stdout)


# recovery steps past 10 s, where doubles of absolute time are 2 fs apart

def test_a_wake_past_ten_seconds_matches_one_at_the_start(tmp_path):
    figures = run_case(tmp_path, "model_late_tb")
    assert figures["late_time_s"] > 10.0
    for k in range(4):
        assert figures[f"late_{k}"] == pytest.approx(figures[f"early_{k}"], abs=1e-6)
    assert figures["late_settled"] == 1
    assert figures["late_3"] == pytest.approx(figures["late_dc_5ma"], rel=2e-4)
    assert figures["late_0"] < 0.99 * figures["late_1"]


# range and trim: the ratio of each code from the divider's table

def test_range_and_trim_follow_the_divider_table(tmp_path):
    figures = run_case(tmp_path, "model_range_tb")
    table = parameters()
    base = table["div_ratio_range0_code0"]
    assert figures["vout_trimmed"] / figures["vout_base"] == pytest.approx(base / table["div_ratio_range0_code5"],
                                                                           rel=2e-4)
    assert figures["vout_high"] / figures["vout_base"] == pytest.approx(base / table["div_ratio_range1_code0"],
                                                                        rel=2e-3)
    assert figures["vout_high"] == pytest.approx(1.2, abs=0.01)


def test_a_table_without_a_code_fails(model, tmp_path):
    lines = [line for line in (CASES / "model_params.txt").read_text().splitlines()
             if not line.startswith("div_ratio_range1_code-7 ")]
    params = tmp_path / "short.txt"
    params.write_text("\n".join(lines) + "\n")
    code, output = run(model, params)
    assert code != 0
    assert "has no parameter div_ratio_range1_code-7" in output


def test_a_code_outside_the_table_fails(model, tmp_path):
    text = (CASES / "model_params.txt").read_text() + "div_ratio_range0_code16 0.5\n"
    params = tmp_path / "outside.txt"
    params.write_text(text)
    code, output = run(model, params)
    assert code != 0
    assert "unknown parameter div_ratio_range0_code16" in output


# divider run's lines

DIVIDER_TEXT = "\n".join([f"div_ratio {r} {c} {0.5 - 0.08 * r - 0.0016 * c:.6f}"
                           for r in (0, 1) for c in range(-16, 16)]
                          + ["div_time 0 6.5E-07", "div_share 0 0.4957", "div_time 1 7.1E-07", "div_share 1 0.4946"])


def test_divider_lines_are_read():
    values = model_bench.divider("noise\n" + DIVIDER_TEXT + "\nratio = 0.5\n")
    assert values["div_ratio_range1_code-16"] == pytest.approx(0.5 - 0.08 + 0.0256)
    assert values["div_ratio_range0_code15"] == pytest.approx(0.5 - 0.024)
    assert values["div_time_range1_s"] == pytest.approx(7.1e-7)
    assert values["div_share_range0"] == pytest.approx(0.4957)
    assert len(values) == 68


def test_divider_without_a_code_fails():
    text = DIVIDER_TEXT.replace("div_ratio 1 -3 ", "div_ratio 1 x ")
    with pytest.raises(model_bench.BenchError, match="div_ratio_range1_code-3"):
        model_bench.divider(text)


def test_divider_with_a_failed_measure_fails():
    with pytest.raises(model_bench.BenchError, match="div_time_range0"):
        model_bench.divider(DIVIDER_TEXT.replace("div_time 0 6.5E-07", "div_time 0 "))


def test_divider_line_twice_fails():
    with pytest.raises(model_bench.BenchError, match="twice"):
        model_bench.divider(DIVIDER_TEXT + "\ndiv_share 1 0.5")


# dc against the transistors

def test_dc_errors_are_model_less_transistors_in_mv():
    model = {"vout_50ua_v": 1.0031, "vout_1ma_v": 1.0002, "vout_5ma_v": 0.9990, "vout_1v62_v": 0.9995,
             "vout_1v98_v": 1.0010}
    transistor = {"vout_50ua_v": 1.0011, "vout_1ma_v": 1.0002, "vout_5ma_v": 0.9995, "vout_1v62_v": 0.9990,
                  "vout_1v98_v": 1.0030}
    errors = model_bench.dc_errors_mv(model, transistor)
    assert errors["dc_50ua_error_mv"] == pytest.approx(2.0)
    assert errors["dc_5ma_error_mv"] == pytest.approx(-0.5)
    assert errors["dc_1v62_error_mv"] == pytest.approx(0.5)
    assert errors["dc_1v98_error_mv"] == pytest.approx(-2.0)
    assert errors["dc_1ma_calibration_error_mv"] == pytest.approx(0.0)


def test_dc_without_a_point_fails():
    with pytest.raises(model_bench.BenchError, match="vout_5ma_v"):
        model_bench.dc_errors_mv({"vout_50ua_v": 1.0, "vout_1ma_v": 1.0, "vout_1v62_v": 1.0, "vout_1v98_v": 1.0},
                                 {"vout_50ua_v": 1.0, "vout_1ma_v": 1.0, "vout_5ma_v": 1.0, "vout_1v62_v": 1.0,
                                  "vout_1v98_v": 1.0})
