import re
import subprocess

import pytest

from conftest import ROOT
import stress

DECK = str(ROOT / "tests/cases/stress_deck.spice")


def test_flattening_and_exemption():
    found = stress.devices(DECK, ["pair:xswitch"])
    assert [(family, name, pins) for family, name, pins in found] == [
        ("hv", "xcell.xhigh", ["top", "mid", "0"]),
        ("lv", "xcell.xlow", ["mid", "0", "0"])]


def test_known_stress_in_ngspice(tmp_path, capsys):
    # The hv device sees the 3.5 V pulse from drain to source, the lv one 1.25 V; the exempt switch would read 3.5 V.
    deck = tmp_path / "deck.spice"
    deck.write_text(open(DECK).read())
    assert stress.main([str(deck), str(tmp_path / "stress_save.spice"), str(tmp_path / "stress_measure.spice"),
                        "--exempt", "pair:xswitch"]) == 0
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(values["stress_hv_v"]) == pytest.approx(3.5, abs=1e-3)
    assert float(values["stress_lv_v"]) == pytest.approx(1.25, abs=1e-3)


def test_switch_counts_when_not_exempt(tmp_path):
    assert stress.main([DECK, str(tmp_path / "s.spice"), str(tmp_path / "m.spice")]) == 0
    assert len(stress.devices(DECK, [])) == 3
    assert "v(mid) - v(top)" in (tmp_path / "m.spice").read_text()


def test_missing_deck_and_port_mismatch_fail(tmp_path, capsys):
    assert stress.main([str(tmp_path / "none.spice"), str(tmp_path / "s"), str(tmp_path / "m")]) != 0
    broken = tmp_path / "broken.spice"
    broken.write_text(open(DECK).read().replace("xcell top mid 0 pair", "xcell top mid pair"))
    assert stress.main([str(broken), str(tmp_path / "s"), str(tmp_path / "m")]) != 0
    assert "ports" in capsys.readouterr().out


NESTED = str(ROOT / "tests/cases/stress_nested.spice")


def test_nets_below_a_drawn_subcircuit_take_extracted_names():
    schematic = stress.devices(NESTED, [])
    drawn = stress.devices(NESTED, [], ["block"])
    assert [pins for _, _, pins in schematic] == [["top", "top", "xcell.xleg.inner"], ["xcell.xleg.inner"] * 2 + ["0"]]
    assert [pins for _, _, pins in drawn] == [["top", "top", "xcell.xleg_inner"], ["xcell.xleg_inner"] * 2 + ["0"]]


def test_unknown_drawn_subcircuit_fails(tmp_path, capsys):
    assert stress.main([NESTED, str(tmp_path / "s"), str(tmp_path / "m"), "--drawn", "missing_block"]) != 0
    assert "no subcircuit" in capsys.readouterr().out
