import math

import numpy as np
import pytest

from abelift import model_bench, spice
from abelift.measure import MeasureError
from abelift.model_bench import BenchError
from abelift.spice import SpiceError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Warning: Dynamic gmin stepping failed
ratio_code8 = 3.9998808649e-01
gap_ns = 3.189
flying_pf = nan
onoise_total = 2.1e-04
onoise_total.m.xamp.x8.msky130_fd_pr__nfet_g5v0d10v5 = -nan
onoise_total.m.xamp.x8.msky130_fd_pr__nfet_g5v0d10v5.id = -nan
onoise_total.m.xamp.x8.msky130_fd_pr__nfet_g5v0d10v5.1overf = 1.0e-06
onoise_total_r.xdiv.xrt1.rbody = 3.0e-06
onoise_total_r.xdiv.xrt1.rbody_thermal = 3.0e-06
onoise_total_r1 = 4.0e-06
onoise_total_r1_1overf = 0.0
"""

NETLIST = """* cells
.subckt amplifier vh vss inp inn vout tl tr gl gr sell sellb selr selrb nb
X8 vss sell ftl vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X84 ftl sell vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X73 ftr selr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X88 kar selrb xar vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X138 xal sellb kal vss
+ sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X42 gl sellb gd vh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
X5 gl sellb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends amplifier
.subckt divider vout vss fb pgr pgf trim0 trim1 trim2 trim3 en fbb
xmt3 s3 trim3 s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
xmt2 s2 trim2 s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5
xmt0 s0 trim0 bot vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5
xmen bot en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
.ends divider
"""


# LOGS
def test_figures_read_print_and_echo_lines():
    found = spice.figures(LOG + "trim_code = 8\nvout_pp_mv = 29.5116\n")
    assert found["ratio_code8"] == pytest.approx(0.39998808649)
    assert found["trim_code"] == 8 and found["vout_pp_mv"] == pytest.approx(29.5116)
    assert "doing" not in found


def test_take_refuses_missing_and_nan_figures():
    found = spice.figures(LOG)
    assert spice.take(found, ["gap_ns"], "power") == {"gap_ns": 3.189}
    with pytest.raises(SpiceError):
        spice.take(found, ["deficit_mv"], "power")
    with pytest.raises(SpiceError):
        spice.take(found, ["flying_pf"], "mim")


def test_failures_are_errors_and_failed_measures_not_warnings():
    assert spice.failures(LOG) == []
    assert spice.failures("Error: no such vector tloff\n") == ["Error: no such vector tloff"]
    assert len(spice.failures("measure tloff failed!\n")) == 1


def test_noise_totals_keep_elements_without_their_inner_sources():
    totals = spice.noise_totals(LOG)
    assert set(totals) == {"m.xamp.x8.msky130_fd_pr__nfet_g5v0d10v5", "r.xdiv.xrt1.rbody", "r1"}
    assert math.isnan(totals["m.xamp.x8.msky130_fd_pr__nfet_g5v0d10v5"])
    assert totals["r1"] == pytest.approx(4e-6)
    with pytest.raises(SpiceError):
        spice.noise_totals("gap_ns = 3\n")


# NETLISTS AND DECKS
def test_subcircuit_joins_continuations_and_lists_mosfets():
    ports, body = spice.subcircuit(NETLIST, "amplifier")
    assert ports[:3] == ["vh", "vss", "inp"]
    found = spice.mosfets(body)
    assert ("x138", "xal", "sellb", "kal", "sky130_fd_pr__nfet_g5v0d10v5") in found
    assert all(device.split("__")[1].startswith(("nfet", "pfet")) for *_, device in found)
    with pytest.raises(SpiceError):
        spice.subcircuit(NETLIST, "doubler")


def test_flatten_writes_includes_out_and_drops_the_listed_cells(tmp_path):
    (tmp_path / "cir").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cir/cell.sp").write_text(".subckt cell a b\n.ends cell\n")
    (tmp_path / "cir/wrapper.sp").write_text('.model m d_cosim simulation="$ROOT/build/x.so"\n')
    (tmp_path / "cir/top.sp").write_text(".include ../cir/cell.sp\n.include wrapper.sp\n.subckt top\n.ends top\n")
    (tmp_path / "benches/deck.sp").write_text("title\n.include ../cir/top.sp\n.end\n")
    text = spice.flatten(tmp_path / "benches/deck.sp", {(tmp_path / "cir/cell.sp").resolve()}, {"$ROOT": "/root"})
    assert ".subckt cell" not in text and ".subckt top" in text
    assert 'simulation="/root/build/x.so"' in text and ".include" not in text
    assert spice.body(text) == text.split("\n", 1)[1].rsplit("\n.end", 1)[0]


def test_flatten_fails_on_a_missing_include_or_a_loop(tmp_path):
    (tmp_path / "a.sp").write_text(".include b.sp\n")
    with pytest.raises(SpiceError):
        spice.flatten(tmp_path / "a.sp", set())
    (tmp_path / "b.sp").write_text(".include a.sp\n")
    with pytest.raises(SpiceError):
        spice.flatten(tmp_path / "a.sp", set())
    with pytest.raises(SpiceError):
        spice.body("title\nr1 a b 1k\n")


@pytest.mark.parametrize("phase, footer, keeper", [(1, {"amp_x8", "amp_x84"}, "amp_x88"), (2, {"amp_x73"}, "amp_x138")])
def test_replaced_devices_are_picked_by_their_nets(phase, footer, keeper):
    found = model_bench.replaced_devices(NETLIST, phase, code=8)
    assert set(found) == footer | {keeper, "div_xmt3", "div_xmen"}
    assert found["div_xmt3"] == (("xdiv.s2", "xdiv.s3"), "@m.xdiv.xmt3.msky130_fd_pr__nfet_g5v0d10v5")
    for name in footer:
        assert found[name][0] == ("0", f"xamp.ft{'l' if phase == 1 else 'r'}")


def test_trim_switches_follow_the_code():
    found = model_bench.replaced_devices(NETLIST, 1, code=5)
    assert {"div_xmt0", "div_xmt2", "div_xmen"} <= set(found) and "div_xmt3" not in found


def test_no_switch_found_fails():
    with pytest.raises(BenchError):
        model_bench.replaced_devices(NETLIST.replace("sell ftl", "sell xyz").replace("ftl sell", "xyz sell")
                                     .replace("kar selrb", "kq selrb").replace("selrb xar", "selrb xq"), 1)


# SETTLING
def handovers(first, second, mean=1e-3, period=200e-9, windows=((1e-3, 1.0e-6),)):
    """Switch current that drops to zero at each select edge and comes back in a straight line over
    2 w, to a level that keeps the half period's mean at mean."""
    time = np.arange(0, windows[-1][1] + 1e-12, 0.05e-9)
    sell = ((time % period) >= period / 2).astype(float) * 3.5
    selr = ((time % period) < period / 2).astype(float) * 3.5
    current = np.full_like(time, mean)
    for edge in np.arange(0, time[-1], period / 2):
        width = first if round(edge / (period / 2)) % 2 else second
        level = mean * (period / 2) / (period / 2 - width)
        half = (time >= edge) & (time < edge + period / 2)
        current[half] = level
        inside = (time >= edge) & (time < edge + 2 * width)
        current[inside] = level * (time[inside] - edge) / (2 * width)
    return {"time": time, "i(vsw)": current, "v(sell)": sell, "v(selr)": selr, "v(vh)": np.full_like(time, 3.5)}


@pytest.mark.parametrize("first, second", [(2e-9, 6e-9), (6e-9, 2e-9)])
def test_settling_is_the_mean_shortfall_of_the_two_handovers(first, second):
    waves = handovers(first, second)
    settle, late = model_bench.settle_times(waves, plateaus=((1e-3, 1.0e-6),))[1e-3]
    # the ramp reaches the mean a little before its top, at 2 w (1 - 2 w / period)
    expected = [width * (1 - 2 * width / 200e-9) for width in (first, second)]
    assert settle == pytest.approx(sum(expected) / 2, rel=0.02)
    assert late == pytest.approx(0.0, abs=1e-18)


def declining(low, mean=1e-3, gap=4e-9, period=200e-9, end=1.0e-6):
    """Switch current that is zero for gap after each select edge, then falls in a straight line to
    low at the next edge, from a start that keeps the half period's mean at mean."""
    time = np.arange(0, end + 1e-12, 0.05e-9)
    sell = ((time % period) >= period / 2).astype(float) * 3.5
    selr = ((time % period) < period / 2).astype(float) * 3.5
    rest = period / 2 - gap
    high = 2 * mean * (period / 2) / rest - low
    into = time % (period / 2)
    current = np.where(into < gap, 0.0, high - (high - low) * (into - gap) / rest)
    return {"time": time, "i(vsw)": current, "v(sell)": sell, "v(selr)": selr, "v(vh)": np.full_like(time, 3.5)}


@pytest.mark.parametrize("low", [0.6e-3, 0.9e-3])
def test_late_shortfall_of_a_declining_current(low):
    waves = declining(low)
    settle, late = model_bench.settle_times(waves, plateaus=((1e-3, 1.0e-6),))[1e-3]
    high = 2 * 1e-3 * 100e-9 / 96e-9 - low
    slope = (high - low) / 96e-9
    # the current passes its mean at (mean - low) / slope before the edge, a triangle after that
    assert late == pytest.approx((1e-3 - low) ** 2 / (2 * slope), rel=0.02)
    assert settle == pytest.approx(4e-9, rel=0.02)


def test_late_shortfall_of_a_current_always_below_its_mean_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        model_bench.late_shortfall(time, np.zeros_like(time), 1e-3, 0, 100e-9)


@pytest.mark.parametrize("shift", [0.0, 50e-9, 150e-9 - 1e-12])
def test_settling_finds_edges_wherever_they_sit_on_the_period_grid(shift):
    waves = handovers(4e-9, 4e-9)
    found = model_bench.settle_times(waves, plateaus=((1e-3, 1.0e-6 - shift),))
    assert found[1e-3][0] == pytest.approx(4e-9 * (1 - 8e-9 / 200e-9), rel=0.02)


def test_settling_without_an_edge_fails():
    waves = handovers(2e-9, 2e-9)
    waves["v(selr)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        model_bench.settle_times(waves, plateaus=((1e-3, 1.0e-6),))


def test_shortfall_of_a_current_that_never_returns_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        model_bench.shortfall(time, np.zeros_like(time), 1e-3, 0, 100e-9)


# COMPARISON AND FILES
@pytest.mark.parametrize("predicted", [22.0, 18.0])
def test_ripple_error_is_a_magnitude_either_side(predicted):
    assert model_bench.ripple_error_pct(predicted, 20.0) == pytest.approx(10.0)


def test_ripple_error_without_a_transistor_figure_fails():
    with pytest.raises(BenchError):
        model_bench.ripple_error_pct(20.0, 0.0)
    with pytest.raises(BenchError):
        model_bench.ripple_error_pct(math.nan, 20.0)


def test_transfer_reads_two_columns_and_refuses_garbage(tmp_path):
    path = tmp_path / "transfer0.txt"
    path.write_text(" 1.0e+01  2.0e+02\n 1.0e+02  1.5e+02\n")
    frequency, magnitude = model_bench.transfer(path)
    assert list(frequency) == [10.0, 100.0] and list(magnitude) == [200.0, 150.0]
    path.write_text("frequency magnitude\n")
    with pytest.raises(BenchError):
        model_bench.transfer(path)
    with pytest.raises(BenchError):
        model_bench.transfer(tmp_path / "missing.txt")


def test_bench_outside_the_sign_off_tool_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 1
