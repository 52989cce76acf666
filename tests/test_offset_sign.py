import pytest

from abelift.offset_sign import SampleError, devices, extremes, offsets, printed, probe, with_alters


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# SAMPLES
@pytest.mark.parametrize("values", [(4.3, -2.1, 0.4), (-2.1, 4.3, 0.4)])
def test_extremes_take_each_sign_in_either_order(tmp_path, values):
    rows = [("amplifier_offset", f"tt sample {index + 1}", value) for index, value in enumerate(values)]
    rows.append(("phase_margin", "tt iload=0 phase=1", 61.3))
    found = offsets(write_values(tmp_path / "values.csv", rows))
    assert found == {1: values[0], 2: values[1], 3: values[2]}
    high, low = extremes(found)
    assert found[high] == 4.3 and found[low] == -2.1


def test_one_sign_only_fails():
    with pytest.raises(SampleError):
        extremes({1: 0.5, 2: 3.0})


def test_missing_samples_fail(tmp_path):
    path = write_values(tmp_path / "values.csv", [("amplifier_offset", "tt", 1.0)])
    with pytest.raises(SampleError):
        offsets(path)


def test_garbled_value_fails(tmp_path):
    rows = [("amplifier_offset", "tt sample 1", "nan?"), ("amplifier_offset", "tt sample 2", 1.0)]
    with pytest.raises(SampleError):
        offsets(write_values(tmp_path / "values.csv", rows))


# DECKS
AMPLIFIER = """.subckt amplifier vh vss inp inn
xmin1 d1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
* comment
xcal vout xal sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xmld1 d1 d1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ note
.ends amplifier
"""


def test_devices_are_the_thick_oxide_mosfets():
    assert devices(AMPLIFIER) == [("xmin1", "sky130_fd_pr__pfet_g5v0d10v5"),
                                  ("xmld1", "sky130_fd_pr__nfet_g5v0d10v5")]
    assert probe("xmin1", "sky130_fd_pr__pfet_g5v0d10v5", "xdut.xamp.") == \
        "@m.xdut.xamp.xmin1.msky130_fd_pr__pfet_g5v0d10v5[delvto]"
    with pytest.raises(SampleError):
        devices(".subckt empty a\n.ends\n")


def test_alters_follow_the_first_reset():
    deck = "title\nr1 a 0 1k\n.control\nalterparam vsel = 1\nreset\nsave v(a)\ntran 1n 1u\nreset\n.endc\n.end\n"
    changed = with_alters(deck, ["alter @m.x[delvto] = 0.001"])
    assert changed.split("\n")[4:7] == ["reset", "alter @m.x[delvto] = 0.001", "save v(a)"]
    with pytest.raises(SampleError):
        with_alters("title\n.control\ntran 1n 1u\n.endc\n", ["alter x = 1"])


def test_printed_shifts_are_read():
    log = "@m.xamp.xmin1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = -2.118238059e-03\nother = 1\n"
    assert printed(log) == {"@m.xamp.xmin1.msky130_fd_pr__pfet_g5v0d10v5[delvto]": pytest.approx(-2.118238059e-3)}


# RE-ENABLE
def test_reenable_window_ends_before_the_restart_at_full_load(tmp_path):
    """Two no-load power-downs, then the deck's 1 mA load from 60 us and a restart from 64 us, whose
    dip to 0.2 V must not enter the figures of the power-down at 40 us."""
    import numpy as np

    from abelift.offset_sign import reenable_figures

    time = np.linspace(0, 84e-6, 84001)
    def high(*spans):
        return np.where(np.any([(time > a) & (time < b) for a, b in spans], axis=0), 1.8, 0.0)
    enable = high((0.2e-6, 20e-6), (20.3e-6, 40e-6), (41e-6, 64e-6), (64.3e-6, 85e-6))
    bias = high((0.6e-6, 20e-6), (20.7e-6, 40e-6), (41.4e-6, 64e-6), (64.7e-6, 85e-6))
    ramp = high((2.2e-6, 11.8e-6), (22.3e-6, 31.9e-6), (43e-6, 52.6e-6), (66e-6, 75e-6))
    pgood = high((14e-6, 20e-6), (34e-6, 40e-6), (55e-6, 64e-6), (80e-6, 85e-6))
    vout = np.full_like(time, 3.0)
    vout[np.searchsorted(time, 57e-6)] = 3.0 * 1.004
    vout[np.searchsorted(time, 64.6e-6)] = 0.2
    names = ["v(vout)", "v(en)", "v(pgood)", "v(vin)", "v(xdut.bias_en)", "v(xdut.ss_run)"]
    columns = [time, vout, enable, pgood, np.full_like(time, 1.8), bias, ramp]
    rows = [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    (tmp_path / "waves.txt").write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text("loop_error_mv = 0.5\n")
    figures = reenable_figures(tmp_path)
    assert figures["error_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["peak_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["settled_v"] == pytest.approx(3.0)
