import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results_table", Path(__file__).resolve().parent.parent / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

CONFIG = """
[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "gain at 1 GHz"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 5
unit = "mV"
samples = 3
about = "offset after trim"

[[spec]]
name = "code"
figure = "amp.code"
min = 1
max = 30
statistic = "3sigma"
samples = 3
about = "tuned code"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 1 GHz | at least 20 | 21 | dB | ss_hot | 21 | 25 | met on the schematic |
| offset after trim | at most 5 | 4 | mV | tt sample 2 | 1 | 4 | met on the schematic |
"""


def spec_folder(tmp_path, rows):
    folder = tmp_path / "spec"
    folder.mkdir()
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},x,schematic\n" for row, where, value in rows))
    (folder / "table.md").write_text(TABLE)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return config, folder


def cells(section, label):
    line = next(line for line in section.splitlines() if line.startswith(f"| {label}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_worst_sample_by_the_rows_sense(tmp_path, first, second):
    config, folder = spec_folder(tmp_path, [
        ("gain", "tt", 25), ("gain", "ss_hot", 21),
        ("offset", "tt sample 1", first), ("offset", "tt sample 2", second), ("offset", "tt sample 3", 2.5),
        ("code", '"tt, 3sigma of 3 samples"', second + 5), ("code", '"tt, 3sigma of 3 samples"', first + 5)])
    section = results_table.table(config, folder, "runs Z", "abc1234")
    assert cells(section, "gain at 1 GHz")[1:4] == ["25", "21", ""]
    assert cells(section, "offset after trim")[1] == "4"
    assert cells(section, "offset after trim")[-1] == "met on the schematic"
    # sign-off's two bounds, in either order
    assert cells(section, "tuned code")[1:4] == ["6 to 9", "", ""]
    assert "runs Z" in section and "abc1234" in section


def test_a_three_sigma_row_without_its_two_bounds_fails(tmp_path):
    config, folder = spec_folder(tmp_path, [("code", '"tt, 3sigma of 3 samples"', 6)])
    with pytest.raises(results_table.TableError, match="code"):
        results_table.table(config, folder, "runs Z", "abc")


def test_garbled_value_fails(tmp_path):
    config, folder = spec_folder(tmp_path, [("gain", "tt", "nan")])
    with pytest.raises(results_table.TableError):
        results_table.table(config, folder, "runs Z", "abc")
    (folder / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,twenty,dB,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.table(config, folder, "runs Z", "abc")


def test_missing_inputs_fail(tmp_path):
    config, folder = spec_folder(tmp_path, [("gain", "tt", 25)])
    (folder / "table.md").unlink()
    with pytest.raises(results_table.TableError):
        results_table.table(config, folder, "runs Z", "abc")
    with pytest.raises(results_table.TableError):
        results_table.table(config, tmp_path / "nowhere", "runs Z", "abc")


def test_unknown_row_fails(tmp_path):
    config, folder = spec_folder(tmp_path, [("gain", "tt", 25), ("loss", "tt", 3)])
    with pytest.raises(results_table.TableError, match="loss"):
        results_table.table(config, folder, "runs Z", "abc")


def test_section_replaced_between_markers():
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    assert results_table.replace_section(text, "new") == "intro\nnew\ntail\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_section("no markers here", "new")
