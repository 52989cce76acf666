import copy
import json
import math

import pytest

from abelift import model
from abelift.model import LOADS, ModelError, Parameters


def results():
    """Block results of a round design: code 8 gives exactly 3.00 V with 1.2 V at fb."""
    ratios = [0.4 * (1 + 0.005 * (code - 8)) ** -1 for code in range(16)]
    loads = [{"current": current, "switch_current": current + 30e-6, "loop_error": [0.0, 0.0],
              "drive": [0.9 + 0.2 * current / 1e-3] * 2, "gain": [400.0, 400.0], "settle": 5e-9,
              "late_charge": 4e-12 * current / 1e-3} for current in LOADS]
    return {"vref": 1.2, "reference_error": 0.0, "ratios": ratios, "ratio_sigma": 1e-3, "gap": 3e-9,
            "output": 500e-12, "loads": loads, "noise": [100e-6, 120e-6]}


def parameters(change=None):
    source = copy.deepcopy(results())
    if change:
        change(source)
    return Parameters.from_results(source)


# KNOWN ANSWERS
def test_droop_of_a_current_short_by_a_known_amount_for_a_known_time():
    # 0.1 mA short for 100 ns on 500 pF
    assert model.droop(0.1e-3 * 100e-9, 500e-12) == pytest.approx(0.020)


def test_handover_is_the_charge_that_no_switch_delivers():
    assert model.handover(1e-3, 4e-9, 6e-9, 500e-12) == pytest.approx(0.020)


def test_round_design_trims_to_code_8_and_the_target():
    found = parameters()
    assert model.trim_code(found) == 8
    # at 1 mA the drive has risen 0.2 V from no load, which takes 0.5 mV off fb
    assert model.loop_error(found, 1e-3) == pytest.approx(-0.2 / 400)
    assert model.error_pct(found, 1e-3) == pytest.approx(100 * (-0.5e-3 / 0.4) / 3.0)
    assert model.error_pct(found, 0.0) == pytest.approx(0.0, abs=1e-12)


def test_ripple_adds_its_three_terms():
    found = parameters(lambda source: source["loads"][0].update(loop_error=[1e-3, -1e-3]))
    terms = model.ripple_terms(found, 1e-3)
    assert terms["handover"] == pytest.approx(1.03e-3 * 8e-9 / 500e-12)
    assert terms["droop"] == pytest.approx(4e-12 / 500e-12)
    assert terms["step"] == pytest.approx(2e-3 / 0.4)
    assert model.ripple(found, 1e-3) == pytest.approx(sum(terms.values()))


def test_trim_residue_stays_within_half_a_step():
    found = parameters(lambda source: source.update(reference_error=0.004))
    code = model.trim_code(found)
    assert code < 8
    step = max(model.trim_steps(found))
    assert abs(model.error_pct(found, 1e-3)) <= step / 2


# EACH PARAMETER IN BOTH DIRECTIONS
@pytest.mark.parametrize("key, sign", [("vref", +1), ("reference_error", +1)])
def test_reference_moves_the_output_its_own_way(key, sign):
    base = model.error_pct(parameters(), 1e-3, code=8)
    for delta in (-2e-3, 2e-3):
        moved = parameters(lambda source: source.update({key: source[key] + delta}))
        assert math.copysign(1, model.error_pct(moved, 1e-3, code=8) - base) == math.copysign(1, sign * delta)


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_a_larger_divider_ratio_lowers_the_output(factor):
    base = model.error_pct(parameters(), 1e-3, code=8)
    moved = parameters(lambda source: source.update(ratios=[ratio * factor for ratio in source["ratios"]]))
    assert (model.error_pct(moved, 1e-3, code=8) < base) == (factor > 1)


@pytest.mark.parametrize("delta", [-1e-3, 1e-3])
def test_offset_moves_the_output_with_it(delta):
    def shift(source):
        for load in source["loads"]:
            load["loop_error"] = [error + delta for error in load["loop_error"]]
    base = model.error_pct(parameters(), 0.0, code=8)
    assert (model.error_pct(parameters(shift), 0.0, code=8) > base) == (delta > 0)


@pytest.mark.parametrize("gain", [200.0, 800.0])
def test_lower_gain_gives_more_load_error(gain):
    def set_gain(source):
        for load in source["loads"]:
            load["gain"] = [gain, gain]
    base = abs(model.loop_error(parameters(), 1e-3))
    assert (abs(model.loop_error(parameters(set_gain), 1e-3)) > base) == (gain < 400)


@pytest.mark.parametrize("key, factor, rises", [
    ("gap", 0.5, False), ("gap", 2.0, True),
    ("output", 0.5, True), ("output", 2.0, False),
])
def test_ripple_follows_each_scalar(key, factor, rises):
    base = model.ripple(parameters(), 1e-3)
    moved = model.ripple(parameters(lambda source: source.update({key: source[key] * factor})), 1e-3)
    assert (moved > base) == rises


@pytest.mark.parametrize("key, factor, rises", [
    ("settle", 0.5, False), ("settle", 2.0, True), ("late_charge", 0.5, False), ("late_charge", 2.0, True),
])
def test_ripple_follows_each_load_figure(key, factor, rises):
    base = model.ripple(parameters(), 1e-3)
    def scale(source):
        value = source["loads"][3][key]
        source["loads"][3][key] = [item * factor for item in value] if isinstance(value, list) else value * factor
    moved = model.ripple(parameters(scale), 1e-3)
    assert (moved > base) == rises


@pytest.mark.parametrize("errors", [[1e-3, 0.0], [0.0, 1e-3]])
def test_step_is_the_same_whichever_half_is_higher(errors):
    found = parameters(lambda source: source["loads"][0].update(loop_error=errors))
    assert model.step(found, 1e-3) == pytest.approx(1e-3 / 0.4)


# WORST CASES
@pytest.mark.parametrize("noise", [[100e-6, 180e-6], [180e-6, 100e-6]])
def test_noise_takes_the_worse_phase_in_either_order(noise):
    assert model.predict(parameters(lambda source: source.update(noise=noise)))["noise_estimate_uv"] == \
        pytest.approx(180)


@pytest.mark.parametrize("wide", [1, 14])
def test_trim_steps_find_a_wide_step_at_either_end(wide):
    def widen(source):
        for code in range(wide + 1, 16):
            source["ratios"][code] *= 0.99
    smallest, largest = model.trim_steps(parameters(widen))
    assert largest > 1.4 and smallest == pytest.approx(0.5, rel=0.05)


def test_trim_takes_the_lower_code_on_a_tie():
    # codes 7 and 8 lie exactly either side of 3.00 V
    def tie(source):
        source["ratios"][7] = 1.2 / 2.99
        source["ratios"][8] = 1.2 / 3.01
        for load in source["loads"]:
            load["drive"] = [0.9, 0.9]
    assert model.trim_code(parameters(tie)) == 7


# NOISE
def test_resistor_noise_of_a_flat_transfer():
    frequency = [0.0, 0.5e6, 1e6]
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 * 1e-3 * 1e3 ** 2 * 1e6)
    assert model.resistor_noise(1e-3, [1e3] * 3, frequency, 27.0) == pytest.approx(expected)


def test_replaced_noise_swaps_the_switch():
    total = model.replaced_noise({"a": 3.0, "switch": math.nan, "b": 4.0}, ["switch"], [0.0])
    assert total == pytest.approx(5.0)
    assert model.replaced_noise({"a": 3.0, "switch": 1.0}, ["switch"], [4.0]) == pytest.approx(5.0)


def test_noise_of_a_missing_or_broken_device_fails():
    with pytest.raises(ModelError):
        model.replaced_noise({"a": 3.0}, ["switch"], [1.0])
    with pytest.raises(ModelError):
        model.replaced_noise({"a": math.nan, "switch": 1.0}, ["switch"], [1.0])
    with pytest.raises(ModelError):
        model.resistor_noise(1e-3, [1.0, 1.0], [1e6, 1e3], 27.0)


# MISSING OR GARBLED RESULTS
@pytest.mark.parametrize("damage", [
    lambda source: source.pop("gap"),
    lambda source: source.update(output="500p"),
    lambda source: source["loads"][1].update(late_charge=-1e-12),
    lambda source: source.update(output=math.nan),
    lambda source: source.update(ratios=source["ratios"][:15]),
    lambda source: source["loads"].pop(),
    lambda source: source["loads"][0].pop("settle"),
    lambda source: source["loads"][2].update(loop_error=[0.0]),
    lambda source: source["loads"][3].update(gain=[-400.0, 400.0]),
    lambda source: source.update(noise=[1e-4]),
])
def test_damaged_results_fail(damage):
    source = results()
    damage(source)
    with pytest.raises(ModelError):
        Parameters.from_results(source)


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text("{\"vref\": 1.2,")
    assert model.main([str(path)]) == 1
    assert model.main([str(tmp_path / "missing.json")]) == 1


def test_main_prints_the_datasheet_names(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results()))
    assert model.main([str(path)]) == 0
    printed = capsys.readouterr().out
    for name in ("error_pct_0ua", "error_pct_250ua", "error_pct_500ua", "error_pct_1000ua",
                 "ripple_mv_0ua", "ripple_mv_250ua", "ripple_mv_500ua", "ripple_mv_1000ua", "noise_estimate_uv"):
        assert f"\n{name} = " in "\n" + printed
