import numpy as np
import pytest

from conftest import write_table
import macro

TIME = np.arange(0, 740e-9, 0.05e-9)
NS = 1e-9


def between(start, stop):
    return (TIME >= start * NS) & (TIME < stop * NS)


def ideal(**changes):
    """An ideal macro: B after wake, A after sel falls, B after sel rises, a tone on B, then power-down."""
    plan = dict(b_on=[(155, 243.3), (393.8, 655.2)], a_on=[(253.4, 383.8)],
                ready=[(175, 243.2), (275, 383.8), (415, 655.2)], unselected=0.0, offset=0.0, pulses=[]) | changes
    vdd = 1.2
    low = between(243.1, 383.7) & ~np.any([between(*span) for span in plan["pulses"]] + [TIME < 0], axis=0)
    columns = {"sel": np.where(low, 0.0, vdd), "pd": np.where(between(105.1, 655.1), 0.0, vdd)}
    tone = np.where(between(500, 600), 0.2 * np.sin(2 * np.pi * 100e6 * (TIME - 500 * NS)), 0.0)
    columns |= {"src_ap": 0.6 + 0 * TIME, "src_an": 0.3 + 0 * TIME, "src_bp": 0.4 + tone, "src_bn": 0.5 - tone}
    a_on = np.any([between(*span) for span in plan["a_on"]], axis=0)
    b_on = np.any([between(*span) for span in plan["b_on"]], axis=0)
    columns["ready"] = np.where(np.any([between(*span) for span in plan["ready"]], axis=0), vdd, 0.0)
    columns["on_a"] = np.where(a_on, 0.45, -0.4)
    columns["on_b"] = np.where(b_on, 0.45, -0.4)
    for side in "pn":
        columns[f"out{side}"] = np.where(a_on, columns[f"src_a{side}"], np.where(b_on, columns[f"src_b{side}"], 0.1)) + plan["offset"]
        columns[f"in_a{side}"] = np.where(b_on, plan["unselected"], 0.0)
        columns[f"in_b{side}"] = np.zeros_like(TIME)
    return columns


def run(tmp_path, capsys, columns, names=None):
    names = names or list(columns)
    path = write_table(tmp_path / "macro.txt", ["time", *names], [TIME, *(columns[name] for name in names)])
    code = macro.main([path, "--vdd", "1.2", "--tone-from", "520e-9", "--tone-to", "590e-9"])
    printed = capsys.readouterr().out
    return code, printed, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_ideal_macro_passes(tmp_path, capsys):
    code, printed, values = run(tmp_path, capsys, ideal())
    assert code == 0, printed
    assert values["failures"] == 0, printed
    assert values["wake_ready_ns"] == pytest.approx(175 - 105.1, abs=0.1)
    assert values["tone_gain_ratio"] == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("changes, missed", [
    (dict(b_on=[(155, 255), (393.8, 655.2)]), {"overlap"}),
    (dict(ready=[(175, 246), (275, 383.8), (415, 655.2)]), {"select_a_ready_fall", "ready_held", "wrong_ready"}),
    (dict(unselected=3e-6), {"unselected_current"}),
    (dict(offset=2e-3), {"wake_output", "select_a_output", "select_b_output"}),
    (dict(ready=[(175, 243.2), (275, 383.8)]), {"select_b_ready", "sleep_ready_fall"}),
    (dict(ready=[(175, 243.2), (275, 383.8)], b_on=[(155, 243.3)]), {"select_b_ready", "select_b_output", "sleep_ready_fall", "tone_gain"}),
    (dict(b_on=[(155, 243.3), (393.8, 740)]), {"sleep_gates"}),
])
def test_each_fault_misses_its_checkpoints(tmp_path, capsys, changes, missed):
    code, printed, values = run(tmp_path, capsys, ideal(**changes))
    assert code == 0, printed
    found = {line.split()[1] for line in printed.splitlines() if line.startswith("missed:")}
    assert found == missed, printed
    assert values["failures"] == len(missed)


def test_late_ready_misses(tmp_path, capsys):
    _, printed, values = run(tmp_path, capsys, ideal(ready=[(215, 243.2), (275, 383.8), (415, 655.2)]))
    assert values["wake_ready_ns"] == pytest.approx(215 - 105.1, abs=0.1)
    assert "missed: wake_ready" in printed


def test_missing_column_fails(tmp_path, capsys):
    columns = ideal()
    code, printed, _ = run(tmp_path, capsys, columns, [name for name in columns if name != "on_b"])
    assert code != 0
    assert "no column on_b" in printed


def test_events_out_of_order_fail(tmp_path, capsys):
    columns = ideal()
    columns["sel"] = np.where(between(50, 383.7), 0.0, 1.2)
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
    columns = spike(spike(ideal(), "in_bp", 270, first), "in_bn", 670, -second)
    _, _, values = run(tmp_path, capsys, columns)
    assert values["deselect_current_ma"] == pytest.approx(0.5, rel=0.01)


def test_deselect_current_ignores_the_incoming_path(tmp_path, capsys):
    # A is the incoming path after sel falls, and B after sel rises.
    columns = spike(spike(ideal(), "in_ap", 270, 1e-3), "in_bn", 410, 1e-3)
    _, _, values = run(tmp_path, capsys, columns)
    assert values["deselect_current_ma"] == pytest.approx(0.0, abs=1e-6)


def test_deselect_current_needs_every_input(tmp_path, capsys):
    columns = ideal()
    code, printed, values = run(tmp_path, capsys, columns, [name for name in columns if name != "in_bn"])
    assert code != 0
    assert "no column in_bn" in printed
    assert "deselect_current_ma" not in values


# A macro whose sel pulses high three times while A is selected. The first pulse falls between clock edges and
# ready only dips under it. The other two restart A, and ready comes back once A is on again.
PULSES = [(300, 303), (310, 320), (340, 355)]
PULSED_READY = [(175, 243.2), (275, 300), (303, 310), (330, 340), (365, 383.8), (415, 655.2)]


def test_pulses_keep_ready_held(tmp_path, capsys):
    code, printed, values = run(tmp_path, capsys, ideal(pulses=PULSES, ready=PULSED_READY))
    assert code == 0, printed
    assert values["failures"] == 0, printed
    assert values["ready_held_falls"] == 0


def test_ready_back_too_early_after_a_pulse_misses(tmp_path, capsys):
    # ready comes back as sel returns, then falls 7 ns later as the sequencer turns A off.
    ready = [(175, 243.2), (275, 310), (320.3, 327), (330, 340), (365, 383.8), (415, 655.2)]
    _, printed, values = run(tmp_path, capsys, ideal(pulses=PULSES, ready=ready))
    assert values["ready_held_falls"] == 1
    assert "missed: ready_held" in printed


def test_pulse_out_of_place_fails(tmp_path, capsys):
    columns = ideal()
    columns["sel"] = np.where(between(120, 130), 0.0, columns["sel"])
    code, printed, _ = run(tmp_path, capsys, columns)
    assert code != 0
    assert "error:" in printed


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
    columns = bump(bump(ideal(), "outp", 175, first), "outn", 415, -second)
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


# ready falls 0.5 ns after each change of sel: six short stretches, 3 ns in all, none over the 1 ns bound.
LATE_READY = [(175, 243.6), (275, 300.5), (303, 310.5), (330, 340.5), (365, 384.2), (415, 655.6)]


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
