import math

import numpy as np
import pytest

from abelift import post
from abelift.measure import (MeasureError, count_edges, crossings, first_crossing, highest, mean,
                             settling_time, undershoot, worst_error)


def ramp():
    time = np.linspace(0, 10e-6, 1001)
    return time, time * 1e5        # 0 to 1 V over 10 us


# CROSSINGS
def test_crossing_of_a_ramp_is_interpolated():
    time, values = ramp()
    assert first_crossing(time, values, 0.25, +1) == pytest.approx(2.5e-6, rel=1e-9)


def test_falling_edge_is_not_taken_for_a_rising_one():
    time, values = ramp()
    with pytest.raises(MeasureError):
        first_crossing(time, values[::-1].copy(), 0.5, +1)
    assert first_crossing(time, values[::-1].copy(), 0.25, -1) == pytest.approx(7.5e-6, rel=1e-9)


def test_edges_of_a_square_wave_are_counted():
    time = np.linspace(0, 1e-6, 10001)
    square = (np.floor(time / 0.3e-6) % 2 == 1).astype(float)   # rises at 0.3 and 0.9 us
    assert count_edges(time, square, 0.5, +1) == 2
    assert count_edges(time, square, 0.5, -1) == 1
    assert count_edges(time, square, 0.5, +1, start=0.5e-6) == 1


# MEAN AND WORST ERROR
def test_mean_weighs_uneven_steps():
    time = np.array([0.0, 1e-6, 1.1e-6, 2e-6])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    expected = (1.0 * 1e-6 + 2.0 * 0.1e-6 + 3.0 * 0.9e-6) / 2e-6
    assert mean(time, values, 0, 2e-6) == pytest.approx(expected)


@pytest.mark.parametrize("high, low", [(0.06, 0.09), (0.09, 0.06)])
def test_worst_error_takes_the_larger_side_in_either_order(high, low):
    time = np.linspace(0, 4e-6, 401)
    values = np.full_like(time, 3.0)
    values[100] += high
    values[300] -= low
    assert worst_error(time, values, 3.0, 0, 4e-6) == pytest.approx(100 * max(high, low) / 3.0)
    values[100], values[300] = 3.0 - low, 3.0 + high
    assert worst_error(time, values, 3.0, 0, 4e-6) == pytest.approx(100 * max(high, low) / 3.0)


def test_highest_takes_the_window_alone():
    time = np.linspace(0, 4e-6, 401)
    values = np.full_like(time, 3.0)
    values[50] = 3.2                 # 0.5 us, outside
    values[250] = 3.1                # 2.5 us, inside
    assert highest(time, values, 1e-6, 4e-6) == pytest.approx(3.1)
    with pytest.raises(MeasureError):
        highest(time, values, 5e-6, 6e-6)


def test_worst_error_ignores_points_outside_the_window():
    time = np.linspace(0, 4e-6, 401)
    values = np.full_like(time, 3.0)
    values[10] = 2.0
    assert worst_error(time, values, 3.0, 1e-6, 4e-6) == pytest.approx(0.0)


# LOAD STEP
def recovery_wave(sign):
    time = np.linspace(0, 10e-6, 20001)
    tau = 0.5e-6
    values = np.where(time < 2e-6, 3.0, 3.0 - sign * 0.3 * np.exp(-(time - 2e-6) / tau))
    return time, values, tau


def test_undershoot_of_a_known_dip():
    time, values, _ = recovery_wave(+1)
    assert undershoot(time, values, 2e-6, 1e-6, 3e-6) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("sign", [+1, -1])
def test_settling_time_of_an_exponential_from_either_side(sign):
    time, values, tau = recovery_wave(sign)
    # 0.3 V decays to 1% of 3.0 V after tau ln 10
    assert settling_time(time, values, 2e-6, 1.0, 9e-6, 10e-6) == pytest.approx(tau * math.log(10), rel=2e-3)


def test_settling_is_zero_inside_the_band():
    time = np.linspace(0, 10e-6, 1001)
    assert settling_time(time, np.full_like(time, 3.0), 2e-6, 1.0, 9e-6, 10e-6) == 0.0


def test_signal_still_outside_the_band_fails():
    time = np.linspace(0, 10e-6, 1001)
    values = np.where(time < 9.99e-6, 3.0, 2.0)
    with pytest.raises(MeasureError):
        settling_time(time, values, 2e-6, 1.0, 9e-6, 10e-6)


# GARBLED INPUT
def test_not_finite_signal_fails():
    time, values = ramp()
    values[5] = np.nan
    with pytest.raises(MeasureError):
        mean(time, values, 0, 10e-6)


def test_mismatched_lengths_fail():
    time, values = ramp()
    with pytest.raises(MeasureError):
        crossings(time, values[:-1], 0.5, +1)


def test_empty_window_fails():
    time, values = ramp()
    with pytest.raises(MeasureError):
        mean(time, values, 20e-6, 30e-6)


# POST SCRIPT
def write_waves(path, names, columns):
    rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")


NAMES = ["v(vout)", "v(en)", "v(pgood)", "v(xdut.pg_raw)", "v(vin)"]


def startup_columns():
    time = np.linspace(0, 24e-6, 24001)
    enable = np.where(time > 0.2e-6, 1.8, 0.0)
    pgood = np.where(time > 14.7e-6, 1.8, 0.0)
    raw = np.where(time > 14.0e-6, 1.8, 0.0)
    vout = np.where(time > 14.7e-6, 3.0, 2.0)
    vout[np.searchsorted(time, 20e-6)] = 2.955     # 1.5% low after pgood
    return time, [vout, enable, pgood, raw, np.full_like(time, 1.8)]


def test_startup_figures_from_a_known_file(tmp_path, capsys):
    time, columns = startup_columns()
    write_waves(tmp_path / "waves.txt", NAMES, [time, *columns])
    assert post.main(["startup", "--waves", str(tmp_path / "waves.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["pgood_us"]) == pytest.approx(14.5, abs=2e-3)
    assert float(figures["vout_error_pct"]) == pytest.approx(1.5, rel=1e-6)
    assert float(figures["pg_raw_rises"]) == 1


def test_chatter_is_counted(tmp_path, capsys):
    time, columns = startup_columns()
    columns[3][(time > 15e-6) & (time < 15.5e-6)] = 0.0
    write_waves(tmp_path / "waves.txt", NAMES, [time, *columns])
    assert post.main(["startup", "--waves", str(tmp_path / "waves.txt")]) == 0
    assert "pg_raw_rises = 2" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert post.main(["startup", "--waves", str(tmp_path / "none.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(vout)\n0.0 3.0\n1e-6 three\n")
    assert post.main(["load_step", "--waves", str(tmp_path / "waves.txt")]) == 1


def test_missing_vector_fails(tmp_path):
    time, columns = startup_columns()
    write_waves(tmp_path / "waves.txt", ["v(vout)", "v(en)"], [time, *columns[:2]])
    assert post.main(["startup", "--waves", str(tmp_path / "waves.txt")]) == 1


def test_no_pgood_fails(tmp_path):
    time, columns = startup_columns()
    columns[2][:] = 0.0
    write_waves(tmp_path / "waves.txt", NAMES, [time, *columns])
    assert post.main(["startup", "--waves", str(tmp_path / "waves.txt")]) == 1


# RE-ENABLE
REENABLE_NAMES = ["v(vout)", "v(en)", "v(pgood)", "v(vin)", "v(xdut.bias_en)", "v(xdut.ss_run)"]


def reenable_columns(bias_bump, ramp_bump):
    """Wake-up, then en low from 20 to 21 us; bumps in BIAS (22 us) and SOFTSTART (28 us)."""
    time = np.linspace(0, 39e-6, 39001)
    def high(*spans):
        return np.where(np.any([(time > a) & (time < b) for a, b in spans], axis=0), 1.8, 0.0)
    enable = high((0.2e-6, 20e-6), (21e-6, 40e-6))
    bias = high((0.6e-6, 20e-6), (21.4e-6, 40e-6))
    ramp = high((2.2e-6, 11.8e-6), (23e-6, 32.6e-6))
    pgood = high((14e-6, 20e-6), (35e-6, 40e-6))
    vout = np.full_like(time, 3.0)
    vout[time < 12e-6] = 3.2                       # first wake-up, before the re-enable: not taken
    vout[np.searchsorted(time, 22e-6)] = 3.0 * (1 + bias_bump / 100)
    vout[np.searchsorted(time, 28e-6)] = 3.0 * (1 + ramp_bump / 100)
    vout[np.searchsorted(time, 37e-6)] = 2.97     # 1% low after the second pgood
    return time, [vout, enable, pgood, np.full_like(time, 1.8), bias, ramp]


def post_exit(tmp_path, bench, names, time, columns):
    write_waves(tmp_path / "waves.txt", names, [time, *columns])
    return post.main([bench, "--waves", str(tmp_path / "waves.txt")])


def figures_of(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)}


def post_figures(tmp_path, capsys, *run):
    assert post_exit(tmp_path, *run) == 0
    return figures_of(capsys)


@pytest.mark.parametrize("bias_bump, ramp_bump", [(1.0, 2.0), (2.0, 1.0)])
def test_reenable_peaks_in_bias_and_softstart(tmp_path, capsys, bias_bump, ramp_bump):
    figures = post_figures(tmp_path, capsys, "reenable", REENABLE_NAMES, *reenable_columns(bias_bump, ramp_bump))
    assert figures["bias_peak_pct"] == pytest.approx(bias_bump, rel=1e-6)
    assert figures["softstart_peak_pct"] == pytest.approx(ramp_bump, rel=1e-6)
    assert figures["peak_pct"] == pytest.approx(max(bias_bump, ramp_bump), rel=1e-6)
    assert figures["error_pct"] == pytest.approx(1.0, rel=1e-6)


def two_reenable_columns(first_low, second_low):
    """En low for 0.3 us at 20 us and for 1 us at 40 us; each re-enable dips by the given % after its pgood."""
    time = np.linspace(0, 60e-6, 60001)
    def high(*spans):
        return np.where(np.any([(time > a) & (time < b) for a, b in spans], axis=0), 1.8, 0.0)
    enable = high((0.2e-6, 20e-6), (20.3e-6, 40e-6), (41e-6, 61e-6))
    bias = high((0.6e-6, 20e-6), (20.7e-6, 40e-6), (41.4e-6, 61e-6))
    ramp = high((2.2e-6, 11.8e-6), (22.3e-6, 31.9e-6), (43e-6, 52.6e-6))
    pgood = high((14e-6, 20e-6), (34e-6, 40e-6), (55e-6, 61e-6))
    vout = np.full_like(time, 3.0)
    vout[np.searchsorted(time, 36e-6)] = 3.0 * (1 - first_low / 100)
    vout[np.searchsorted(time, 57e-6)] = 3.0 * (1 - second_low / 100)
    return time, [vout, enable, pgood, np.full_like(time, 1.8), bias, ramp]


@pytest.mark.parametrize("first_low, second_low", [(1.0, 0.5), (0.5, 1.0)])
def test_two_reenables_give_the_worse_and_each(tmp_path, capsys, first_low, second_low):
    time, columns = two_reenable_columns(first_low, second_low)
    write_waves(tmp_path / "waves.txt", REENABLE_NAMES, [time, *columns])
    assert post.main(["reenable", "--off", "20e-6", "--off", "40e-6", "--waves", str(tmp_path / "waves.txt")]) == 0
    figures = figures_of(capsys)
    assert figures["error_pct"] == pytest.approx(max(first_low, second_low), rel=1e-6)
    assert figures["error_pct_1"] == pytest.approx(first_low, rel=1e-6)
    assert figures["error_pct_2"] == pytest.approx(second_low, rel=1e-6)
    assert figures["off_ns_1"] == pytest.approx(300, abs=2)
    assert figures["off_ns_2"] == pytest.approx(1000, abs=2)


def restart_columns():
    """two_reenable_columns(1.0, 0.5) run on to 84 us: 1 mA from 60 us, en low from 64 to 64.3 us, the
    output down to 2.4 V at 64.6 us, the left bottom plate toggling every 100 ns from 65 us and pgood
    back at 80 us."""
    time, columns = two_reenable_columns(1.0, 0.5)
    longer = np.linspace(0, 84e-6, 84001)
    columns = [np.interp(longer, time, column) for column in columns]
    vout, enable, pgood, vin, bias, ramp = columns
    after = longer > 60e-6
    enable[after] = np.where((longer[after] > 64e-6) & (longer[after] < 64.3e-6), 0.0, 1.8)
    pgood[after] = np.where((longer[after] > 64.1e-6) & (longer[after] < 80e-6), 0.0, 1.8)
    vout[after] = 3.0
    vout[np.searchsorted(longer, 64.6e-6)] = 2.4
    bottom = np.where((longer > 65e-6) & (np.floor(longer / 100e-9) % 2 == 1), 1.8, 0.0)
    bottom[longer < 64e-6] = np.where(np.floor(longer[longer < 64e-6] / 100e-9) % 2 == 1, 1.8, 0.0)
    load = np.where(longer > 60.1e-6, 1e-3, 0.0)
    return longer, [vout, enable, pgood, vin, bias, ramp, bottom, load]


RESTART_NAMES = REENABLE_NAMES + ["v(xdut.bl)", "i(vload)"]


def restart_run(tmp_path, *words):
    time, columns = restart_columns()
    write_waves(tmp_path / "waves.txt", RESTART_NAMES, [time, *columns])
    return post.main(["reenable", "--off", "20e-6", "--off", "40e-6", *words, "--waves", str(tmp_path / "waves.txt")])


def test_restart_at_full_load_is_timed(tmp_path, capsys):
    assert restart_run(tmp_path, "--end", "60e-6", "--restart", "64e-6") == 0
    figures = figures_of(capsys)
    assert figures["restart_off_ns"] == pytest.approx(300, abs=2)
    # the first rising edge of the bottom plate after en returns at 64.3 us is at 65.1 us
    assert figures["restart_pump_us"] == pytest.approx(0.8, abs=2e-3)
    assert figures["restart_pgood_us"] == pytest.approx(15.7, abs=2e-3)
    assert figures["restart_lowest_v"] == pytest.approx(2.4, abs=1e-9)
    assert figures["restart_load_ma"] == pytest.approx(1.0, abs=1e-9)
    # the no-load re-enables keep their own windows, which end at 60 us
    assert figures["error_pct"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("words", [["--end", "70e-6", "--restart", "64e-6"], ["--end", "35e-6"]])
def test_restart_windows_out_of_order_fail(tmp_path, words):
    assert restart_run(tmp_path, *words) == 1


def test_reenable_whose_pgood_returns_after_the_next_power_down_fails(tmp_path):
    time, columns = two_reenable_columns(1.0, 0.5)
    columns[2][:] = np.where((time > 14e-6) & (time < 20e-6) | (time > 55e-6), 1.8, 0.0)
    write_waves(tmp_path / "waves.txt", REENABLE_NAMES, [time, *columns])
    assert post.main(["reenable", "--off", "20e-6", "--off", "40e-6", "--waves", str(tmp_path / "waves.txt")]) == 1


def test_reenable_without_the_states_fails(tmp_path):
    time, columns = reenable_columns(1.0, 2.0)
    assert post_exit(tmp_path, "reenable", REENABLE_NAMES[:4], time, columns[:4]) == 1


# EN GLITCH
GLITCH_NAMES = ["v(vout)", "v(en)", "v(pgood)", "v(ready)", "v(vin)"]


def glitch_columns(high, low):
    """Ready at 17 us, a 40 ns low pulse on en at 21 us, output at 2.97 V before it."""
    time = np.linspace(0, 24e-6, 48001)
    enable = np.where((time > 0.2e-6) & ((time < 21e-6) | (time > 21.04e-6)), 1.8, 0.0)
    pgood = np.where(time > 14e-6, 1.8, 0.0)
    ready = np.where(time > 17e-6, 1.8, 0.0)
    vout = np.full_like(time, 2.97)
    vout[np.searchsorted(time, 19e-6)] = 3.5      # before the window for the mean
    vout[np.searchsorted(time, 22e-6)] = 2.97 * (1 + high / 100)
    vout[np.searchsorted(time, 23e-6)] = 2.97 * (1 - low / 100)
    return time, [vout, enable, pgood, ready, np.full_like(time, 1.8)]


@pytest.mark.parametrize("high, low", [(1.0, 1.5), (1.5, 1.0)])
def test_glitch_deviation_against_the_mean_before(tmp_path, capsys, high, low):
    figures = post_figures(tmp_path, capsys, "deglitch", GLITCH_NAMES, *glitch_columns(high, low))
    assert figures["vout_dev_pct"] == pytest.approx(1.5, rel=1e-4)
    assert figures["pgood_falls"] == 0
    assert figures["ready_falls"] == 0


def test_glitch_counts_falls_after_the_pulse_only(tmp_path, capsys):
    time, columns = glitch_columns(0.5, 0.5)
    columns[2][(time > 21.5e-6) & (time < 22e-6)] = 0.0       # pgood drops once
    columns[3][(time > 21.1e-6) & (time < 21.2e-6)] = 0.0     # ready twice
    columns[3][time > 22.1e-6] = 0.0                          # and stays low, so rises differ
    figures = post_figures(tmp_path, capsys, "deglitch", GLITCH_NAMES, time, columns)
    assert figures["pgood_falls"] == 1
    assert figures["ready_falls"] == 2


def test_glitch_before_ready_fails(tmp_path):
    time, columns = glitch_columns(0.5, 0.5)
    columns[3][:] = np.where(time > 22e-6, 1.8, 0.0)
    assert post_exit(tmp_path, "deglitch", GLITCH_NAMES, time, columns) == 1


def test_glitch_without_a_pulse_fails(tmp_path):
    time, columns = glitch_columns(0.5, 0.5)
    columns[1][:] = np.where(time > 0.2e-6, 1.8, 0.0)
    assert post_exit(tmp_path, "deglitch", GLITCH_NAMES, time, columns) == 1


# OVERDRIVE, AND THE LOAD STEP WITH ITS RELEASE
def overdrive_wave(first, second):
    """3.3 V until a load at 25 us, two dips after it, then an exponential return to 3.0 V."""
    time = np.linspace(0, 31e-6, 31001)
    vout = np.where(time < 25e-6, 3.3, 3.0 - 0.2 * np.exp(-(time - 26e-6) / 0.5e-6))
    vout[(time >= 25e-6) & (time < 26e-6)] = 3.0
    vout[np.searchsorted(time, 25.3e-6)] = first
    vout[np.searchsorted(time, 25.6e-6)] = second
    vout[np.searchsorted(time, 20e-6)] = 2.5       # before the load, so not counted
    return time, vout


@pytest.mark.parametrize("first, second", [(2.75, 2.72), (2.72, 2.75)])
def test_overdrive_takes_the_lowest_point_after_the_load(tmp_path, capsys, first, second):
    time, vout = overdrive_wave(first, second)
    write_waves(tmp_path / "waves.txt", ["v(vout)"], [time, vout])
    assert post.main(["overdrive", "--step", "25e-6", "--waves", str(tmp_path / "waves.txt")]) == 0
    figures = figures_of(capsys)
    assert figures["vout_min"] == pytest.approx(2.72, abs=1e-6)
    # 0.2 V decays to 1% of 3.0 V after 0.5 us ln(20/3), counted from the load at 25 us
    assert figures["recovery_us"] == pytest.approx(1.0 + 0.5 * math.log(20 / 3), abs=2e-3)


def load_wave(first, second):
    """Load step at 22 us (dip to 2.8 V, recovery as 0.2 V e^-t/0.5us from 22.5 us), 3.0 V at 1 mA
    until the release at 29 us, two peaks after it and a sag to 2.95 V at 33 us, 3.05 V before the return at
    39 us, a dip to 2.9 V."""
    time = np.linspace(0, 41e-6, 41001)
    vout = np.where(time < 22.5e-6, 3.0, 3.0 - 0.2 * np.exp(-(time - 22.5e-6) / 0.5e-6))
    vout[(time > 22.05e-6) & (time < 22.5e-6)] = 2.8   # the step's 100 ns edge
    vout[(time > 29.05e-6) & (time < 39.05e-6)] = 3.05   # the release's and the return's edges
    vout[time >= 39.05e-6] = 3.0
    vout[np.searchsorted(time, 29.2e-6)] = first
    vout[np.searchsorted(time, 29.5e-6)] = second
    vout[np.searchsorted(time, 33e-6)] = 2.95
    vout[np.searchsorted(time, 39.4e-6)] = 2.9
    return time, vout


LOAD_NAMES = ["v(vout)", "v(pgood)", "v(vin)"]


def load_columns(first, second, dips=0):
    """load_wave with pgood high from 15 us, low for 1 us at each of the given number of dips after the release."""
    time, vout = load_wave(first, second)
    pgood = np.where(time > 15e-6, 1.8, 0.0)
    for dip in range(dips):
        pgood[(time > (31 + 2 * dip) * 1e-6) & (time < (32 + 2 * dip) * 1e-6)] = 0.0
    return time, [vout, pgood, np.full_like(time, 1.8)]


def load_run(tmp_path, *words):
    time, columns = load_columns(3.14, 3.12)
    write_waves(tmp_path / "waves.txt", LOAD_NAMES, [time, *columns])
    return post.main(["load_step", "--step", "22e-6", *words, "--waves", str(tmp_path / "waves.txt")])


@pytest.mark.parametrize("first, second, dips", [(3.14, 3.12, 0), (3.12, 3.14, 2)])
def test_load_step_then_release_figures_of_a_known_wave(tmp_path, capsys, first, second, dips):
    time, columns = load_columns(first, second, dips)
    write_waves(tmp_path / "waves.txt", LOAD_NAMES, [time, *columns])
    assert post.main(["load_step", "--step", "22e-6", "--stop", "29e-6", "--release", "29e-6", "--back", "39e-6",
                      "--waves", str(tmp_path / "waves.txt")]) == 0
    figures = figures_of(capsys)
    assert figures["release_pgood_falls"] == dips
    assert figures["release_lowest_v"] == pytest.approx(2.95, abs=1e-9)
    assert figures["undershoot_mv"] == pytest.approx(200, abs=1e-3)
    # 0.2 V decays to 1% of 3.0 V after 0.5 us ln(20/3), counted from the step at 22 us
    assert figures["recovery_us"] == pytest.approx(0.5 + 0.5 * math.log(20 / 3), abs=2e-3)
    # the step's tail, 0.2 V e^-11 at 28 us, still lifts the level before the release by 3 uV
    assert figures["release_overshoot_mv"] == pytest.approx(140, abs=5e-3)
    assert figures["return_undershoot_mv"] == pytest.approx(150, abs=1e-3)


def test_load_step_alone_has_no_release_figures(tmp_path, capsys):
    assert load_run(tmp_path, "--stop", "29e-6") == 0
    assert set(figures_of(capsys)) == {"undershoot_mv", "recovery_us"}


def test_return_before_the_release_fails(tmp_path):
    assert load_run(tmp_path, "--stop", "29e-6", "--release", "39e-6", "--back", "29e-6") == 1


def test_release_without_pgood_fails(tmp_path):
    time, columns = load_columns(3.14, 3.12)
    write_waves(tmp_path / "waves.txt", ["v(vout)", "v(vin)"], [time, columns[0], columns[2]])
    assert post.main(["load_step", "--step", "22e-6", "--stop", "29e-6", "--release", "29e-6", "--back", "39e-6",
                      "--waves", str(tmp_path / "waves.txt")]) == 1


def test_release_inside_the_step_window_fails(tmp_path):
    assert load_run(tmp_path, "--stop", "29e-6", "--release", "25e-6", "--back", "39e-6") == 1


def test_step_window_ending_before_the_step_fails(tmp_path):
    assert load_run(tmp_path, "--stop", "20e-6") == 1


def cycle_columns(gap_dip, pgood_dip=False):
    """load_columns extended to 50 us: 3.0 V at 1 mA from 40 us, a release at 42 us to 3.12 V, the load
    back at 43 us and a dip to 3.0 V minus gap_dip at 43.5 us; load current 1 mA outside the gap."""
    time = np.linspace(0, 50e-6, 50001)
    base_time, (vout41, pgood41, _) = load_columns(3.14, 3.12)
    vout = np.interp(time, base_time, vout41)
    pgood = np.where(time > 15e-6, 1.8, 0.0)
    vout[time >= 41e-6] = 3.0
    vout[(time > 42.05e-6) & (time < 43.05e-6)] = 3.12
    vout[np.searchsorted(time, 43.5e-6)] = 3.0 - gap_dip
    if pgood_dip:
        pgood[(time > 43.4e-6) & (time < 44e-6)] = 0.0
    load = np.where((time > 42.05e-6) & (time < 43.05e-6), 0.0, 1e-3)
    return time, [vout, pgood, np.full_like(time, 1.8), load]


def cycle_run(tmp_path, *words, gap_dip=0.25, pgood_dip=False):
    time, columns = cycle_columns(gap_dip, pgood_dip)
    write_waves(tmp_path / "waves.txt", [*LOAD_NAMES, "i(vload)"], [time, *columns])
    return post.main(["load_step", "--step", "22e-6", "--stop", "29e-6", "--release", "29e-6", "--back", "39e-6",
                      *words, "--waves", str(tmp_path / "waves.txt")])


@pytest.mark.parametrize("gap_dip, pgood_dip", [(0.25, False), (0.35, True)])
def test_short_gap_cycle_figures_of_a_known_wave(tmp_path, capsys, gap_dip, pgood_dip):
    assert cycle_run(tmp_path, "--cycle", "42e-6:43e-6", gap_dip=gap_dip, pgood_dip=pgood_dip) == 0
    figures = figures_of(capsys)
    assert figures["release_overshoot_mv_1us"] == pytest.approx(120, abs=1e-6)
    assert figures["return_undershoot_mv_1us"] == pytest.approx(gap_dip * 1e3, abs=1e-6)
    assert figures["return_pgood_falls_1us"] == int(pgood_dip)
    assert figures["load_ma_1us"] == pytest.approx(1.0, abs=1e-9)
    # the 10 us return is judged until the cycle's release, and its own figures stay as before
    assert figures["return_undershoot_mv"] == pytest.approx(150, abs=1e-3)
    assert figures["step_pgood_falls"] == 0


def test_cycle_without_the_load_current_fails(tmp_path):
    time, columns = cycle_columns(0.25)
    write_waves(tmp_path / "waves.txt", LOAD_NAMES, [time, *columns[:3]])
    assert post.main(["load_step", "--step", "22e-6", "--stop", "29e-6", "--release", "29e-6", "--back", "39e-6",
                      "--cycle", "42e-6:43e-6", "--waves", str(tmp_path / "waves.txt")]) == 1


@pytest.mark.parametrize("cycle", ["38e-6:43e-6", "43e-6:42e-6", "42e-6:50e-6"])
def test_cycle_out_of_order_fails(tmp_path, cycle):
    assert cycle_run(tmp_path, "--cycle", cycle) == 1


def test_cycle_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(SystemExit):
        cycle_run(tmp_path, "--cycle", "42e-6")


def test_cycle_without_the_release_fails(tmp_path):
    time, columns = cycle_columns(0.25)
    write_waves(tmp_path / "waves.txt", [*LOAD_NAMES, "i(vload)"], [time, *columns])
    assert post.main(["load_step", "--step", "22e-6", "--stop", "29e-6", "--cycle", "42e-6:43e-6",
                      "--waves", str(tmp_path / "waves.txt")]) == 1


def test_pgood_fall_during_the_step_is_counted(tmp_path, capsys):
    time, columns = load_columns(3.14, 3.12)
    columns[1][(time > 22.2e-6) & (time < 22.6e-6)] = 0.0
    write_waves(tmp_path / "waves.txt", LOAD_NAMES, [time, *columns])
    assert post.main(["load_step", "--step", "22e-6", "--stop", "29e-6", "--release", "29e-6", "--back", "39e-6",
                      "--waves", str(tmp_path / "waves.txt")]) == 0
    assert figures_of(capsys)["step_pgood_falls"] == 1


def test_overdrive_without_a_window_after_the_load_fails(tmp_path):
    time, vout = overdrive_wave(2.75, 2.72)
    write_waves(tmp_path / "waves.txt", ["v(vout)"], [time, vout])
    assert post.main(["overdrive", "--step", "40e-6", "--waves", str(tmp_path / "waves.txt")]) == 1


# WAVEFORM FILES
def test_wrdata_columns_are_read_by_name(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency tvdb tvph\n 1.0e3 40.0 -0.1\n 1.0e6 -3.0 -2.0\n")
    waves = post.read_waves(path, scale="frequency")
    assert list(waves["tvdb"]) == [40.0, -3.0]
    assert list(waves["tvph"]) == [-0.1, -2.0]
    with pytest.raises(MeasureError):
        post.read_waves(path)


def test_short_or_missing_wrdata_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vout)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        post.read_waves(path)
    with pytest.raises(MeasureError):
        post.read_waves(tmp_path / "none.txt")
