import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, write_table
import ron

SWEEP = np.linspace(0.2, 0.7, 51)


def values(printed):
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines() if " = " in line)}


def tables(tmp_path, ohms_by_side, current=100e-6, stack=0.0):
    """Tables of an ideal side with the given Ron(v), a 50 ohm source and stack current into the pin."""
    for name, sign in (("plus", 1), ("minus", -1)):
        names, columns = ["v-sweep"], [SWEEP]
        for side, ohms in ohms_by_side.items():
            source = -sign * current + stack
            pin = SWEEP - 50 * source
            names += [f"pin_{side}", f"out_{side}", f"src_{side}", f"vgs1_{side}"]
            columns += [pin, pin + sign * current * ohms(SWEEP), source + 0 * SWEEP, 0.9 + 0.1 * SWEEP]
        write_table(tmp_path / f"{name}.txt", names, columns)
    return str(tmp_path / "plus.txt"), str(tmp_path / "minus.txt")


def test_known_resistor_with_injected_current(tmp_path, capsys):
    # Two 20 ohm halves with 2 uA injected at the midpoint read 40 ohm within 1%, and the 2 uA shows.
    shutil.copy(ROOT / "tests/cases/ron_resistor.spice", tmp_path)
    done = subprocess.run(["ngspice", "-b", "ron_resistor.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert ron.main([str(tmp_path / "plus.txt"), str(tmp_path / "minus.txt")]) == 0
    found = values(capsys.readouterr().out)
    assert found["ron_p_ohm"] == pytest.approx(40, rel=0.01)
    assert found["flatness_pct"] < 0.1
    assert found["input_current_ua"] == pytest.approx(2.0, rel=0.01)
    assert found["vgs_max_v"] == pytest.approx(1.1)


def test_known_slope(tmp_path, capsys):
    # 40 ohm at 0.45 V rising 10% over the 0.25 V to either end.
    plus, minus = tables(tmp_path, {"p": lambda v: 40 * (1 + 0.4 * (v - 0.45))})
    assert ron.main([plus, minus]) == 0
    found = values(capsys.readouterr().out)
    assert found["ron_p_ohm"] == pytest.approx(40, rel=1e-4)
    assert found["flatness_pct"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_side_in_either_order(tmp_path, capsys, order):
    flat, steep = order
    plus, minus = tables(tmp_path, {flat: lambda v: 40 * (1 + 0.12 * (v - 0.45)), steep: lambda v: 30 * (1 - 0.28 * (v - 0.45))},
                         stack=-3e-6)
    assert ron.main([plus, minus]) == 0
    found = values(capsys.readouterr().out)
    assert found["flatness_pct"] == pytest.approx(7, rel=1e-3)
    assert found[f"ron_{steep}_ohm"] == pytest.approx(30, rel=1e-4)
    assert found["input_current_ua"] == pytest.approx(3, rel=1e-3)


def test_swapped_tables_fail(tmp_path, capsys):
    plus, minus = tables(tmp_path, {"p": lambda v: 40 + 0 * v})
    assert ron.main([minus, plus]) != 0
    assert "wrong sign" in capsys.readouterr().out


def test_missing_column_and_garbled_tables_fail(tmp_path, capsys):
    write_table(tmp_path / "bare.txt", ["v-sweep", "pin_p", "out_p"], [SWEEP, SWEEP, SWEEP])
    assert ron.main([str(tmp_path / "bare.txt"), str(tmp_path / "bare.txt")]) != 0
    assert ron.main(["tests/cases/garbled_table.txt", "tests/cases/garbled_table.txt"]) != 0
    assert ron.main(["tests/cases/no_such_table.txt", "tests/cases/no_such_table.txt"]) != 0
