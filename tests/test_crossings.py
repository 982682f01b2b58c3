import crossings

ROWS = {"shifter_stress_hv": "level_shifter", "sequencer_checks": "sequencer"}
BENCHES = ["level_shifter", "gate_driver", "sequencer"]


def test_rows_met_missed_and_shown_figures():
    output = "\n".join([
        "level_shifter sf_cold: hv_stress_v=3.41, off_fall_ns=2.1",
        "gate_driver sf_cold: discharge_wait_ns=3.7, shunt_wait_ns=7.9",
        "sequencer sf_cold: checks=229, failures=0",
        "row shifter_stress_hv, missed on the schematic: 3.41 V (at most 3.3) at sf_cold",
        "row sequencer_checks, met on the schematic: 0 (at most 0) at sf_cold",
    ])
    table = crossings.cells(output, "sf_cold", BENCHES, ROWS)
    assert table == {"level_shifter": "fail shifter_stress_hv 3.41",
                     "gate_driver": "discharge_wait_ns=3.7 shunt_wait_ns=7.9",
                     "sequencer": "pass"}


def test_a_run_that_failed_or_printed_nothing_is_an_error():
    output = "\n".join([
        "level_shifter fs_hot: ngspice: Error: timestep too small; see run.log",
        "sequencer fs_hot: checks=229, failures=0",
        "row sequencer_checks, met on the schematic: 0 (at most 0) at fs_hot",
    ])
    table = crossings.cells(output, "fs_hot", BENCHES, ROWS)
    assert table["level_shifter"].startswith("error: ngspice")
    assert table["gate_driver"] == "error: no result"
    assert table["sequencer"] == "pass"


def test_lines_of_another_corner_are_not_taken():
    output = "level_shifter sf_hot: hv_stress_v=3.2\nrow shifter_stress_hv, met on the schematic: 3.2 V (at most 3.3) at sf_hot"
    table = crossings.cells(output, "sf_cold", ["level_shifter"], ROWS)
    assert table["level_shifter"] == "error: no result"


def test_a_row_without_a_verdict_is_an_error():
    output = "level_shifter sf_cold: hv_stress_v=3.2, off_fall_ns=2.1"
    table = crossings.cells(output, "sf_cold", ["level_shifter"], ROWS)
    assert table["level_shifter"] == "error: no verdict on shifter_stress_hv"


def test_the_verdict_of_another_corner_is_not_taken():
    output = "\n".join([
        "level_shifter sf_cold: hv_stress_v=3.41",
        "row shifter_stress_hv, met on the schematic: 3.2 V (at most 3.3) at sf_hot",
    ])
    table = crossings.cells(output, "sf_cold", ["level_shifter"], ROWS)
    assert table["level_shifter"] == "error: no verdict on shifter_stress_hv"
