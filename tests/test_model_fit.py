import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, write_table
import model_fit
from wave import WaveError, read

LEVELS = np.round(np.arange(0.2, 0.7001, 0.05), 3)
LADDER = {"source": 50.0, "input": 500e-15, "first": 20.0, "midpoint": 520e-15, "second": 20.0, "load": 1.13e-12}


def ladder(frequency, values=LADDER):
    """Node voltages of one side from a 1 V source: pin, midpoint and output."""
    found = []
    for omega in 2 * np.pi * np.asarray(frequency):
        source, first, second = 1 / values["source"], 1 / values["first"], 1 / values["second"]
        matrix = np.array([[source + first + 1j * omega * values["input"], -first, 0],
                           [-first, first + second + 1j * omega * values["midpoint"], -second],
                           [0, -second, second + 1j * omega * values["load"]]])
        found.append(np.linalg.solve(matrix, [source, 0, 0]))
    return np.array(found).T


# Ron and overdrive

def test_known_cubic():
    coefficients = [40.0, 5.0, -2.0, 3.0]
    ohms = np.polynomial.polynomial.polyval(LEVELS - 0.45, coefficients)
    found, residual = model_fit.fit_polynomial(LEVELS, ohms, 3)
    assert found == pytest.approx(coefficients, abs=1e-9)
    assert residual < 1e-9


def test_cubic_reports_what_it_misses():
    ohms = 40 + 100 * (LEVELS - 0.45) ** 4
    _, residual = model_fit.fit_polynomial(LEVELS, ohms, 3)
    assert residual > 1e-4


def test_resistance_from_opposite_currents():
    # 20 ohm between pin and midpoint, with a 1 mV offset that the two directions share.
    into = {"v(pin)": LEVELS + 1e-3, "v(mid)": LEVELS + 1e-3 + 20 * model_fit.FORCED}
    out_of = {"v(pin)": LEVELS + 1e-3, "v(mid)": LEVELS + 1e-3 - 20 * model_fit.FORCED}
    assert model_fit.resistance(into, out_of, "v(pin)", "v(mid)") == pytest.approx(20 * np.ones(len(LEVELS)))
    # Swapped tables give the sign away.
    assert model_fit.resistance(out_of, into, "v(pin)", "v(mid)") == pytest.approx(-20 * np.ones(len(LEVELS)))


def test_overdrive_of_a_known_switch():
    # Ron = 8 / (Vgs - 0.5) at Vgs 0.85 V, so the overdrive is 0.35 V.
    assert model_fit.overdrive(8 / 0.35, 8 / 0.31, 0.04) == pytest.approx(0.35)


def test_overdrive_refuses_a_gate_that_did_not_go_down():
    with pytest.raises(WaveError):
        model_fit.overdrive(8 / 0.31, 8 / 0.35, 0.04)


# Capacitances, tracking and bandwidth

def test_node_capacitances_of_a_known_ladder():
    frequency = np.logspace(6, 10, 161)
    pin, mid, out = ladder(frequency)
    found, spread = model_fit.node_capacitances(frequency, np.ones(len(frequency)), pin, mid, out, LADDER["first"], LADDER["second"])
    assert found == pytest.approx([LADDER["input"], LADDER["midpoint"], LADDER["load"]], rel=1e-6)
    assert spread < 1e-6


def test_capacitance_shape():
    levels = np.array(model_fit.AC_LEVELS)
    shape = [-20e-15, 40e-15, 50e-15, 0.025]
    x = levels - 0.45
    excess = shape[0] * x + shape[1] * x * x + shape[2] * (np.exp(-(levels - 0.2) / shape[3]) - np.exp(-0.25 / shape[3]))
    found, residual = model_fit.fit_capacitance_shape(levels, excess)
    assert found == pytest.approx(shape, rel=1e-3)
    assert residual < 1e-18


def test_tracking_of_known_poles_and_gains():
    frequency = np.logspace(6, 10, 161)
    slow, fast = 10 ** 7.85, 10 ** 9.1
    gains = {"p": (0.08, 0.12), "n": (0.11, 0.14)}

    def transfer(start, side):
        return start - gains[side][0] * model_fit.pole_basis(frequency, slow) - gains[side][1] * model_fit.pole_basis(frequency, fast)

    transfers = {"p": [transfer(1.09, "p"), transfer(1.07, "p")], "n": [transfer(1.08, "n"), transfer(1.06, "n")]}
    found_slow, found_fast, found, residual = model_fit.fit_tracking(frequency, transfers)
    assert (found_slow, found_fast) == pytest.approx((slow, fast), rel=1e-6)
    for side in gains:
        assert found[side] == pytest.approx(gains[side], abs=1e-9)
    assert residual < 1e-9


# The edge is 3 dB down, as in the transistors' bandwidth bench, which for one pole is 0.24% below its corner.
EDGE = np.sqrt(10 ** 0.3 - 1)


def test_bandwidth_of_an_rc_pole():
    frequency = np.logspace(6, 10, 161)
    assert model_fit.bandwidth(frequency, 1 / (1 + 1j * frequency / 1.3e9)) == pytest.approx(1.3e9 * EDGE, rel=1e-3)


def test_bandwidth_needs_the_fall():
    frequency = np.logspace(6, 8, 81)
    with pytest.raises(WaveError):
        model_fit.bandwidth(frequency, 1 / (1 + 1j * frequency / 1.3e9))


def test_bandwidth_of_an_rc_step():
    # 1 mV step at 200 ns into 120 ps, 1.326 GHz.
    time = np.arange(199e-9, 209e-9, 2e-12)
    response = np.where(time >= 200e-9, 1e-3 * (1 - np.exp(-(time - 200e-9) / 120e-12)), 0)
    assert model_fit.step_bandwidth(time, response, 1e-3) == pytest.approx(EDGE / (2 * np.pi * 120e-12), rel=1e-3)


def test_step_that_did_not_move_fails():
    time = np.arange(199e-9, 209e-9, 2e-12)
    with pytest.raises(WaveError):
        model_fit.step_bandwidth(time, np.zeros(len(time)), 1e-3)


# Delays

def test_crossings_in_each_direction():
    time = np.linspace(0, 10, 1001)
    pulse = np.interp(time, [0, 2, 2.2, 6, 6.2, 10], [0, 0, 1, 1, 0, 0])
    assert model_fit.crossing(time, pulse, 0.5, 0, rising=True) == pytest.approx(2.1)
    assert model_fit.crossing(time, pulse, 0.5, 0, rising=False) == pytest.approx(6.1)
    with pytest.raises(WaveError):
        model_fit.crossing(time, pulse, 0.5, 7, rising=True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_path_opens_with_its_first_switch_and_conducts_with_its_last(order):
    # Vgs 0.9 V and an overdrive of 0.4 V put the level at 0.7 V. One switch crosses at 3 ns and 12 ns, the
    # other at 4 ns and 11 ns, against commands at 1 ns and 9 ns.
    time = np.linspace(0, 20, 2001)
    early = np.interp(time, [0, 2, 4, 10, 14, 20], [0.9, 0.9, 0.5, 0.5, 0.9, 0.9])
    late = np.interp(time, [0, 3, 5, 9, 13, 20], [0.9, 0.9, 0.5, 0.5, 0.9, 0.9])
    switches = [[early, late][index] for index in order]
    off, on = model_fit.switch_delays(time, switches, 1.0, 9.0, 0.4)
    assert off == pytest.approx(2.0)
    assert on == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wake_waits_for_the_slower_line(order):
    # Exponential steps of 5 and 8 ns are within 5% after 3.0 time constants.
    time = np.linspace(0, 100, 20001)
    fast = np.where(time < 10, 3.0, 2.0 + np.exp(-(time - 10) / 5))
    slow = np.where(time < 10, 0.0, 0.4 * (1 - np.exp(-(time - 10) / 8)))
    lines = [[(fast, 2.0), (slow, 0.4)][index] for index in order]
    assert model_fit.wake_time(time, lines, 10, 90) == pytest.approx(8 * np.log(20), rel=1e-3)


def test_wake_that_never_settles_fails():
    time = np.linspace(0, 100, 20001)
    slow = np.where(time < 10, 0.0, 0.4 * (1 - np.exp(-(time - 10) / 40)))
    with pytest.raises(WaveError):
        model_fit.wake_time(time, [(slow, 0.4)], 10, 60)


# Inputs and runs that must fail

def test_schematic_core_is_refused():
    with pytest.raises(WaveError, match="schematic"):
        model_fit.check_netlist(ROOT / "tests/cases/model_core_schematic.spice")


def test_missing_netlist_is_refused():
    with pytest.raises(WaveError):
        model_fit.check_netlist(ROOT / "tests/cases/no_such_netlist.spice")


def test_moved_operating_point_is_refused():
    first = {"outp": 0.45, "xdut.vbn": 0.3666}
    model_fit.check_operating_point(first, {"outp": 0.4504, "xdut.vbn": 0.3666}, ["outp", "xdut.vbn"])
    with pytest.raises(WaveError):
        model_fit.check_operating_point(first, {"outp": 0.45, "xdut.vbn": 0.3702}, ["outp", "xdut.vbn"])


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(WaveError):
        model_fit.fit(tmp_path, 1.2)
    shutil.copy(ROOT / "tests/cases/garbled_table.txt", tmp_path / "ron_in.txt")
    shutil.copy(ROOT / "tests/cases/garbled_table.txt", tmp_path / "ron_out.txt")
    with pytest.raises(WaveError):
        model_fit.fit(tmp_path, 1.2)


def test_command_without_its_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_AVDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_fit.main([]) != 0
    assert "error:" in capsys.readouterr().out


def test_failed_ngspice_run_is_caught(tmp_path):
    with pytest.raises(WaveError, match="ngspice failed"):
        model_fit.simulate(tmp_path, "broken", "A deck with an unknown subcircuit\nx1 a 0 nosuch\nv1 a 0 1\n.op\n.end\n")


# The model in Icarus

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_fit.compile_model(tmp_path_factory.mktemp("model"))


def test_model_bandwidth_of_a_plain_ladder(model, tmp_path):
    # With Ron flat and no gate lag the model is the ladder above, and its step gives the ladder's bandwidth
    # within 1%, the error that its backward Euler steps of 2 ps allow.
    frequency = np.logspace(6, 10.3, 1000)
    expected = model_fit.bandwidth(frequency, ladder(frequency)[2])
    found = model_fit.model_bandwidth(model, ROOT / "tests/cases/model_linear.txt", tmp_path / "step.txt", 1.2, 3.3)
    assert found == pytest.approx(expected, rel=0.01)


def test_model_of_a_plain_ladder_is_free_of_spurs(model, tmp_path):
    found, _ = model_fit.model_sfdr(model, ROOT / "tests/cases/model_linear.txt", tmp_path / "tone.txt", 1.2, 3.3, 100e6)
    assert found > 120


@pytest.mark.parametrize("case", ["model_parameters_garbled.txt", "no_such_parameters.txt"])
def test_model_refuses_bad_parameters(model, tmp_path, case):
    with pytest.raises(WaveError, match="model's bench failed"):
        model_fit.model_bandwidth(model, ROOT / "tests/cases" / case, tmp_path / "step.txt", 1.2, 3.3)


# Zero block

def zero_responses(node, side_p, side_n, join):
    """Volts at outp, outn and the zero node per ampere into each output, of three resistors to a grounded node."""
    conductances = [[1 / side_p + 1 / join, -1 / join, -1 / side_p], [-1 / join, 1 / side_n + 1 / join, -1 / side_n],
                    [-1 / side_p, -1 / side_n, 1 / side_p + 1 / side_n + 1 / node]]
    impedances = np.linalg.inv(conductances)
    return tuple(impedances[:, 0]), tuple(impedances[:, 1])


@pytest.mark.parametrize("sides", [(180.0, 230.0), (230.0, 180.0)])
def test_zero_network_of_known_resistors(sides):
    node, side, join, residual = model_fit.zero_network(*zero_responses(2900.0, *sides, 1300.0))
    assert (node, side, join) == pytest.approx((2900.0, 205.0, 1300.0), rel=1e-9)
    assert residual < 1e-9


def test_zero_network_refuses_a_swapped_sign():
    toward_p, toward_n = zero_responses(2900.0, 200.0, 200.0, 1300.0)
    with pytest.raises(WaveError):
        model_fit.zero_network(tuple(-value for value in toward_p), tuple(-value for value in toward_n))


def write_zero_tables(folder, zero_v, node, side, join):
    current = np.array([-1, 0, 1]) * model_fit.ZERO_FORCED
    for name, response in zip(("zero_p.txt", "zero_n.txt"), zero_responses(node, side, side, join)):
        write_table(folder / name, ["i-sweep", "v(outp)", "v(outn)", "v(xzero.zero)"], [current, *(zero_v + current * value for value in response)])


def test_zero_fit_of_known_tables(tmp_path):
    write_zero_tables(tmp_path, 0.44, 2900.0, 205.0, 1300.0)
    assert model_fit.fit_zero(tmp_path) == pytest.approx({"zero_v": 0.44, "node_ohm": 2900.0, "side_ohm": 205.0, "join_ohm": 1300.0}, rel=1e-6)


def test_zero_fit_refuses_an_open_switch(tmp_path):
    # Switches that never closed leave each output on ngspice's 1e11 ohm shunt.
    write_zero_tables(tmp_path, 0.44, 2900.0, 1e11, 1e11)
    with pytest.raises(WaveError, match="side_ohm|join_ohm"):
        model_fit.fit_zero(tmp_path)


def test_zero_fit_refuses_a_node_off_mid_range(tmp_path):
    write_zero_tables(tmp_path, 0.05, 2900.0, 205.0, 1300.0)
    with pytest.raises(WaveError, match="zero_v"):
        model_fit.fit_zero(tmp_path)


def test_zero_fit_of_garbled_and_missing_tables(tmp_path):
    with pytest.raises(WaveError):
        model_fit.fit_zero(tmp_path)
    shutil.copy(ROOT / "tests/cases/garbled_table.txt", tmp_path / "zero_p.txt")
    shutil.copy(ROOT / "tests/cases/garbled_table.txt", tmp_path / "zero_n.txt")
    with pytest.raises(WaveError):
        model_fit.fit_zero(tmp_path)


@pytest.mark.parametrize("taus", [(8.0, 2.0), (2.0, 8.0)])
def test_zero_settling_waits_for_the_slower_mode(taus):
    # Common mode from 0.25 V away, 50 mV band: ln 5 time constants. Differential from 0.5 V, 0.1 mV: ln 5000.
    time = np.linspace(100, 300, 200001)
    common = 0.45 - 0.25 * np.exp(-np.maximum(time - 110, 0) / taus[0])
    apart = 0.5 * np.exp(-np.maximum(time - 110, 0) / taus[1])
    settling, left, _ = model_fit.zero_settling(time, common + apart / 2, common - apart / 2, 100, 0.45)
    assert settling == pytest.approx(10 + max(taus[0] * np.log(5), taus[1] * np.log(5000)), abs=2e-3)
    assert left == pytest.approx(-0.25 * np.exp(-190 / taus[0]), abs=1e-12)


def test_zero_settling_that_never_ends_fails():
    time = np.linspace(100, 300, 2001)
    with pytest.raises(WaveError):
        model_fit.zero_settling(time, np.full(len(time), 0.46), np.full(len(time), 0.44), 100, 0.45)


def test_model_in_zero_mode_has_the_planned_time_constants(model, tmp_path):
    # The common mode settles through one side switch and twice the node, the differential through a side
    # switch in parallel with half the join, each against the load of model_linear.txt.
    model_fit.model_zero(model, ROOT / "tests/cases/model_linear.txt", tmp_path / "zero.txt", 1.2, 3.3, 0.45)
    load = 1.13e-12
    for case, expected, early, late in (("bottom", load * (400 + 2 * 3000), 10, 30), ("apart", load / (1 / 400 + 2 / 2000), 0.5, 1.5)):
        columns = read(tmp_path / f"zero_{case}.txt", ["outp", "outn"])
        time = columns["time"] * 1e9
        values = (columns["outp"] + columns["outn"]) / 2 - 0.45 if case == "bottom" else columns["outp"] - columns["outn"]
        start = time[np.flatnonzero(np.abs(values - values[0]) > 1e-9)[0] - 1]
        found = (late - early) / np.log(np.interp(start + early, time, values) / np.interp(start + late, time, values))
        assert found == pytest.approx(expected * 1e9, rel=0.02)


def test_model_in_zero_mode_refuses_the_wrong_level(model, tmp_path):
    with pytest.raises(WaveError, match="zero_v"):
        model_fit.model_zero(model, ROOT / "tests/cases/model_linear.txt", tmp_path / "zero.txt", 1.2, 3.3, 0.40)
