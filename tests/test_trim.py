import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT / "scripts"))
import trim_bench  # noqa: E402

# 3% low VREF in the 1.000 V range: 0.97 V at code 0, 3.24 mV a code, as in the window case
STRING = {code: 0.97 * (1 + 0.00324 * code) for code in trim_bench.CODES}


# choice of code

def test_nearest_code_on_a_known_string():
    # code 9 gives 0.99829 V (1.71 mV short), code 10 gives 1.00143 V (1.43 mV over)
    assert trim_bench.nearest_code(STRING, 1.0) == 10


def test_nearest_code_follows_the_sign_of_the_error():
    high = {code: 1.03 * (1 + 0.00324 * code) for code in trim_bench.CODES}
    assert trim_bench.nearest_code(high, 1.0) == -9
    assert trim_bench.nearest_code({code: vout * 1.2 for code, vout in high.items()}, 1.2) == -9


def test_nearest_code_in_a_window_of_five():
    window = {code: STRING[code] for code in range(8, 13)}
    assert trim_bench.nearest_code(window, 1.0) == 10


def test_nearest_code_refuses_a_window_that_ends_at_the_nearest():
    with pytest.raises(trim_bench.BenchError, match="code 11 was not tried"):
        trim_bench.nearest_code({code: STRING[code] for code in range(6, 11)}, 1.0)


def test_nearest_code_at_the_end_of_the_range():
    assert trim_bench.nearest_code({code: STRING[code] for code in range(11, 16)}, 1.2) == 15
    assert trim_bench.nearest_code({code: STRING[code] for code in range(-16, -11)}, 0.8) == -16


def test_nearest_code_of_two_equally_near_takes_the_smaller_magnitude():
    assert trim_bench.nearest_code({-2: 0.998, -1: 0.999, 0: 1.0005, 1: 0.9995, 2: 1.002}, 1.0) == 0
    assert trim_bench.nearest_code({2: 0.997, 3: 0.9995, 4: 1.0005, 5: 1.003}, 1.0) == 3


def test_nearest_code_refuses_nothing():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.nearest_code({}, 1.0)


# worst error

def point(rng, vout, vin=1.62, load=5.0):
    return {"range": rng, "vref": "low", "code": 0, "vin": vin, "load_ma": load, "vout": vout}


def test_error_is_taken_against_the_ranges_own_level():
    assert trim_bench.error_mv(point(0, 1.0031)) == pytest.approx(3.1)
    assert trim_bench.error_mv(point(1, 1.1955)) == pytest.approx(4.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    points = [point(0, 0.9979), point(1, 1.2034), point(0, 1.0012)][::order]
    worst = trim_bench.worst_point(points)
    assert worst["range"] == 1
    assert trim_bench.error_mv(worst) == pytest.approx(3.4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_counts_low_and_high_alike(order):
    points = [point(0, 0.9952), point(0, 1.0041)][::order]
    assert trim_bench.error_mv(trim_bench.worst_point(points)) == pytest.approx(4.8)


def test_worst_point_refuses_nothing():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.worst_point([])


def test_judged_points_must_cover_every_extreme():
    codes = {(0, "low"): 10}
    points = [dict(point(0, 1.0, vin, load), code=10) for vin in trim_bench.LINE for load in trim_bench.LOADS_MA]
    trim_bench.check_judged(points, codes)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.check_judged(points[:-1], codes)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.check_judged(points + points[:1], codes)


# pins and tables

@pytest.mark.parametrize("code, levels", [(-16, [1, 0, 0, 0, 0]), (-1, [1, 1, 1, 1, 1]), (0, [0, 0, 0, 0, 0]),
                                          (1, [0, 0, 0, 0, 1]), (15, [0, 1, 1, 1, 1]), (6, [0, 0, 1, 1, 0])])
def test_pins_decode_twos_complement_with_trim4_first(code, levels):
    assert trim_bench.decoded([1.62 * level for level in levels], 1.62) == code


def test_table_of_a_search_window():
    points = trim_bench.read_table(CASES / "search_window.txt")
    assert [item["code"] for item in points] == [7, 8, 9, 10, 11]
    assert {(item["range"], item["vref"], item["vin"], item["load_ma"]) for item in points} == {(0, "low", 1.8, 1.0)}
    assert points[3]["vout"] == pytest.approx(1.0014280)


def edited(tmp_path, old, new, count=1):
    text = (CASES / "search_window.txt").read_text()
    assert old in text
    path = tmp_path / "search.txt"
    path.write_text(text.replace(old, new, count))
    return path


def test_table_refuses_a_garbled_number(tmp_path):
    with pytest.raises(trim_bench.BenchError, match="unreadable"):
        trim_bench.read_table(edited(tmp_path, "9.9514240000e-01", "9.9514240000e-0l"))


def test_table_refuses_a_short_row(tmp_path):
    with pytest.raises(trim_bench.BenchError, match="unreadable"):
        trim_bench.read_table(edited(tmp_path, "   0.0000000000e+00  \n", "\n"))


def test_table_refuses_pins_that_carry_another_code(tmp_path):
    # code 8's row with trim3 low reads 0
    row = (CASES / "search_window.txt").read_text().splitlines()[2]
    words = row.split()
    words[8] = "0.0000000000e+00"
    with pytest.raises(trim_bench.BenchError, match="pins carried 0"):
        trim_bench.read_table(edited(tmp_path, row, " " + "   ".join(words)))


def test_table_refuses_a_missing_column(tmp_path):
    with pytest.raises(trim_bench.BenchError, match="no column v\\(trim0\\)"):
        trim_bench.read_table(edited(tmp_path, "v(trim0)", "v(trimx)"))


def test_table_refuses_a_vref_that_is_not_3_percent_off(tmp_path):
    with pytest.raises(trim_bench.BenchError, match="neither"):
        trim_bench.read_table(edited(tmp_path, "4.8500000000e-01", "5.0000000000e-01"))


def test_table_refuses_a_missing_or_empty_file(tmp_path):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_table(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.read_table(tmp_path / "empty.txt")


def test_range_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    assert trim_bench.ranges_to_run() == [0, 1]
    monkeypatch.setenv("SIGNOFF_RANGE", "1.0")
    assert trim_bench.ranges_to_run() == [1]
    monkeypatch.setenv("SIGNOFF_RANGE", "2")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.ranges_to_run()
