import numpy as np
import pytest

from conftest import run_measurement
import macro

TIME = np.arange(0, 800e-9, 0.05e-9)
NS = 1e-9


def between(start, stop):
    return (TIME >= start * NS) & (TIME < stop * NS)


def spans(plan):
    return np.any([between(*span) for span in plan] + [TIME < 0], axis=0)


def ideal(**changes):
    """An ideal macro: B after wake, A after sel falls, zero, B after zero falls (sel rose during zero), a tone
    on B, then power-down."""
    plan = dict(b_on=[(155, 243.3), (525, 700.2)], a_on=[(253.4, 403.8)], z_on=[(413.8, 503.9)],
                ready=[(175, 243.2), (275, 393.9), (440, 503.9), (545, 700.2)], unselected=0.0, offset=0.0,
                zero_level=0.45, zero_difference=0.0, pulses=[]) | changes
    vdd = 1.2
    low = between(243.1, 450) & ~spans(plan["pulses"])
    columns = {"sel": np.where(low, 0.0, vdd), "zero": np.where(between(393.8, 503.8), vdd, 0.0),
               "pd": np.where(between(105.1, 700.1), 0.0, vdd)}
    tone = np.where(between(580, 680), 0.2 * np.sin(2 * np.pi * 100e6 * (TIME - 580 * NS)), 0.0)
    columns |= {"src_ap": 0.6 + 0 * TIME, "src_an": 0.3 + 0 * TIME, "src_bp": 0.4 + tone, "src_bn": 0.5 - tone}
    a_on, b_on, z_on = spans(plan["a_on"]), spans(plan["b_on"]), spans(plan["z_on"])
    columns["ready"] = np.where(spans(plan["ready"]), vdd, 0.0)
    columns["on_a"] = np.where(a_on, 0.45, -0.4)
    columns["on_b"] = np.where(b_on, 0.45, -0.4)
    columns["on_z"] = np.where(z_on, 0.75, -0.45)
    for side, sign in (("p", 1), ("n", -1)):
        zero = plan["zero_level"] + sign * plan["zero_difference"] / 2
        path = np.where(a_on, columns[f"src_a{side}"], np.where(b_on, columns[f"src_b{side}"], 0.1)) + plan["offset"]
        columns[f"out{side}"] = np.where(z_on, zero, path)
        columns[f"in_a{side}"] = np.where(b_on, plan["unselected"], 0.0)
        columns[f"in_b{side}"] = np.zeros_like(TIME)
    return columns


def run(tmp_path, capsys, columns, names=None):
    return run_measurement(macro.main, tmp_path / "macro.txt", TIME, columns, names or list(columns),
                           ["--vdd", "1.2", "--tone-from", "600e-9", "--tone-to", "670e-9"], capsys)


def test_ideal_macro_passes(tmp_path, capsys):
    code, printed, values = run(tmp_path, capsys, ideal())
    assert code == 0, printed
    assert values["failures"] == 0, printed
    assert values["request1_b_ready_ns"] == pytest.approx(175 - 105.1, abs=0.1)
    assert values["request3_z_ready_ns"] == pytest.approx(440 - 393.8, abs=0.1)
    assert values["tone_gain_ratio"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("changes, missed", [
    (dict(b_on=[(155, 255), (525, 700.2)]), {"overlap"}),
    (dict(z_on=[(400, 503.9)]), {"overlap"}),
    (dict(z_on=[(413.8, 530)]), {"overlap"}),
    (dict(ready=[(175, 246), (275, 393.9), (440, 503.9), (545, 700.2)]), {"request2_a_ready_fall", "ready_held", "wrong_ready"}),
    (dict(ready=[(175, 243.2), (275, 393.9), (440, 506), (545, 700.2)]), {"request4_b_ready_fall", "ready_held", "wrong_ready"}),
    (dict(ready=[(175, 243.2), (275, 393.9), (440, 450), (451, 503.9), (545, 700.2)]), {"ready_held"}),
    (dict(ready=[(175, 243.2), (275, 393.9), (405, 503.9), (545, 700.2)]), {"wrong_ready", "request3_z_common_mode"}),
    (dict(unselected=3e-6), {"unselected_current"}),
    (dict(offset=2e-3), {"request1_b_output", "request2_a_output", "request4_b_output"}),
    (dict(zero_level=0.51), {"request3_z_common_mode"}),
    (dict(zero_level=0.39), {"request3_z_common_mode"}),
    (dict(zero_difference=-0.2e-3), {"request3_z_offset"}),
    (dict(ready=[(175, 243.2), (275, 393.9), (440, 503.9)]), {"request4_b_ready", "sleep_ready_fall"}),
    (dict(ready=[(175, 243.2), (275, 393.9), (545, 700.2)], z_on=[]), {"request3_z_ready", "request3_z_common_mode"}),
    (dict(b_on=[(155, 243.3), (525, 740)]), {"sleep_gates"}),
    (dict(z_on=[(413.8, 503.9), (720, 740)]), {"sleep_gates"}),
])
def test_each_fault_misses_its_checkpoints(tmp_path, capsys, changes, missed):
    code, printed, values = run(tmp_path, capsys, ideal(**changes))
    assert code == 0, printed
    found = {line.split()[1] for line in printed.splitlines() if line.startswith("missed:")}
    assert found == missed, printed
    assert values["failures"] == len(missed)


def test_late_ready_misses(tmp_path, capsys):
    _, printed, values = run(tmp_path, capsys, ideal(ready=[(215, 243.2), (275, 393.9), (440, 503.9), (545, 700.2)]))
    assert values["request1_b_ready_ns"] == pytest.approx(215 - 105.1, abs=0.1)
    assert "missed: request1_b_ready" in printed


def test_zero_errors_read_the_outputs_at_ready(tmp_path, capsys):
    _, printed, values = run(tmp_path, capsys, ideal(zero_level=0.47, zero_difference=0.06e-3))
    assert values["request3_z_common_mode_mv"] == pytest.approx(20, abs=0.01)
    assert values["request3_z_offset_mv"] == pytest.approx(0.06, abs=1e-3)
    assert values["failures"] == 0, printed


def test_sel_during_zero_is_no_request(tmp_path, capsys):
    _, printed, values = run(tmp_path, capsys, ideal())
    assert not any(name.startswith("request4_z") or name.startswith("request5") for name in values), printed
    assert values["ready_held_falls"] == 0


def test_missing_column_fails(tmp_path, capsys):
    columns = ideal()
    for name in ("on_b", "on_z", "zero"):
        code, printed, _ = run(tmp_path, capsys, columns, [other for other in columns if other != name])
        assert code != 0
        assert f"no column {name}" in printed


def test_pd_released_twice_fails(tmp_path, capsys):
    columns = ideal()
    columns["pd"] = np.where(between(300, 310), 1.2, columns["pd"])
    code, printed, _ = run(tmp_path, capsys, columns)
    assert code != 0
    assert "error:" in printed


def test_pd_never_released_fails(tmp_path, capsys):
    columns = ideal()
    columns["pd"] = np.full_like(TIME, 1.2)
    code, printed, _ = run(tmp_path, capsys, columns)
    assert code != 0
    assert "error:" in printed


def test_garbled_table_fails(capsys):
    assert macro.main(["tests/cases/garbled_table.txt", "--vdd", "1.2", "--tone-from", "0", "--tone-to", "1"]) != 0


def spike(columns, name, at_ns, amplitude):
    """A 1 ns current pulse on one input pin."""
    columns[name] = columns[name] + np.where(between(at_ns, at_ns + 1), amplitude, 0.0)
    return columns


def test_deselect_current_reads_the_pulse(tmp_path, capsys):
    _, printed, values = run(tmp_path, capsys, spike(ideal(), "in_ap", 410, 1.0e-3))
    assert values["deselect_current_ma"] == pytest.approx(1.0, rel=0.01)
    assert values["failures"] == 0, printed


def test_deselect_current_of_a_quiet_macro(tmp_path, capsys):
    _, _, values = run(tmp_path, capsys, ideal())
    assert values["deselect_current_ma"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.25e-3, 0.5e-3), (0.5e-3, 0.25e-3)])
def test_deselect_current_takes_the_worst(tmp_path, capsys, first, second):
    columns = spike(spike(ideal(), "in_bp", 270, first), "in_bn", 710, -second)
    _, _, values = run(tmp_path, capsys, columns)
    assert values["deselect_current_ma"] == pytest.approx(0.5, rel=0.01)


def test_deselect_current_ignores_the_incoming_path(tmp_path, capsys):
    # A is the incoming path after sel falls, and B after zero falls.
    columns = spike(spike(ideal(), "in_ap", 270, 1e-3), "in_bn", 530, 1e-3)
    _, _, values = run(tmp_path, capsys, columns)
    assert values["deselect_current_ma"] == pytest.approx(0.0, abs=1e-6)


def test_deselect_current_ignores_a_path_that_never_turned_on(tmp_path, capsys):
    # The pulse from 310 to 320 ns asks for B, which stays off, and A comes back on.
    columns = spike(ideal(pulses=PULSES, ready=PULSED_READY), "in_bp", 330, 1e-3)
    _, _, values = run(tmp_path, capsys, columns)
    assert values["deselect_current_ma"] == pytest.approx(0.0, abs=1e-6)


def test_deselect_current_of_a_pulse_on_the_path_that_is_on(tmp_path, capsys):
    columns = spike(ideal(pulses=PULSES, ready=PULSED_READY), "in_ap", 312, 0.4e-3)
    _, _, values = run(tmp_path, capsys, columns)
    assert values["deselect_current_ma"] == pytest.approx(0.4, rel=0.01)


def test_deselect_current_of_a_path_that_a_caught_pulse_turned_on(tmp_path, capsys):
    # The pulse from 340 to 355 ns asks for B, which comes on from 365 to 370 ns after the pin has gone back.
    columns = ideal(pulses=PULSES, ready=PULSED_READY, b_on=[(155, 243.3), (365, 370), (525, 700.2)])
    _, _, values = run(tmp_path, capsys, spike(columns, "in_bp", 368, 0.5e-3))
    assert values["deselect_current_ma"] == pytest.approx(0.5, rel=0.01)


def test_deselect_current_needs_every_input(tmp_path, capsys):
    columns = ideal()
    code, printed, values = run(tmp_path, capsys, columns, [name for name in columns if name != "in_bn"])
    assert code != 0
    assert "no column in_bn" in printed
    assert "deselect_current_ma" not in values


# A macro whose sel pulses high three times while A is selected. The first pulse falls between clock edges and
# ready only dips under it. The other two restart A, and ready comes back once A is on again.
PULSES = [(300, 303), (310, 320), (340, 355)]
PULSED_READY = [(175, 243.2), (275, 300), (303, 310), (330, 340), (365, 393.9), (440, 503.9), (545, 700.2)]


def test_pulses_keep_ready_held(tmp_path, capsys):
    code, printed, values = run(tmp_path, capsys, ideal(pulses=PULSES, ready=PULSED_READY))
    assert code == 0, printed
    assert values["failures"] == 0, printed
    assert values["ready_held_falls"] == 0


def test_ready_back_too_early_after_a_pulse_misses(tmp_path, capsys):
    # ready comes back as sel returns, then falls 7 ns later as the sequencer turns A off.
    ready = [(175, 243.2), (275, 310), (320.3, 327), (330, 340), (365, 393.9), (440, 503.9), (545, 700.2)]
    _, printed, values = run(tmp_path, capsys, ideal(pulses=PULSES, ready=ready))
    assert values["ready_held_falls"] == 1
    assert "missed: ready_held" in printed


def bump(columns, name, at_ns, amplitude):
    """An output error of amplitude over 3 ns around one moment."""
    columns[name] = columns[name] + np.where(between(at_ns - 1, at_ns + 2), amplitude, 0.0)
    return columns


def test_ready_error_reads_the_output_at_ready(tmp_path, capsys):
    # ready rises at 275 ns with A selected. The error is gone 10 ns later, where the checkpoints look.
    _, printed, values = run(tmp_path, capsys, bump(ideal(), "outn", 275, -1.5e-3))
    assert values["ready_error_mv"] == pytest.approx(1.5, abs=0.01)
    assert values["failures"] == 0, printed


def test_ready_error_of_a_settled_macro(tmp_path, capsys):
    _, _, values = run(tmp_path, capsys, ideal(offset=0.4e-3))
    assert values["ready_error_mv"] == pytest.approx(0.4, abs=0.01)


def test_ready_error_ignores_the_ready_fall(tmp_path, capsys):
    # ready falls at 243.2 ns, where the output has not moved yet but a bump sits.
    _, _, values = run(tmp_path, capsys, bump(ideal(), "outp", 243.2, 3e-3))
    assert values["ready_error_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.5e-3, 0.7e-3), (0.7e-3, 1.5e-3)])
def test_ready_error_takes_the_worst(tmp_path, capsys, first, second):
    columns = bump(bump(ideal(), "outp", 175, first), "outn", 545, -second)
    _, _, values = run(tmp_path, capsys, columns)
    assert values["ready_error_mv"] == pytest.approx(1.5, abs=0.01)


def test_ready_error_against_the_selected_source(tmp_path, capsys):
    # After each pulse A is selected again, so the output is held to A's sources and not B's.
    columns = ideal(pulses=PULSES, ready=PULSED_READY)
    _, _, values = run(tmp_path, capsys, bump(columns, "outp", 365, 0.9e-3))
    assert values["ready_error_mv"] == pytest.approx(0.9, abs=0.01)


def test_ready_error_needs_a_ready(tmp_path, capsys):
    code, printed, values = run(tmp_path, capsys, ideal(ready=[(0, 0)]))
    assert code != 0
    assert "ready never rose" in printed
    assert "ready_error_mv" not in values


def test_ready_error_needs_the_ready_column(tmp_path, capsys):
    columns = ideal()
    code, printed, values = run(tmp_path, capsys, columns, [name for name in columns if name != "ready"])
    assert code != 0
    assert "no column ready" in printed
    assert "ready_error_mv" not in values


# ready falls 0.5 ns after each change of the request: seven short stretches, 3.5 ns in all, none over the 1 ns
# bound.
LATE_READY = [(175, 243.6), (275, 300.5), (303, 310.5), (330, 340.5), (365, 394.3), (440, 504.3), (545, 700.6)]


def test_wrong_ready_takes_the_longest_stretch(tmp_path, capsys):
    _, printed, values = run(tmp_path, capsys, ideal(pulses=PULSES, ready=LATE_READY))
    assert values["wrong_ready_ns"] == pytest.approx(0.5, abs=0.06)
    assert values["failures"] == 0, printed


def test_selected_current_under_a_falling_ready_is_not_unselected(tmp_path, capsys):
    # A is on and carries its own stack current while ready still stands after sel rose.
    columns = spike(ideal(pulses=PULSES, ready=LATE_READY), "in_ap", 299.8, 3e-6)
    _, printed, values = run(tmp_path, capsys, columns)
    assert values["unselected_current_ua"] == pytest.approx(0.0, abs=1e-6)
    assert values["failures"] == 0, printed


def test_unselected_current_while_ready(tmp_path, capsys):
    columns = spike(ideal(pulses=PULSES, ready=PULSED_READY), "in_bn", 370, -3e-6)
    _, printed, values = run(tmp_path, capsys, columns)
    assert values["unselected_current_ua"] == pytest.approx(3.0, rel=0.01)
    assert "missed: unselected_current" in printed
