import numpy as np
import pytest

from conftest import write_table
import settle


def run(tmp_path, capsys, positive, negative, extra=()):
    time = np.arange(0, 200e-9, 20e-12)
    path = write_table(tmp_path / "wake.txt", ["time", "outp", "outn"], [time, positive(time), negative(time)])
    code = settle.main([path, "--start", "10e-9", "--signal", "outp=0.7", "--signal", "outn=0.2", *extra])
    printed = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in printed.splitlines() if " = " in line)


def step(final, at, tau):
    """Zero until at, then an exponential approach to final."""
    return lambda t: np.where(t < at, 0.0, final * (1 - np.exp(-(t - at) / tau)))


def test_known_exponential(tmp_path, capsys):
    # From 0 to 0.7 V with tau 1 ns, starting 40 ns after the start: 1 mV is reached ln(700) tau later.
    code, values = run(tmp_path, capsys, step(0.7, 50e-9, 1e-9), step(0.2, 50e-9, 0.5e-9))
    assert code == 0
    assert float(values["settle_ns"]) == pytest.approx(40 + np.log(700), abs=0.05)


@pytest.mark.parametrize("slow", ["outp", "outn"])
def test_slower_side_sets_the_time_in_either_order(tmp_path, capsys, slow):
    fast, late = (0.5e-9, 2e-9)
    positive = step(0.7, 50e-9, late if slow == "outp" else fast)
    negative = step(0.2, 50e-9, late if slow == "outn" else fast)
    code, values = run(tmp_path, capsys, positive, negative)
    final = 0.7 if slow == "outp" else 0.2
    assert code == 0
    assert float(values["settle_ns"]) == pytest.approx(40 + 2 * np.log(final / 1e-3), abs=0.05)


def test_late_step_after_first_settling_counts(tmp_path, capsys):
    # A 5 mV step at 100 ns (a sink turning on late) moves the answer past it.
    code, values = run(tmp_path, capsys, lambda t: step(0.7, 50e-9, 1e-9)(t) - np.where(t > 100e-9, 5e-3, 0), step(0.2, 50e-9, 1e-9))
    assert code == 0
    assert float(values["settle_ns"]) == pytest.approx(90, abs=0.05)


def test_offset_from_the_source(tmp_path, capsys):
    code, values = run(tmp_path, capsys, step(0.7025, 50e-9, 1e-9), step(0.2, 50e-9, 1e-9))
    assert code == 0
    assert float(values["offset_mv"]) == pytest.approx(2.5, abs=0.01)


def test_flat_signal_fails(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, lambda t: 0.7 + 0 * t, step(0.2, 50e-9, 1e-9))
    assert code != 0


def test_unsettled_signal_fails(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, lambda t: 0.7 + 0.01 * np.sin(2 * np.pi * 1e8 * t), step(0.2, 50e-9, 1e-9))
    assert code != 0


def test_garbled_and_missing_tables_fail(capsys):
    assert settle.main(["tests/cases/garbled_table.txt", "--start", "0", "--signal", "outp"]) != 0
    assert settle.main(["tests/cases/no_such_table.txt", "--start", "0", "--signal", "outp"]) != 0
