import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

US = 1e-6


def write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / name).write_text(text)


def exponential_wake(time, start, tau, final=1.0, first=0.5):
    return np.where(time < start, 0.0, final - first * np.exp(-(time - start) / tau))


# settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 8 * US, 80001)
    vout = exponential_wake(time, 1 * US, 0.2 * US)
    settle, final = measure.settle_time(time, vout, 1 * US)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert settle == pytest.approx(0.2 * US * np.log(50), rel=1e-3)


def test_settle_time_takes_the_last_exit_in_either_order():
    time = np.linspace(0, 10 * US, 100001)
    early_high = 1.0 + np.where((time > 2 * US) & (time < 3 * US), 0.05, 0.0) \
        - np.where((time > 5 * US) & (time < 6 * US), 0.03, 0.0)
    late_high = 1.0 - np.where((time > 2 * US) & (time < 3 * US), 0.03, 0.0) \
        + np.where((time > 5 * US) & (time < 6 * US), 0.05, 0.0)
    for vout in (early_high, late_high):
        settle, _ = measure.settle_time(time, vout, 1 * US)
        assert settle == pytest.approx(5 * US, abs=2e-9)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 4 * US, 4001)
    vout = time / (4 * US)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, vout, 0.0)


def test_wake_times_from_the_rising_edge(tmp_path):
    time = np.linspace(0, 8 * US, 16001)
    enable = np.where(time < 1 * US, 0.0, 1.8)
    vout = exponential_wake(time, 1 * US, 0.3 * US)
    vout = vout + 0.06 * np.exp(-((time - 1.5 * US) / (0.05 * US)) ** 2)
    write(tmp_path, "wake.txt", {"time": time, "v(vout)": vout, "v(en)": enable})
    figures = measure.wake(tmp_path)
    assert figures["settle_us"] == pytest.approx(0.3 * np.log(50), rel=5e-3)
    assert figures["peak_v"] == pytest.approx(np.max(vout), abs=1e-6)


def test_wake_fails_on_a_falling_enable(tmp_path):
    time = np.linspace(0, 8 * US, 8001)
    enable = np.where(time < 1 * US, 1.8, 0.0)
    write(tmp_path, "wake.txt", {"time": time, "v(vout)": np.ones_like(time), "v(en)": enable})
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


# load step

def test_undershoot_of_a_known_dip(tmp_path):
    time = np.linspace(0, 16 * US, 16001)
    load = np.interp(time, [0, 10 * US, 10.1 * US, 16 * US], [0.5, 0.5, 5, 5])
    vout = 1.0 - 0.1 * np.exp(-((time - 10.3 * US) / (0.1 * US)) ** 2)
    write(tmp_path, "step.txt", {"time": time, "v(vout)": vout, "v(load)": load})
    assert measure.step(tmp_path)["undershoot_mv"] == pytest.approx(100, abs=0.5)


def test_undershoot_of_a_rise_is_negative():
    time = np.linspace(0, 16 * US, 16001)
    vout = 1.0 + 0.05 * (time >= 10 * US)
    assert measure.undershoot(time, vout, 10 * US) == pytest.approx(-0.05, abs=1e-9)


def test_step_needs_one_edge(tmp_path):
    time = np.linspace(0, 16 * US, 16001)
    write(tmp_path, "step.txt", {"time": time, "v(vout)": np.ones_like(time), "v(load)": np.full_like(time, 0.5)})
    with pytest.raises(measure.MeasureError):
        measure.step(tmp_path)


# regulation windows

def cycle_record(dip_at, dip_mv):
    time = np.linspace(0, 40 * US, 40001)
    enable = np.where((time > 5 * US) & (time < 35 * US), 1.8, 0.0)
    load = np.interp(time, [0, 15 * US, 15.1 * US, 25 * US, 35 * US], [0.5, 0.5, 5, 0.05, 0.05])
    vout = np.where(enable > 0.9, 1.0, 0.2)
    vout = vout - dip_mv * 1e-3 * np.exp(-((time - dip_at) / (0.05 * US)) ** 2)
    return time, vout, enable, load


def test_a_dip_right_after_a_step_is_not_counted(tmp_path):
    time, vout, enable, load = cycle_record(15.5 * US, 100)
    write(tmp_path, "cycle.txt", {"time": time, "v(vout)": vout, "v(en)": enable, "v(load)": load})
    assert measure.cycle(tmp_path)["vout_err_mv"] < 1


def test_an_error_where_it_regulates_is_counted(tmp_path):
    time, vout, enable, load = cycle_record(20 * US, 35)
    write(tmp_path, "cycle.txt", {"time": time, "v(vout)": vout, "v(en)": enable, "v(load)": load})
    assert measure.cycle(tmp_path)["vout_err_mv"] == pytest.approx(35, abs=0.5)


def test_a_ramp_is_not_an_edge():
    time, _, _, load = cycle_record(0, 0)
    edges = measure.load_edges(time, load)
    assert len(edges) == 1
    assert edges[0][0] == pytest.approx(15 * US, abs=2e-9)


def test_regulation_starts_two_microseconds_after_enable():
    time, _, enable, load = cycle_record(0, 0)
    windows = measure.regulation_windows(time, enable, load, 1.8)
    assert windows[0][0] == pytest.approx(7 * US, abs=2e-9)
    assert windows[-1][1] == pytest.approx(35 * US, abs=2e-9)


def test_worst_window_in_either_order():
    time = np.linspace(0, 10 * US, 10001)
    first = np.where(time < 5 * US, 1.010, 1.040)
    second = np.where(time < 5 * US, 1.040, 1.010)
    windows = [(1 * US, 4 * US), (6 * US, 9 * US)]
    assert measure.regulation_error(time, first, windows) == pytest.approx(0.040)
    assert measure.regulation_error(time, second, windows) == pytest.approx(0.040)


def test_cycle_error_from_the_level_of_each_range(tmp_path):
    time, vout, enable, load = cycle_record(20 * US, 35)
    write(tmp_path, "cycle.txt", {"time": time, "v(vout)": vout + 0.2, "v(en)": enable, "v(load)": load})
    high = measure.cycle(tmp_path, measure.output_level({"SIGNOFF_RANGE": "1.0"}))
    assert high["vout_err_mv"] == pytest.approx(35, abs=0.5)
    low = measure.cycle(tmp_path, measure.output_level({}))
    assert low["vout_err_mv"] == pytest.approx(200, abs=0.5)


def test_cycle_at_1v0_read_against_the_high_range_misses_by_200_mv(tmp_path):
    time, vout, enable, load = cycle_record(20 * US, 35)
    write(tmp_path, "cycle.txt", {"time": time, "v(vout)": vout, "v(en)": enable, "v(load)": load})
    figures = measure.cycle(tmp_path, measure.output_level({"SIGNOFF_RANGE": "1"}))
    assert figures["vout_err_mv"] == pytest.approx(235, abs=0.5)


@pytest.mark.parametrize("text", ["2", "-1", "0.5", "high", ""])
def test_unknown_range_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.output_level({"SIGNOFF_RANGE": text})


def test_main_reads_the_range(tmp_path, monkeypatch, capsys):
    time, vout, enable, load = cycle_record(20 * US, 35)
    write(tmp_path, "cycle.txt", {"time": time, "v(vout)": vout + 0.2, "v(en)": enable, "v(load)": load})
    monkeypatch.setenv("SIGNOFF_RANGE", "1.0")
    assert measure.main(["cycle", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vout_err_mv"]) == pytest.approx(35, abs=0.5)
    monkeypatch.setenv("SIGNOFF_RANGE", "3")
    assert measure.main(["cycle", str(tmp_path)]) == 1


def test_missing_enable_edge_fails():
    time = np.linspace(0, 10 * US, 1001)
    with pytest.raises(measure.MeasureError):
        measure.regulation_windows(time, np.zeros_like(time), np.zeros_like(time), 1.8)


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_garbled_number_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("time v(vout) v(en)\n0 1 0\n1e-6 x 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_missing_column_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("time v(vout)\n0 1\n1e-6 1\n")
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_command_exits_nonzero_on_a_bad_folder(tmp_path, capsys):
    assert measure.main(["cycle", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


# reference start-up

def start_record(tmp_path, settle_en, settle_fast, settle_slow):
    time = np.linspace(0, 21 * US, 21001)
    vin_fast = np.interp(time, [0, 1 * US, 1.1 * US], [0, 0, 1.8])
    vin_slow = np.interp(time, [0, 1 * US, 11 * US], [0, 0, 1.8])
    enable = np.where(time < 1 * US, 0.0, 1.8)
    t95_slow = 1 * US + 0.95 * 10 * US

    def current(start, settle):
        return np.where(time < start, 0.0, np.where(time < start + settle, 20e-6, 6e-6))

    columns = {"time": time, "i(vib1)": current(1 * US, settle_en), "i(vib2)": current(1.095 * US, settle_fast),
               "i(vib3)": current(t95_slow, settle_slow), "v(vin1)": np.full_like(time, 1.8),
               "v(vin2)": vin_fast, "v(vin3)": vin_slow, "v(en1)": enable}
    write(tmp_path, "start.txt", columns)


@pytest.mark.parametrize("settles", [(0.2, 0.5, 0.3), (0.5, 0.3, 0.2), (0.3, 0.2, 0.5)])
def test_start_takes_the_slowest_case_in_any_order(tmp_path, settles):
    start_record(tmp_path, *[value * US for value in settles])
    figures = measure.start(tmp_path)
    assert figures["bias_us"] == pytest.approx(0.5, abs=0.01)
    assert figures["bias_en_us"] == pytest.approx(settles[0], abs=0.01)


def test_start_times_a_ramp_from_ninety_five_percent(tmp_path):
    start_record(tmp_path, 0.1 * US, 0.1 * US, 0.0)
    assert measure.start(tmp_path)["bias_ramp_slow_us"] == pytest.approx(0.0, abs=1e-3)


# other scales

def test_a_frequency_record_loads_by_its_scale(tmp_path):
    write(tmp_path, "psrr.txt", {"frequency": np.array([100.0, 1e3, 1e4]), "rejection": np.array([51.0, 50.0, 47.0])})
    frequency, (rejection,) = measure.load(tmp_path / "psrr.txt", ["rejection"], scale="frequency")
    assert frequency[1] == 1e3 and rejection[2] == 47.0
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "psrr.txt", ["rejection"])


def test_a_nested_dc_sweep_may_restart_its_scale(tmp_path):
    write(tmp_path, "dc.txt", {"v-sweep": np.array([0.05, 5.05, 0.05, 5.05]),
                               "v(vout)": np.array([1.0, 0.999, 1.001, 1.0]),
                               "v(vin)": np.array([1.62, 1.62, 1.98, 1.98])})
    load, (vout, vin) = measure.load(tmp_path / "dc.txt", ["v(vout)", "v(vin)"], scale="v-sweep")
    assert list(vin) == [1.62, 1.62, 1.98, 1.98] and vout[1] == 0.999


def test_a_frequency_running_backwards_fails(tmp_path):
    write(tmp_path, "loop.txt", {"frequency": np.array([1e3, 1e2]), "gain_db": np.array([40.0, 41.0])})
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "loop.txt", ["gain_db"], scale="frequency")


# sequencer in the loop: a short EN pulse, a burst with a load step, a low EN of 0.75 us and a second wake

def cosim_record(error_at=10 * US, error_mv=0.0, taus=(0.2 * US, 0.2 * US), level=1.0, range_high=False,
                 missed=False, ready_delay=2.5 * US):
    time = np.linspace(0, 24 * US, 24001)
    enable = np.where(((time > 1.75 * US) & (time < 2.25 * US)) | ((time > 3.75 * US) & (time < 17 * US))
                      | (time > 17.75 * US), 1.8, 0.0)
    ready = np.where(((time > 3.75 * US + ready_delay) & (time < 16.75 * US)) | (time > 17.75 * US + ready_delay),
                     1.0, 0.0)
    load = np.interp(time, [0, 7 * US, 7.1 * US, 12 * US, 12.1 * US], [0.5, 0.5, 5, 5, 0.5])
    vout = np.full_like(time, 0.15)
    for rise, fall, tau in ((3.75 * US, 17 * US, taus[0]), (17.75 * US, 25 * US, taus[1])):
        awake = (time >= rise) & (time < fall)
        vout[awake] = level - (level - 0.15) * np.exp(-(time[awake] - rise) / tau)
    vout = vout - 0.1 * np.exp(-((time - 7.3 * US) / (0.1 * US)) ** 2)
    vout = vout + error_mv * 1e-3 * np.exp(-((time - error_at) / (0.05 * US)) ** 2)
    vg = np.where(enable > 0.9, 1.05, 0.0)
    for fall, rise in ((2.25 * US, 3.75 * US), (17 * US, 17.75 * US)):
        low = (time >= fall) & (time < rise)
        clamped = time >= fall + 0.3 * US
        vg[low] = np.where(clamped[low] & (not (missed and fall > 10 * US)), 0.04, 1.05)
    pin = np.full_like(time, 1.8 if range_high else 0.0)
    return {"time": time, "v(vout)": vout, "v(en)": enable, "v(ready)": ready, "v(load)": load,
            "v(xdut.vg)": vg, "v(range)": pin}


def test_cosim_counts_an_error_while_ready(tmp_path):
    write(tmp_path, "cosim.txt", cosim_record(10 * US, 35))
    figures = measure.cosim(tmp_path)
    assert figures["vout_error_mv"] == pytest.approx(35, abs=0.5)
    assert figures["sleep_entries"] == 2
    assert figures["missed_sleeps"] == 0


@pytest.mark.parametrize("error_at", [3 * US, 8 * US, 16.9 * US, 18.5 * US])
def test_cosim_skips_the_wakes_the_step_and_the_release(tmp_path, error_at):
    write(tmp_path, "cosim.txt", cosim_record(error_at, 50))
    assert measure.cosim(tmp_path)["vout_error_mv"] < 1


def test_cosim_reads_the_level_of_the_range(tmp_path):
    write(tmp_path, "cosim.txt", cosim_record(level=1.2, range_high=True))
    assert measure.cosim(tmp_path)["vout_error_mv"] < 1
    write(tmp_path, "cosim.txt", cosim_record(level=1.2))
    assert measure.cosim(tmp_path)["vout_error_mv"] == pytest.approx(200, abs=1)


def test_cosim_counts_a_low_en_that_left_vg_unclamped(tmp_path):
    write(tmp_path, "cosim.txt", cosim_record(missed=True))
    figures = measure.cosim(tmp_path)
    assert figures["missed_sleeps"] == 1
    assert figures["sleep_entries"] == 2


@pytest.mark.parametrize("taus", [(0.2 * US, 0.3 * US), (0.3 * US, 0.2 * US)])
def test_cosim_ready_margin_is_the_least_over_the_wakes(tmp_path, taus):
    write(tmp_path, "cosim.txt", cosim_record(taus=taus))
    margin = measure.cosim(tmp_path)["ready_margin_us"]
    assert margin == pytest.approx(2.5 - 0.3 * np.log(85), abs=5e-3)


def test_cosim_ready_margin_is_negative_when_ready_comes_first(tmp_path):
    write(tmp_path, "cosim.txt", cosim_record(ready_delay=0.5 * US))
    assert measure.cosim(tmp_path)["ready_margin_us"] == pytest.approx(0.5 - 0.2 * np.log(85), abs=5e-3)


def test_cosim_fails_without_ready(tmp_path):
    columns = cosim_record()
    columns["v(ready)"] = np.zeros_like(columns["time"])
    write(tmp_path, "cosim.txt", columns)
    with pytest.raises(measure.MeasureError):
        measure.cosim(tmp_path)


def test_cosim_fails_without_vg(tmp_path):
    columns = cosim_record()
    del columns["v(xdut.vg)"]
    write(tmp_path, "cosim.txt", columns)
    with pytest.raises(measure.MeasureError, match="xdut.vg"):
        measure.cosim(tmp_path)


def test_cosim_fails_when_the_record_ends_at_a_fall(tmp_path):
    columns = cosim_record()
    keep = columns["time"] <= 17.5 * US
    columns = {name: values[keep] for name, values in columns.items()}
    write(tmp_path, "cosim.txt", columns)
    with pytest.raises(measure.MeasureError, match="ends"):
        measure.cosim(tmp_path)
