import numpy as np
import pytest

from conftest import run_measurement
import zero_settle

TIME = np.arange(0, 540e-9, 0.05e-9)
NS = 1e-9
VDD = 1.2


def between(start, stop):
    return (TIME >= start * NS) & (TIME < stop * NS)


def spans(plan):
    return np.any([between(*span) for span in plan] + [TIME < 0], axis=0)


def ideal(**changes):
    """Zero from outputs at 0 V after wake, A, zero, B, zero, then power-down during zero."""
    plan = dict(z_on=[(125, 235.1), (285, 385.1), (435, 515.2)], a_on=[(245, 275)], b_on=[(395, 425)],
                ready=[(185, 213.4), (335, 363.4), (485, 515.2)], level=[0.45, 0.45, 0.45],
                difference=[0.0, 0.0, 0.0]) | changes
    columns = {"pd": np.where(between(105.1, 515.1), 0.0, VDD),
               "zero": np.where(between(213.3, 253.3) | between(363.3, 403.3), 0.0, VDD),
               "sel": np.where(between(363.3, 540), VDD, 0.0),
               "ready": np.where(spans(plan["ready"]), VDD, 0.0)}
    for state in "abz":
        columns[f"on_{state}"] = np.where(spans(plan[f"{state}_on"]), 0.6, -0.4)
    outp, outn = np.zeros_like(TIME), np.zeros_like(TIME)
    for (start, stop), level, difference in zip(plan["z_on"], plan["level"], plan["difference"]):
        outp = np.where(between(start, stop), level + difference / 2, outp)
        outn = np.where(between(start, stop), level - difference / 2, outn)
    columns["outp"], columns["outn"] = outp, outn
    return columns


def run(tmp_path, capsys, columns, names=None):
    return run_measurement(zero_settle.main, tmp_path / "zero.txt", TIME, columns, names or list(columns),
                           ["--vdd", str(VDD)], capsys)


def test_ideal_zero_passes(tmp_path, capsys):
    code, printed, values = run(tmp_path, capsys, ideal())
    assert code == 0, printed
    assert values["failures"] == 0, printed
    assert values["request1_settle_ns"] == pytest.approx(185 - 105.1, abs=0.1)
    assert values["request2_settle_ns"] == pytest.approx(335 - 253.3, abs=0.1)
    assert values["settle_ns"] == pytest.approx(485 - 403.3, abs=0.1)
    assert values["common_mode_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("levels, worst", [([0.43, 0.47, 0.45], 20), ([0.45, 0.47, 0.43], 20), ([0.45, 0.40, 0.46], 50)])
def test_common_mode_takes_the_worst(tmp_path, capsys, levels, worst):
    _, printed, values = run(tmp_path, capsys, ideal(level=levels))
    assert values["common_mode_error_mv"] == pytest.approx(worst, abs=0.01), printed


@pytest.mark.parametrize("differences", [[0.05e-3, -0.2e-3, 0.0], [-0.2e-3, 0.05e-3, 0.0]])
def test_offset_takes_the_worst(tmp_path, capsys, differences):
    _, printed, values = run(tmp_path, capsys, ideal(difference=differences))
    assert values["offset_mv"] == pytest.approx(0.2, abs=1e-4), printed


def test_late_ready_reads_its_time(tmp_path, capsys):
    _, printed, values = run(tmp_path, capsys, ideal(ready=[(185, 213.4), (360, 363.4), (485, 515.2)]))
    assert values["settle_ns"] == pytest.approx(360 - 253.3, abs=0.1), printed


def test_missing_ready_counts_the_whole_request(tmp_path, capsys):
    code, printed, values = run(tmp_path, capsys, ideal(ready=[(185, 213.4), (485, 515.2)]))
    assert code == 0
    assert values["settle_ns"] == pytest.approx(363.3 - 253.3, abs=0.2), printed
    assert "note: ready did not rise within zero request 2" in printed


@pytest.mark.parametrize("changes, missed", [
    (dict(z_on=[(125, 235.1), (270, 385.1), (435, 515.2)]), {"overlap"}),
    (dict(ready=[(185, 213.4), (335, 363.4), (485, 518)]), {"sleep_ready_fall", "wrong_ready", "ready_held"}),
    (dict(ready=[(185, 213.4), (335, 350), (351, 363.4), (485, 515.2)]), {"ready_held"}),
    (dict(z_on=[(125, 235.1), (285, 385.1), (435, 540)]), {"sleep_gates"}),
])
def test_each_fault_misses_its_checkpoint(tmp_path, capsys, changes, missed):
    code, printed, values = run(tmp_path, capsys, ideal(**changes))
    assert code == 0, printed
    found = {line.split()[1] for line in printed.splitlines() if line.startswith("missed:")}
    assert found == missed, printed


def test_missing_column_fails(tmp_path, capsys):
    columns = ideal()
    code, printed, _ = run(tmp_path, capsys, columns, [name for name in columns if name != "on_z"])
    assert code != 0
    assert "no column on_z" in printed


def test_no_ready_in_zero_fails(tmp_path, capsys):
    code, printed, _ = run(tmp_path, capsys, ideal(ready=[]))
    assert code != 0
    assert "ready never rose" in printed


def test_garbled_table_fails(capsys):
    assert zero_settle.main(["tests/cases/garbled_table.txt", "--vdd", "1.2"]) != 0
