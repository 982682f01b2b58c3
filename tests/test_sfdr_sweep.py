import numpy as np
import pytest

from conftest import ROOT
import model_fit
import plots
import sfdr_sweep
from wave import WaveError


def tone(frequency, periods, parts, step=10e-12, start=100e-9):
    """Differential record of a tone with harmonics, parts {order: dBc}, from start over whole periods."""
    time = start + np.arange(int(round(periods / frequency / step)) + 1) * step
    signal = 0.4 * np.sin(2 * np.pi * frequency * time)
    for order, level in parts.items():
        signal += 0.4 * 10 ** (-level / 20) * np.sin(2 * np.pi * order * frequency * time + 0.3)
    return time, signal


def test_known_spur():
    time, signal = tone(100e6, 4, {3: 72.5})
    found, drift = model_fit.tone_sfdr(time, signal, 100e-9, 100e6, 4)
    assert found == pytest.approx(72.5, abs=0.1)
    assert drift < 1e-9


@pytest.mark.parametrize("second, third, expected", [(64, 75, 64), (75, 64, 64)])
def test_largest_spur_in_either_order(second, third, expected):
    time, signal = tone(100e6, 4, {2: second, 3: third})
    found, _ = model_fit.tone_sfdr(time, signal, 100e-9, 100e6, 4)
    assert found == pytest.approx(expected, abs=0.1)


def test_fifth_harmonic_of_a_high_tone_counts():
    # At 1 GHz the fifth harmonic lies at 5 GHz, beyond the 1.6 GHz of the transistor bench.
    time, signal = tone(1e9, 40, {5: 50, 3: 80})
    found, _ = model_fit.tone_sfdr(time, signal, 100e-9, 1e9, 40, sfdr_sweep.top_for(1e9))
    assert found == pytest.approx(50, abs=0.1)
    assert sfdr_sweep.top_for(100e6) == 1.6e9


def test_tone_with_periods_of_no_whole_sample_count():
    # 150 MHz is 666.7 samples a period, so its drift is taken over blocks of three periods.
    time, signal = tone(150e6, 6, {3: 72.5})
    block = sfdr_sweep.periods_for(150e6, record_ns=0, fewest=1)
    found, drift = model_fit.tone_sfdr(time, signal, 100e-9, 150e6, 6, blocks=6 // block)
    assert block == 3
    assert found == pytest.approx(72.5, abs=0.1)
    assert drift < 1e-9


def test_unsettled_tone_fails():
    time, signal = tone(100e6, 4, {})
    with pytest.raises(WaveError, match="still moves"):
        model_fit.tone_sfdr(time, signal + 1e-3 * np.exp(-(time - 100e-9) / 20e-9), 100e-9, 100e6, 4)


@pytest.mark.parametrize("megahertz, periods", [(10, 2), (100, 4), (150, 6), (700, 28), (1000, 40)])
def test_records_are_whole_periods_of_whole_samples(megahertz, periods):
    assert sfdr_sweep.periods_for(megahertz * 1e6) == periods
    samples = periods / (megahertz * 1e6) / 10e-12
    assert samples == pytest.approx(round(samples), abs=1e-6)


def test_tone_without_a_coherent_record_fails():
    with pytest.raises(WaveError):
        sfdr_sweep.periods_for(np.pi * 1e8, limit=50)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_in_either_order(order):
    rows = [[("tt", 0.45, 100.0, 78.0, ""), ("slow_hot", 0.45, 100.0, 68.4, "")][index] for index in order]
    rows.append(("tt", 0.45, 10.0, 50.0, ""))
    assert sfdr_sweep.worst_at(rows, 100) == (68.4, "slow_hot", 0.45)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_common_mode_in_either_order(order):
    rows = [[("fast_hot", 0.40, 100.0, 61.2, ""), ("fast_hot", 0.50, 100.0, 79.0, "")][index] for index in order]
    rows.append(("fast_hot", 0.45, 100.0, 67.1, ""))
    assert sfdr_sweep.worst_at(rows, 100) == (61.2, "fast_hot", 0.40)


def test_failed_point_is_the_worst():
    rows = [("tt", 0.45, 100.0, 78.0, ""), ("slow_hot", 0.40, 100.0, None, "the model's bench failed")]
    assert sfdr_sweep.worst_at(rows, 100) == (None, "slow_hot", 0.40)


def test_table_keeps_failures(tmp_path):
    rows = [("tt", 0.45, 100, 78.04, ""), ("slow_hot", 0.4, 100, None, "the model's bench failed: no, it did not")]
    sfdr_sweep.write_table(tmp_path / "sweep.csv", rows, "generated for a test")
    assert (tmp_path / "sweep.csv").read_text().startswith("# generated for a test\n")
    assert sfdr_sweep.read_table(tmp_path / "sweep.csv") == [("tt", 0.45, 100.0, 78.04, ""), ("slow_hot", 0.4, 100.0, None, rows[1][4])]
    text = sfdr_sweep.markdown(sfdr_sweep.read_table(tmp_path / "sweep.csv"), "generated for a test")
    assert "failed at slow_hot around 0.40 V" in text
    assert "| 100 | 78.0 |  |" in text
    assert "| 100 |  | failed |" in text


@pytest.mark.parametrize("case", ["sfdr_sweep_garbled.csv", "sfdr_sweep_old_columns.csv", "no_such_sweep.csv", "garbled_table.txt"])
def test_garbled_or_missing_table_fails(case):
    with pytest.raises(WaveError):
        sfdr_sweep.read_table(ROOT / "tests/cases" / case)


def test_plot(tmp_path):
    import matplotlib.image
    picture = tmp_path / "sweep.png"
    assert plots.main(["sfdr", str(ROOT / "tests/cases/sfdr_sweep_known.csv"), str(picture)]) == 0
    assert matplotlib.image.imread(picture).shape[:2] == (500, 800)
    assert plots.main(["sfdr", str(ROOT / "tests/cases/sfdr_sweep_garbled.csv"), str(tmp_path / "garbled.png")]) != 0


def test_failed_point_stays_in_the_table(tmp_path, capsys):
    table = tmp_path / "sweep.csv"
    code = sfdr_sweep.main([str(ROOT / "tests/cases/model_linear.txt"), str(ROOT / "tests/cases/model_parameters_garbled.txt"),
                            "--frequencies", "1000", "--common-modes", "0.4", "0.5", "--out", str(tmp_path), "--table", str(table),
                            "--revision", "test", "-j", "2"])
    assert code != 0
    rows = sfdr_sweep.read_table(table)
    assert [(row[0], row[1], row[2]) for row in rows] == [("model_linear", 0.4, 1000.0), ("model_linear", 0.5, 1000.0),
                                                          ("model_parameters_garbled", 0.4, 1000.0), ("model_parameters_garbled", 0.5, 1000.0)]
    assert rows[0][3] > 100 and rows[1][3] > 100 and rows[2][3] is None and "model's bench failed" in rows[2][4]
    assert (tmp_path / "sfdr_sweep.md").is_file()
    assert "error:" in capsys.readouterr().out


def test_missing_parameter_file_fails(tmp_path):
    assert sfdr_sweep.main([str(ROOT / "tests/cases/no_such_parameters.txt"), "--out", str(tmp_path),
                            "--table", str(tmp_path / "sweep.csv"), "--revision", "test"]) != 0


def test_centre_outside_the_input_range_fails(tmp_path):
    rows = sfdr_sweep.sweep([ROOT / "tests/cases/model_linear.txt"], tmp_path, 1, (100,), (0.1,))
    assert rows[0][3] is None and "outside the input range" in rows[0][4]
