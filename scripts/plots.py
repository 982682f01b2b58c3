"""Figures for the documents, one subcommand each."""

import argparse
import os
import sys

from matplotlib.figure import Figure
import numpy as np

import datasheet_table
import ron
import sfdr_sweep
from wave import WaveError, read, scale

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange"}

# The wake-up bench releases pd at this time.
PD_RELEASE = 105.1e-9


def sfdr(table, picture):
    """SFDR in dBc against frequency, one curve a corner and common mode, with the specification's 60 dBc at
    100 MHz marked."""
    rows = sfdr_sweep.read_table(table)
    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.subplots()
    centres = sorted({row[1] for row in rows})
    styles = dict(zip(centres, ("--", "-", ":", "-.")))
    for corner in dict.fromkeys(row[0] for row in rows):
        for centre in centres:
            chosen = [row for row in rows if row[0] == corner and row[1] == centre]
            points = sorted((row[2], row[3]) for row in chosen if row[3] is not None)
            if points:
                axes.plot(*zip(*points), marker="o", markersize=3, linestyle=styles.get(centre, "-"),
                          color=COLOURS.get(corner), label=f"{corner}, {centre:.2f} V")
            failed = [row[2] for row in chosen if row[3] is None]
            if failed:
                axes.plot(failed, [sfdr_sweep.SPEC_DBC - 5] * len(failed), "x", color="red", label=f"{corner}, {centre:.2f} V, failed")
    axes.plot([sfdr_sweep.SPEC_MHZ], [sfdr_sweep.SPEC_DBC], marker="v", markersize=12, color="black", linestyle="none",
              label=f"specification: {sfdr_sweep.SPEC_DBC} dBc at {sfdr_sweep.SPEC_MHZ} MHz")
    axes.axhline(sfdr_sweep.SPEC_DBC, color="black", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlabel("Tone frequency (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title("Model SFDR, 0.8 Vpp differential, around each common mode")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(picture)


def bench_table(run, bench, corner, table, names=()):
    return read(os.path.join(run, "spec", bench, corner, table), names)


def label(figure, words):
    figure.text(0.99, 0.005, words, ha="right", va="bottom", fontsize=7, color="grey")


def ron_curves(run, picture, words):
    """Series Ron of each side against the input level, from the ron bench's two tables at each corner."""
    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.subplots()
    for corner in CORNERS:
        plus = bench_table(run, "ron", corner, "plus.txt")
        minus = bench_table(run, "ron", corner, "minus.txt")
        for number, side in enumerate(ron.sides(plus)):
            ohms = ron.resistance(plus, minus, side, 100e-6)
            axes.plot(scale(plus), ohms, color=COLOURS[corner], linewidth=1, label=corner if number == 0 else None)
    axes.set_xlabel("Input level (V)")
    axes.set_ylabel("Series Ron of a side (ohm)")
    axes.set_title("Series on-resistance of each of the four sides")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    label(figure, words)
    figure.tight_layout()
    figure.savefig(picture)


def response(run, picture, words):
    """Differential gain of both paths against frequency, relative to 1 MHz, at each corner."""
    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.subplots()
    for corner in CORNERS:
        columns = bench_table(run, "bandwidth", corner, "response.txt", ["gain_a", "gain_b"])
        frequency = scale(columns)
        for number, path in enumerate(("gain_a", "gain_b")):
            gain = columns[path] - np.interp(1e6, frequency, columns[path])
            axes.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1, label=corner if number == 0 else None)
    axes.axhline(-3, color="grey", linestyle=":", linewidth=1)
    axes.axvline(800e6, color="grey", linestyle="--", linewidth=1, label="specification: at least 800 MHz")
    axes.set_xlim(10e6, 20e9)
    axes.set_ylim(-20, 2)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain relative to 1 MHz (dB)")
    axes.set_title("Frequency response of both paths, 50 ohm source, 1 pF each side")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    label(figure, words)
    figure.tight_layout()
    figure.savefig(picture)


def wakeup(run, picture, words):
    """Differential output from the release of pd at each corner."""
    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.subplots()
    for corner in CORNERS:
        columns = bench_table(run, "wakeup", corner, "wake.txt", ["outp", "outn"])
        time = (scale(columns) - PD_RELEASE) * 1e9
        axes.plot(time, columns["outp"] - columns["outn"], color=COLOURS[corner], linewidth=1, label=corner)
    axes.axvline(100, color="grey", linestyle="--", linewidth=1, label="specification: at most 100 ns")
    axes.set_xlim(-10, 150)
    axes.set_xlabel("Time from the release of pd (ns)")
    axes.set_ylabel("outp - outn (V), 0.5 V at the inputs")
    axes.set_title("Wake-up with the sequencer acting")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    label(figure, words)
    figure.tight_layout()
    figure.savefig(picture)


def signal_rows(figure, time, rows):
    """One thin strip a control signal, then the axes of the analog traces below them."""
    grid = figure.add_gridspec(len(rows) + 1, 1, height_ratios=[1] * len(rows) + [3], hspace=0.15)
    for number, (name, values) in enumerate(rows):
        axes = figure.add_subplot(grid[number])
        axes.plot(time, values, color="black", linewidth=1)
        axes.set_ylabel(name, rotation=0, ha="right", va="center")
        axes.set_yticks([])
        axes.set_xticklabels([])
        axes.set_xlim(time[0], time[-1])
    return figure.add_subplot(grid[-1])


def timing(run, picture, words):
    """The macro bench at tt as a timing diagram."""
    columns = bench_table(run, "macro", "tt", "macro.txt", ["pd", "sel", "zero", "ready", "outp", "outn", "on_a", "on_b", "on_z"])
    time = scale(columns) * 1e9
    rows = [("pd", columns["pd"]), ("sel", columns["sel"]), ("zero", columns["zero"]), ("ready", columns["ready"]),
            ("A gate", columns["on_a"]), ("B gate", columns["on_b"]), ("zero switch", columns["on_z"])]
    figure = Figure(figsize=(8, 6), dpi=100)
    axes = signal_rows(figure, time, rows)
    axes.plot(time, columns["outp"] - columns["outn"], color="black", linewidth=1)
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("outp - outn (V)")
    axes.grid(True, alpha=0.3)
    figure.suptitle("Macro bench at tt: wake-up on B, changeover to A, zero, B, a tone on B, power-down")
    label(figure, words)
    figure.savefig(picture)


def calibration(run, picture, words):
    """The zero_settle bench at tt as a timing diagram: zero from outputs at 0 V, a burst, then zero again."""
    columns = bench_table(run, "zero_settle", "tt", "zero.txt", ["pd", "sel", "zero", "ready", "outp", "outn", "on_a", "on_b", "on_z"])
    time = scale(columns) * 1e9
    rows = [("pd", columns["pd"]), ("zero", columns["zero"]), ("ready", columns["ready"]), ("B gate", columns["on_b"]),
            ("zero switch", columns["on_z"])]
    figure = Figure(figsize=(8, 6), dpi=100)
    axes = signal_rows(figure, time, rows)
    axes.plot(time, columns["outp"], color="tab:red", linewidth=1, label="outp")
    axes.plot(time, columns["outn"], color="tab:blue", linewidth=1, label="outn")
    axes.axhspan(0.40, 0.50, color="grey", alpha=0.2, label="zero band, 0.45 V within 50 mV")
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Output (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="center left")
    figure.suptitle("zero_settle bench at tt, sel high: zero from 0 V, a burst on B (0.2/0.3 V), zero, pd")
    label(figure, words)
    figure.savefig(picture)


# The sfdr bench's three records and the rows that judge them
COMMON_MODE_ROWS = (("sfdr_low", 0.40), ("sfdr", 0.45), ("sfdr_high", 0.50))


def common_mode_points(table):
    """{corner: [(common mode, lowest SFDR over its samples)]} from a signoff values table."""
    points = {}
    for corner in CORNERS:
        for name, centre in COMMON_MODE_ROWS:
            values = [value for where, found in datasheet_table.row_values(table, name).items()
                      if where.split()[0] == corner for value in found]
            if not values:
                raise WaveError(f"row {name} has no value at {corner}")
            points.setdefault(corner, []).append((centre, min(values)))
    return points


def common_mode(run, picture, words):
    """The worst mismatch sample's SFDR at 100 MHz against the tone's common mode, one curve a corner."""
    points = common_mode_points(datasheet_table.read_values(os.path.join(run, "spec", "values.csv")))
    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.subplots()
    for corner in CORNERS:
        axes.plot(*zip(*points[corner]), marker="o", color=COLOURS[corner], label=corner)
    axes.axhline(60, color="grey", linestyle="--", linewidth=1, label="specification: at least 60 dBc")
    axes.set_xticks([centre for _, centre in COMMON_MODE_ROWS])
    axes.set_xlabel("Common mode of the tone (V)")
    axes.set_ylabel("SFDR, worst of 8 samples (dBc)")
    axes.set_title("SFDR at 100 MHz, 0.8 Vpp differential, against the common mode")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    label(figure, words)
    figure.tight_layout()
    figure.savefig(picture)


DATASHEET = {"ron": ron_curves, "response": response, "common_mode": common_mode, "wakeup": wakeup, "timing": timing,
             "calibration": calibration}


def main(argv):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("sfdr", help="the model's SFDR sweep")
    sweep.add_argument("table")
    sweep.add_argument("picture")
    sheet = commands.add_parser("datasheet", help="the datasheet's curves from one signoff run of signoff/abemux.toml")
    sheet.add_argument("run", help="the run folder, e.g. build/signoff/abemux")
    sheet.add_argument("folder", help="where the pictures go, as datasheet_NAME.png")
    sheet.add_argument("--label", required=True, help="words naming the netlist, run and revision")
    args = parser.parse_args(argv)
    try:
        if args.command == "sfdr":
            sfdr(args.table, args.picture)
        else:
            for name, plot in DATASHEET.items():
                plot(args.run, os.path.join(args.folder, f"datasheet_{name}.png"), args.label)
    except WaveError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
