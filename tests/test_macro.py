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
                ready=[(175, 243.2), (275, 383.8), (415, 655.2)], unselected=0.0, offset=0.0) | changes
    vdd = 1.2
    columns = {"sel": np.where(between(243.1, 383.7), 0.0, vdd), "pd": np.where(between(105.1, 655.1), 0.0, vdd)}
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
    (dict(ready=[(175, 246), (275, 383.8), (415, 655.2)]), {"select_a_ready_fall", "wrong_ready"}),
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
