"""The datasheet's table of electrical characteristics, from one signoff run of signoff/abemux.toml.

Minimum and maximum are over every corner and mismatch sample of a row; typical is the tt value, or the mean
of the tt samples for a row with mismatch. A row or figure missing from the run stops the table.
"""

import argparse
import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ron  # noqa: E402
from wave import WaveError, read, run, scale  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")

# Row or figure, parameter, conditions, unit, limit, netlist
CHARACTERISTICS = [
    ("ron:ohm", "Series Ron of a side at 0.45 V", "100 uA forced both ways", "ohm", "", "extracted"),
    ("ron_flatness", "Ron change over 0.2 to 0.7 V", "against the 0.45 V value", "%", "at most 10", "extracted"),
    ("switch_vgs", "Largest series switch Vgs", "0.2 to 0.7 V", "V", "at most 1.25", "extracted"),
    ("bandwidth", "Bandwidth, -3 dB", "50 ohm source, 1 pF each side, each path, inputs at 0.2, 0.45 and 0.7 V", "MHz",
     "at least 800", "extracted"),
    ("model:model_bandwidth_mhz", "Bandwidth of the model", "fitted at the same corner", "MHz", "at least 800",
     "model"),
    ("model_bandwidth", "Model bandwidth against the transistors'", "same corner", "%", "at most 10", "model"),
    ("sfdr", "SFDR", "100 MHz, 0.8 Vpp differential at 0.45 V, 8 mismatch samples", "dBc", "at least 60", "extracted"),
    ("sfdr_low", "SFDR", "the same at a 0.40 V common mode", "dBc", "at least 60", "extracted"),
    ("sfdr_high", "SFDR", "the same at a 0.50 V common mode", "dBc", "at least 60", "extracted"),
    ("isolation", "Isolation", "500 MHz, selected input at DC, each path", "dB", "at least 45", "extracted"),
    ("isolation_single", "Isolation, one unselected side driven", "500 MHz", "dB", "at least 45", "extracted"),
    ("gate_tracking", "Gate tracking loss", "100 MHz, against the input", "%", "at most 8", "extracted"),
    ("gate_tracking_dynamic", "Gate tracking loss", "100 MHz, against the 1 MHz transfer", "%", "at most 8",
     "extracted"),
    ("selected_input_current", "Stack current into the selected sensor", "0.2 to 0.7 V, 8 mismatch samples", "uA",
     "at most 5", "extracted"),
    ("wakeup", "Wake-up to 1 mV", "from the release of pd 0.1 ns after a clock edge, sequencer acting", "ns",
     "at most 100", "extracted"),
    ("wakeup_offset", "Settled output against its source", "after wake-up", "mV", "at most 1", "extracted"),
    ("ready_settled", "Output against its source at ready's rising edge", "wake-up and every changeover", "mV",
     "at most 1", "extracted"),
    ("deselect_current", "Peak current out of a deselected sensor", "each turn-off and power-down", "mA",
     "at most 0.3", "extracted"),
    ("active_power", "Active power, both rails", "tt, clock running", "mW", "at most 1.6", "extracted"),
    ("powerdown_current", "Power-down current, both rails", "fast_hot, highest supplies, clock stopped", "uA",
     "at most 2", "extracted"),
    ("zero_common_mode", "Zero mode, common mode from 0.45 V", "zero block with its loads, 8 mismatch samples", "mV",
     "at most 50", "schematic"),
    ("zero_offset", "Zero mode, differential output", "zero block with its loads, 8 mismatch samples", "mV",
     "at most 0.1", "schematic"),
    ("zero_settle", "Zero request to ready",
     "pd and zero just after a clock edge, from outputs at 0 V and after a burst on B at 0.2 and 0.3 V", "ns",
     "at most 100", "extracted"),
    ("zero_ready_common_mode", "Common mode from 0.45 V at ready", "zero mode, same runs", "mV", "at most 50",
     "extracted"),
    ("zero_ready_offset", "Differential output at ready", "zero mode, same runs", "mV", "at most 0.1", "extracted"),
    ("zero_isolation", "Isolation in zero mode", "500 MHz, both pairs in antiphase and each side alone", "dB",
     "at least 45", "extracted"),
    ("device_stress_hv", "Largest sg13_hv terminal voltage", "over the macro bench", "V", "at most 3.3", "extracted"),
    ("device_stress_lv", "Largest sg13_lv terminal voltage", "switches and replicas aside", "V", "at most 1.5",
     "extracted"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def row_values(table, name):
    """{place: [values]} of one row in values.csv, where place is a corner or 'corner sample N'. A bench that
    prints a figure twice, once for each path, gives a place two values."""
    found = {}
    for entry in table:
        if entry["row"] == name:
            try:
                found.setdefault(entry["where"], []).append(float(entry["value"]))
            except ValueError:
                raise WaveError(f"row {name} at {entry['where']}: {entry['value']!r} is not a number") from None
    if not found:
        raise WaveError(f"the run holds no row {name}")
    return found


def read_values(path):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise WaveError(f"{path}: not a signoff values table")
    return table


def ron_values(folder):
    """Ron at 0.45 V of every side at every corner, from the ron bench's nominal runs."""
    found = {}
    for corner in CORNERS:
        bench = os.path.join(folder, "spec", "ron", corner)
        plus, minus = read(os.path.join(bench, "plus.txt")), read(os.path.join(bench, "minus.txt"))
        for side in ron.sides(plus):
            ohms = ron.resistance(plus, minus, side, 100e-6)
            found.setdefault(corner, []).append(float(np.interp(0.45, scale(plus), ohms)))
    return found


def bench_figures(folder, bench, figure):
    """A figure that a command bench printed at every corner, from its logs."""
    found = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", bench, corner, "command.log")
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise WaveError(f"{path}: {error.strerror}") from None
        values = [match.group(2) for match in map(FIGURE.match, lines) if match and match.group(1) == figure]
        if len(values) != 1:
            raise WaveError(f"{path}: {len(values)} lines print {figure}, not one")
        try:
            found[corner] = [float(values[0])]
        except ValueError:
            raise WaveError(f"{path}: {figure} = {values[0]!r} is not a number") from None
    return found


def summary(values):
    """Least, typical and greatest. Typical is the mean of the tt values, its samples or its paths."""
    every = [value for place in values.values() for value in place]
    typical = [value for place, found in values.items() if place == "tt" or place.startswith("tt ") for value in found]
    return min(every), (float(np.mean(typical)) if typical else None), max(every)


def number(value):
    if value is None:
        return ""
    magnitude = abs(value)
    digits = 3 if magnitude < 10 else 1 if magnitude < 1000 else 0
    return f"{value:.{digits}f}"


def table_lines(folder, values_path):
    table = read_values(values_path)
    lines = []
    for key, parameter, conditions, unit, limit, netlist in CHARACTERISTICS:
        if key == "ron:ohm":
            values = ron_values(folder)
        elif ":" in key:
            bench, figure = key.split(":")
            values = bench_figures(folder, bench, figure)
        else:
            values = row_values(table, key)
        least, typical, greatest = summary(values)
        lines.append([parameter, conditions, number(least), number(typical), number(greatest), unit, limit, netlist])
    return lines


def render(lines, source):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Netlist"]
    out = [f".. Generated by scripts/datasheet_table.py from {source}. Do not edit by hand.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + lines:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(out) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="signoff's run folder of signoff/abemux.toml, e.g. build/signoff/abemux")
    parser.add_argument("output")
    parser.add_argument("--source", required=True, help="words naming the run and revision")
    return run(write, parser.parse_args(argv))


def write(args):
    text = render(table_lines(args.run, os.path.join(args.run, "spec", "values.csv")), args.source)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
