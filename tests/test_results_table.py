import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def rows():
    lines = results_table.table(CASES / "rows_small.toml", CASES / "values_small.csv", CASES)
    return {line[0]: line for line in lines}


def test_worst_of_a_max_row_is_the_largest():
    line = rows()["line_drop"]
    assert line[3:6] == ["0.55", "12.5", "0.5"]
    assert line[7] == "missed"


def test_worst_of_a_min_row_is_the_smallest_in_either_order():
    assert rows()["phase_margin"][3] == "66.2"
    assert results_table.worst({"min": 45}, [79.6, 66.2]) == "66.2"
    assert results_table.worst({"min": 45}, [66.2, 79.6]) == "66.2"


def test_two_sided_row_shows_its_range_and_holds():
    line = rows()["vout_low"]
    assert line[3] == "0.99 to 1.008"
    assert line[7] == "met"


def test_row_with_no_values_says_so():
    assert rows()["model_wake"][7] == "no value"


def test_garbled_value_fails():
    with pytest.raises(results_table.TableError):
        results_table.table(CASES / "rows_small.toml", CASES / "values_garbled.csv", CASES)


def test_missing_file_fails():
    with pytest.raises(OSError):
        results_table.table(CASES / "rows_small.toml", CASES / "no_such_values.csv", CASES)


def test_two_sided_row_with_one_value_shows_it_once():
    assert results_table.worst({"min": -15, "max": -10}, [-13.1]) == "-13.1"


def test_bench_on_a_drawn_cell_is_extracted_and_one_without_is_schematic():
    found = results_table.netlists(CASES / "benches_small.toml", CASES)
    assert found == {"ea": "extracted", "bias": "schematic", "dc": "extracted", "model": "model, extracted",
                     "ctrl": "logic"}


def test_bench_with_a_missing_deck_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["jaldo_ea"]\n[[bench]]\nname = "ea"\ndeck = "benches/none.sp"\n')
    with pytest.raises(OSError):
        results_table.netlists(config, tmp_path)


def test_bench_that_holds_no_cell_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("* nothing\n.end\n")
    config = tmp_path / "config.toml"
    config.write_text('[library]\ncells = ["jaldo_ea"]\n[[bench]]\nname = "ea"\ndeck = "empty.sp"\n')
    with pytest.raises(results_table.TableError):
        results_table.netlists(config, tmp_path)
