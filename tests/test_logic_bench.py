from pathlib import Path

import pytest

import logic_bench

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_known_logs():
    assert logic_bench.figure(log("logic_bench_known.log"), "failures") == 3
    assert logic_bench.figure(log("logic_reset_known.log"), "unknown_outputs") == 2


def test_figure_of_the_other_bench_is_missing():
    with pytest.raises(logic_bench.BenchError, match="no line"):
        logic_bench.figure(log("logic_reset_known.log"), "failures")


@pytest.mark.parametrize("case, message", [
    ("logic_bench_no_figure.log", "no line"),
    ("logic_bench_garbled.log", "unread line"),
    ("logic_bench_twice.log", "expected one"),
])
def test_unusable_log_fails(case, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.figure(log(case), "failures")


def test_corners_without_tt_fail(tmp_path, capsys):
    code = logic_bench.main(["--corners", str(CASES / "logic_corners_without_tt"), "--out", str(tmp_path)])
    assert code == 1
    assert "no tt.txt" in capsys.readouterr().out
    assert not list(tmp_path.iterdir())
