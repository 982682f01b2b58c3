import os

import pytest

import datasheet_table
from wave import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_values(path, rows):
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for where, value in rows:
            handle.write(f"sfdr,{where},{value},dBc,schematic\n")
    return str(path)


def test_known_least_typical_and_greatest(tmp_path):
    path = write_values(tmp_path / "values.csv", [("tt sample 1", 80.0), ("tt sample 2", 70.0),
                                                  ("slow_hot sample 1", 65.0), ("fast_hot sample 1", 90.0)])
    values = datasheet_table.row_values(datasheet_table.read_values(path), "sfdr")
    assert datasheet_table.summary(values) == (65.0, 75.0, 90.0)


@pytest.mark.parametrize("order", [[("tt", 2.0), ("fast_hot", 5.0)], [("fast_hot", 5.0), ("tt", 2.0)]])
def test_extremes_in_either_order(tmp_path, order):
    path = write_values(tmp_path / "values.csv", order)
    values = datasheet_table.row_values(datasheet_table.read_values(path), "sfdr")
    assert datasheet_table.summary(values) == (2.0, 2.0, 5.0)


def test_two_values_at_one_place_both_count(tmp_path):
    path = write_values(tmp_path / "values.csv", [("tt", 78.4), ("tt", 78.7), ("slow_hot", 75.5)])
    values = datasheet_table.row_values(datasheet_table.read_values(path), "sfdr")
    assert datasheet_table.summary(values) == (75.5, pytest.approx(78.55), 78.7)


def test_missing_row_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("tt", 1.0)])
    with pytest.raises(WaveError, match="no row bandwidth"):
        datasheet_table.row_values(datasheet_table.read_values(path), "bandwidth")


def test_garbled_value_fails():
    table = datasheet_table.read_values(os.path.join(CASES, "values_garbled.csv"))
    with pytest.raises(WaveError, match="not a number"):
        datasheet_table.row_values(table, "bandwidth")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        datasheet_table.read_values(str(tmp_path / "absent.csv"))


def test_figure_printed_twice_fails(tmp_path):
    for corner in datasheet_table.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("model_bandwidth_mhz = 1000\n" * (2 if corner == "slow_hot" else 1))
    with pytest.raises(WaveError, match="2 lines print"):
        datasheet_table.bench_figures(str(tmp_path), "model", "model_bandwidth_mhz")


def test_figure_from_each_corner(tmp_path):
    for number, corner in enumerate(datasheet_table.CORNERS):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"other = 1\nmodel_bandwidth_mhz = {900 + number}\n")
    values = datasheet_table.bench_figures(str(tmp_path), "model", "model_bandwidth_mhz")
    assert values == {"tt": [900.0], "slow_cold": [901.0], "slow_hot": [902.0], "fast_hot": [903.0]}


def write_common_modes(path, low_first, skip=None):
    """Three SFDR rows at every corner, two samples each. The 0.40 V row's second sample is the lower."""
    rows = [("sfdr_low", 64.0, 61.5), ("sfdr", 75.0, 77.0), ("sfdr_high", 79.0, 78.0)]
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for name, first, second in rows:
            for corner in datasheet_table.CORNERS:
                if (name, corner) == skip:
                    continue
                pairs = [(1, first), (2, second)] if low_first else [(2, second), (1, first)]
                for sample, value in pairs:
                    handle.write(f"{name},{corner} sample {sample},{value},dBc,schematic\n")
    return str(path)


@pytest.mark.parametrize("low_first", [True, False])
def test_common_mode_curve_takes_each_row_worst_sample(tmp_path, low_first):
    import plots
    table = datasheet_table.read_values(write_common_modes(tmp_path / "values.csv", low_first))
    points = plots.common_mode_points(table)
    assert points["slow_hot"] == [(0.40, 61.5), (0.45, 75.0), (0.50, 78.0)]
    assert set(points) == set(datasheet_table.CORNERS)


def test_common_mode_curve_without_a_corner_fails(tmp_path):
    import plots
    table = datasheet_table.read_values(write_common_modes(tmp_path / "values.csv", True, skip=("sfdr_high", "fast_hot")))
    with pytest.raises(WaveError, match="sfdr_high has no value at fast_hot"):
        plots.common_mode_points(table)
