import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jaldo_ctrl.sv"


def run(script, folder, **environment):
    return subprocess.run(["sh", f"tb/{script}"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), **environment})


def figure(result, name):
    found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stderr
    return int(found[-1])


def without_reset(text, output, value):
    """The sequencer with one output moved to a flop of its own that has no reset."""
    assignment = re.search(rf"^ +{output} <= (\(.*\));$", text, re.M)
    text = text.replace(f"      {output} <= {value};\n", "", 1).replace(assignment.group(0) + "\n", "", 1)
    return text.replace("endmodule", f"  always_ff @(posedge clk) {output} <= {assignment.group(1)};\n\nendmodule")


# reset test

def test_reset_leaves_no_output_unknown(tmp_path):
    assert figure(run("ctrl_reset.sh", tmp_path), "unknowns") == 0


@pytest.mark.parametrize("output, value", [("iso", "1'b1"), ("en", "1'b0")])
def test_reset_test_sees_an_output_without_reset(tmp_path, output, value):
    copy = tmp_path / "jaldo_ctrl.sv"
    copy.write_text(without_reset(RTL.read_text(), output, value))
    assert copy.read_text() != RTL.read_text()
    assert figure(run("ctrl_reset.sh", tmp_path, CTRL_RTL=str(copy)), "unknowns") >= 1


def test_reset_script_fails_on_a_broken_source(tmp_path):
    copy = tmp_path / "jaldo_ctrl.sv"
    copy.write_text(RTL.read_text().replace("endmodule", ""))
    result = run("ctrl_reset.sh", tmp_path, CTRL_RTL=str(copy))
    assert result.returncode != 0
    assert "unknowns" not in result.stdout


# bench around the model

def test_ctrl_script_fails_without_the_model(tmp_path):
    result = run("ctrl.sh", tmp_path, MODEL_DIR=str(tmp_path / "none"))
    assert result.returncode != 0
    assert "failures" not in result.stdout


# the model bench's parameters at tt from this design; model/params waits for a run whose model rows are met
PARAMS = ROOT / "tests" / "cases" / "ctrl_model_params.txt"


def bench_failures(tmp_path, source):
    model = Path(os.environ.get("MODEL_DIR", ROOT / "model"))
    binary = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "tb/jaldo_ctrl_tb.sv", str(source),
                    str(model / "jaldo_model.sv")], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+vin=1.80", f"+params={PARAMS}"],
                            cwd=tmp_path, capture_output=True, text=True, check=True)
    return int(re.findall(r"^failures = (\d+)$", result.stdout, re.M)[-1])


def test_bench_passes_the_sequencer(tmp_path):
    assert bench_failures(tmp_path, RTL) == 0


# ready_early leaves six wake clocks, 1.5 us, inside the 2 us wake limit
MUTANTS = {
    "ready_early": ("count_next = COUNT_BITS'(WAKE_CYCLES - 1);", "count_next = COUNT_BITS'(WAKE_CYCLES - 5);"),
    "short_wake_count": ("parameter int WAKE_CYCLES = 10,", "parameter int WAKE_CYCLES = 7,"),
    "short_off_count": ("parameter int OFF_CYCLES = 2", "parameter int OFF_CYCLES = 1"),
    "codes_in_regulation": ("end else if (!en && state_next != WAKE) begin", "end else begin"),
    "codes_never_loaded": ("end else if (!en && state_next != WAKE) begin", "end else if (1'b0) begin"),
    "en_with_ready": ("if (!req_sync) state_next = DROP;",
                      "if (!req_sync) begin state_next = OFF; count_next = COUNT_BITS'(OFF_CYCLES - 1); end"),
    "no_off_time": ("state_next = OFF;", "state_next = SLEEP;"),
    "never_ready": ("state_next = ON;\n", "state_next = WAKE;\n"),
}


@pytest.mark.parametrize("mutant", sorted(MUTANTS))
def test_bench_catches_a_broken_sequencer(tmp_path, mutant):
    old, new = MUTANTS[mutant]
    text = RTL.read_text()
    assert old in text
    source = tmp_path / "jaldo_ctrl.sv"
    source.write_text(text.replace(old, new))
    assert bench_failures(tmp_path, source) > 0
