import numpy as np
import pytest

from conftest import write_table
import spectrum

STEP, FREQUENCY = 10e-12, 100e6


def tone(time, parts):
    """parts: {harmonic order: volts}; order 0 is DC."""
    return sum(volts * (np.cos(2 * np.pi * order * FREQUENCY * time) if order else 1) for order, volts in parts.items())


def run(tmp_path, positive, negative, capsys, periods=8, start=20e-9, length=None):
    time = np.arange(0, length or start + (periods + 1) / FREQUENCY, STEP)
    path = write_table(tmp_path / "tone.txt", ["time", "outp", "outn"], [time, positive(time), negative(time)])
    code = spectrum.main([path, "--start", str(start), "--periods", str(periods)])
    printed = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in printed.splitlines() if " = " in line), printed


def test_known_tone_with_dc_and_third_harmonic(tmp_path, capsys):
    # A 0.4 V differential tone, 1 mV of DC and HD3 at -70 dBc reads 70.0 dBc: the DC is not a spur.
    hd3 = 0.4 * 10 ** (-70 / 20)
    code, values, _ = run(tmp_path, lambda t: tone(t, {0: 0.4505, 1: 0.2, 3: hd3 / 2}),
                          lambda t: tone(t, {0: 0.45, 1: -0.2, 3: -hd3 / 2}), capsys)
    assert code == 0
    assert float(values["sfdr_dbc"]) == pytest.approx(70.0, abs=0.05)


@pytest.mark.parametrize("second, third, expected", [(-64, -75, 64), (-75, -64, 64)])
def test_largest_spur_wins_in_either_order(tmp_path, capsys, second, third, expected):
    parts = {1: 0.2, 2: 0.4 * 10 ** (second / 20) / 2, 3: 0.4 * 10 ** (third / 20) / 2}
    code, values, _ = run(tmp_path, lambda t: tone(t, parts) + 0.45, lambda t: 0.45 - tone(t, parts), capsys)
    assert code == 0
    assert float(values["sfdr_dbc"]) == pytest.approx(expected, abs=0.05)


def test_spur_above_the_search_range_is_not_counted(tmp_path, capsys):
    parts = {1: 0.2, 17: 0.2 * 10 ** (-40 / 20), 3: 0.2 * 10 ** (-80 / 20)}
    code, values, _ = run(tmp_path, lambda t: tone(t, parts), lambda t: -tone(t, parts), capsys)
    assert code == 0
    assert float(values["sfdr_dbc"]) == pytest.approx(80, abs=0.05)


def test_single_ended_second_harmonic(tmp_path, capsys):
    # HD2 cancels in the difference but not on one side.
    parts = {0: 0.45, 1: 0.2, 2: 0.2 * 10 ** (-50 / 20)}
    code, values, _ = run(tmp_path, lambda t: tone(t, parts), lambda t: tone(t, {0: 0.45, 1: -0.2, 2: 0.2 * 10 ** (-50 / 20)}), capsys)
    assert code == 0
    assert float(values["hd2_single_dbc"]) == pytest.approx(50, abs=0.05)
    assert float(values["sfdr_dbc"]) > 200


def test_short_run_fails(tmp_path, capsys):
    code, _, printed = run(tmp_path, lambda t: tone(t, {1: 0.2}), lambda t: -tone(t, {1: 0.2}), capsys, length=90e-9)
    assert code != 0
    assert "ends before" in printed


def test_garbled_table_fails(capsys):
    code = spectrum.main(["tests/cases/garbled_table.txt", "--start", "0", "--periods", "1"])
    assert code != 0
    assert "error:" in capsys.readouterr().out


def test_missing_table_fails(capsys):
    assert spectrum.main(["tests/cases/no_such_table.txt", "--start", "0", "--periods", "1"]) != 0


def test_unsettled_record_fails(tmp_path, capsys):
    # A 1 mV tail with a 30 ns time constant is still 0.1 mV into the record.
    def tail(t):
        return 1e-3 * np.exp(-t / 30e-9)
    code, _, printed = run(tmp_path, lambda t: tone(t, {1: 0.2}) + tail(t), lambda t: -tone(t, {1: 0.2}), capsys)
    assert code != 0
    assert "still moves" in printed


def stepped(first, second, step_at=70e-9):
    """A tone whose parts change at step_at, as when the bench moves the common mode between records."""
    return lambda t: np.where(t < step_at, tone(t, first), tone(t, second))


def run_records(tmp_path, positive, negative, capsys, records, length=130e-9):
    time = np.arange(0, length, STEP)
    path = write_table(tmp_path / "tone.txt", ["time", "outp", "outn"], [time, positive(time), negative(time)])
    code = spectrum.main([path, "--start", "20e-9", "--periods", "4", *(f"--record={r}" for r in records)])
    printed = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in printed.splitlines() if " = " in line), printed


@pytest.mark.parametrize("first, second", [(-70, -62), (-62, -70)])
def test_each_record_reads_its_own_spur(tmp_path, capsys, first, second):
    # The common mode moves from 0.45 to 0.40 V at 70 ns, and the HD3 changes with it.
    def parts(dc, hd3, sign):
        return {0: dc, 1: sign * 0.2, 3: sign * 0.4 * 10 ** (hd3 / 20) / 2}
    code, values, _ = run_records(tmp_path, stepped(parts(0.45, first, 1), parts(0.40, second, 1)),
                                  stepped(parts(0.45, first, -1), parts(0.40, second, -1)), capsys, ["low=80e-9"])
    assert code == 0
    assert float(values["sfdr_dbc"]) == pytest.approx(-first, abs=0.05)
    assert float(values["sfdr_low_dbc"]) == pytest.approx(-second, abs=0.05)
    assert "hd2_single_low_dbc" in values and "drift_low_mv" in values


def test_record_past_the_end_fails(tmp_path, capsys):
    code, _, printed = run_records(tmp_path, lambda t: tone(t, {1: 0.2}), lambda t: -tone(t, {1: 0.2}), capsys,
                                   ["low=80e-9", "high=100e-9"])
    assert code != 0
    assert "ends before" in printed


def test_unsettled_later_record_fails(tmp_path, capsys):
    # A 1 mV step at 70 ns that decays over 30 ns still moves the record from 80 ns.
    def tail(t):
        return np.where(t < 70e-9, 0, 1e-3 * np.exp(-(t - 70e-9) / 30e-9))
    code, values, printed = run_records(tmp_path, lambda t: tone(t, {1: 0.2}) + tail(t), lambda t: -tone(t, {1: 0.2}),
                                        capsys, ["low=80e-9"])
    assert code != 0
    assert "sfdr_dbc" in values and "sfdr_low_dbc" not in values
    assert "still moves" in printed


def test_two_records_of_one_name_fail(tmp_path, capsys):
    code, _, printed = run_records(tmp_path, lambda t: tone(t, {1: 0.2}), lambda t: -tone(t, {1: 0.2}), capsys,
                                   ["low=60e-9", "low=80e-9"])
    assert code != 0
    assert "same name" in printed


@pytest.mark.parametrize("record", ["low", "low=", "=80e-9", "low=later", "two words=80e-9"])
def test_garbled_record_fails(tmp_path, record):
    time = np.arange(0, 130e-9, STEP)
    path = write_table(tmp_path / "tone.txt", ["time", "outp", "outn"], [time, tone(time, {1: 0.2}), -tone(time, {1: 0.2})])
    with pytest.raises(SystemExit) as stop:
        spectrum.main([path, "--start", "20e-9", "--periods", "4", f"--record={record}"])
    assert stop.value.code != 0
