import pytest

from abelift import datasheet
from abelift.datasheet import TableError

LIMITS = '''kind = "models"
[[spec]]
name = "ripple"
figure = "ripple.vout_pp_mv"
max = 40
about = "output ripple at 1 mA"
'''

CONFIG = '''include = "{limits}"
[[spec]]
name = "trim_step_min"
figure = "divider.lsb_min_pct"
min = 0.4
about = "smallest trim step"

[[spec]]
name = "efficiency"
figure = "efficiency.eta_pct"
min = 70
stretch = true
about = "efficiency at 1 mA"
'''

TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output ripple at 1 mA | at most 40 | 31.3 | mV | tt sample 2 | 27.1 | 31.3 | met on the schematic |
| smallest trim step | at least 0.4 | 0.452 | % | ff_hot | 0.452 | 0.455 | met on the schematic |
| efficiency at 1 mA | at least 70 | 72.1 |  | tt | 72.1 | 72.1 | met on the schematic |
'''


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.format(limits=limits))
    return path


def test_rows_follow_the_configuration_with_their_source(config):
    rows = datasheet.merge(datasheet.config_rows(config), datasheet.table_rows(TABLE))
    assert [row["name"] for row in rows] == ["ripple", "trim_step_min", "efficiency"]
    assert rows[0]["source"] == "transistors, extracted amplifier"
    assert rows[1]["source"].startswith("transistors, schematic")
    assert rows[2]["stretch"] and not rows[0]["stretch"]
    text = datasheet.rst(rows, "the run of commit abc")
    assert "``efficiency (stretch)``" in text and "     - 31.3 mV" in text and "     - 72.1\n" in text
    assert "Every figure below comes from the run of commit abc." in text


def test_a_row_out_of_order_fails(config):
    lines = TABLE.splitlines()
    swapped = "\n".join(lines[:2] + [lines[3], lines[2], lines[4]])
    with pytest.raises(TableError):
        datasheet.merge(datasheet.config_rows(config), datasheet.table_rows(swapped))


def test_a_missing_row_fails(config):
    with pytest.raises(TableError):
        datasheet.merge(datasheet.config_rows(config), datasheet.table_rows("\n".join(TABLE.splitlines()[:4])))


@pytest.mark.parametrize("text", [
    "",
    TABLE.replace("| Status |", "| State |"),
    TABLE.replace("| tt sample 2 |", ""),
])
def test_a_garbled_table_fails(text):
    with pytest.raises(TableError):
        datasheet.table_rows(text)


def test_main_fails_on_a_missing_table(tmp_path, config, capsys):
    assert datasheet.main(["--table", str(tmp_path / "none.md"), "--config", str(config),
                           "--run", "x", "--out", str(tmp_path / "rows.rst")]) == 1
