import pytest

from abelift import regulation

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, outputs):
    lines = [f"{row},{where},{value},V,schematic" for row, where, value in outputs]
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def known_outputs(corner="tt"):
    """3.000 V at 1.7 V and no load; +3 mV at 1.95 V, -6 mV at 1 mA."""
    return [("output_noload", f"{corner} vdd=1.7", 3.000), ("output_noload", f"{corner} vdd=1.95", 3.003),
            ("output_fullload", f"{corner} vdd=1.7", 2.994), ("output_fullload", f"{corner} vdd=1.95", 2.997),
            ("ripple", f"{corner}", 30.0)]


def test_known_changes(tmp_path):
    figures = regulation.regulation(regulation.read_outputs(values_file(tmp_path, known_outputs())))
    # 3 mV over 0.25 V is 12 mV/V, 0.4% of 3.00 V per volt
    assert figures["line_pct_per_v_tt_0ma"] == pytest.approx(0.4)
    assert figures["line_pct_per_v_tt_1ma"] == pytest.approx(0.4)
    assert figures["load_pct_per_ma_tt_1.7v"] == pytest.approx(-0.2)
    assert figures["load_pct_per_ma_tt_1.95v"] == pytest.approx(-0.2)


def test_every_corner_gets_its_figures(tmp_path, capsys):
    path = values_file(tmp_path, known_outputs("tt") + known_outputs("ss_cold"))
    assert regulation.main(["--values", str(path), "--run", "a run", "--out", str(tmp_path / "out.rst")]) == 0
    printed = capsys.readouterr().out
    assert "load_pct_per_ma_ss_cold_1.95v = -0.2" in printed
    assert "   * - ss_cold" in (tmp_path / "out.rst").read_text()


def test_missing_supply_fails(tmp_path):
    path = values_file(tmp_path, known_outputs()[1:])
    assert regulation.main(["--values", str(path)]) == 1


def test_doubled_run_fails(tmp_path):
    path = values_file(tmp_path, known_outputs() + known_outputs()[:1])
    assert regulation.main(["--values", str(path)]) == 1


def test_garbled_value_fails(tmp_path):
    outputs = known_outputs()
    outputs[0] = ("output_noload", "tt vdd=1.7", "3.0V?")
    assert regulation.main(["--values", str(values_file(tmp_path, outputs))]) == 1


def test_missing_file_or_rows_fails(tmp_path):
    assert regulation.main(["--values", str(tmp_path / "none.csv")]) == 1
    assert regulation.main(["--values", str(values_file(tmp_path, [("ripple", "tt", 30.0)]))]) == 1
