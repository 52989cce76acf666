import pytest

from abelift import runlog
from abelift.measure import MeasureError

LOG = """\
trim_code = 8
vout_noload         =  3.001234e+00 from=  2.100000e-05 to=  2.200000e-05
vout_fullload       =  2.997e+00 from=  2.500000e-05 to=  2.600000e-05
ready_us = 17.05
ready_us = 17.05
vout_pp_mv = -.5
"""


def test_value_of_a_meas_line_is_the_first_number():
    assert runlog.printed(LOG, "vout_noload") == pytest.approx(3.001234)
    assert runlog.printed(LOG, "vout_fullload") == pytest.approx(2.997)
    assert runlog.printed(LOG, "vout_pp_mv") == pytest.approx(-0.5)


def test_a_name_is_not_taken_for_a_longer_one():
    with pytest.raises(MeasureError):
        runlog.printed(LOG, "vout")


def test_the_same_value_printed_twice_is_one_figure():
    assert runlog.printed(LOG, "ready_us") == pytest.approx(17.05)


def test_two_values_under_one_name_fail_in_either_order():
    for text in ("x = 1\nx = 2\n", "x = 2\nx = 1\n"):
        with pytest.raises(MeasureError):
            runlog.printed(text, "x")


def test_missing_or_garbled_figure_fails():
    with pytest.raises(MeasureError):
        runlog.printed(LOG, "undershoot_mv")
    with pytest.raises(MeasureError):
        runlog.printed("vout_pp_mv = nan\n", "vout_pp_mv")
    with pytest.raises(MeasureError):
        runlog.printed("vout_pp_mv = 3.0.1\n", "vout_pp_mv")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        runlog.figure(tmp_path, "vout_pp_mv")
    (tmp_path / "run.log").write_text("vout_pp_mv = 29.5\n")
    assert runlog.figure(tmp_path, "vout_pp_mv") == pytest.approx(29.5)
    with pytest.raises(MeasureError):
        runlog.figure(tmp_path, "vout_pp_mv", log="post.log")
    (tmp_path / "post.log").write_text("undershoot_mv = 173\n")
    assert runlog.figure(tmp_path, "undershoot_mv", log="post.log") == pytest.approx(173)


def test_run_folder_is_picked_by_its_parameters(tmp_path):
    for name in ("tt_iload_0_phase_1", "tt_iload_0.001_phase_1", "tt_iload_0.0001_phase_1", "tt_iload_0_phase_2"):
        (tmp_path / "spec/stability" / name).mkdir(parents=True)
        (tmp_path / "spec/stability" / name / "run.log").write_text("phase_margin = 60\n")
    assert runlog.run_folder(tmp_path, "stability", phase=1, iload="0").name == "tt_iload_0_phase_1"
    assert runlog.run_folder(tmp_path, "stability", iload="0.001").name == "tt_iload_0.001_phase_1"
    assert runlog.run_folder(tmp_path, "stability", iload="0", phase=2).name == "tt_iload_0_phase_2"
    with pytest.raises(MeasureError):
        runlog.run_folder(tmp_path, "stability", phase=1)
    with pytest.raises(MeasureError):
        runlog.run_folder(tmp_path, "ripple")


def test_command_bench_folder_is_found_by_its_command_log(tmp_path):
    (tmp_path / "spec/model/tt").mkdir(parents=True)
    (tmp_path / "spec/model/tt/command.log").write_text("ripple_mv_1000ua = 26.9\n")
    with pytest.raises(MeasureError):
        runlog.run_folder(tmp_path, "model")
    folder = runlog.run_folder(tmp_path, "model", log="command.log")
    assert runlog.figure(folder, "ripple_mv_1000ua", log="command.log") == pytest.approx(26.9)
