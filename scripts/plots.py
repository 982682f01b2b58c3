"""Figures for the documents, one subcommand each."""

import argparse
import sys

from matplotlib.figure import Figure

import sfdr_sweep
from wave import WaveError


def sfdr(table, picture):
    """SFDR in dBc against frequency, one curve a corner, with the specification's 60 dBc at 100 MHz marked."""
    rows = sfdr_sweep.read_table(table)
    figure = Figure(figsize=(8, 5), dpi=100)
    axes = figure.subplots()
    for corner in dict.fromkeys(row[0] for row in rows):
        points = sorted((row[1], row[2]) for row in rows if row[0] == corner and row[2] is not None)
        if points:
            axes.plot(*zip(*points), marker="o", label=corner)
        failed = [row[1] for row in rows if row[0] == corner and row[2] is None]
        if failed:
            axes.plot(failed, [sfdr_sweep.SPEC_DBC - 5] * len(failed), "x", color="red", label=f"{corner}, failed")
    axes.plot([sfdr_sweep.SPEC_MHZ], [sfdr_sweep.SPEC_DBC], marker="v", markersize=12, color="black", linestyle="none",
              label=f"specification: {sfdr_sweep.SPEC_DBC} dBc at {sfdr_sweep.SPEC_MHZ} MHz")
    axes.axhline(sfdr_sweep.SPEC_DBC, color="black", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlabel("Tone frequency (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title("Model SFDR, 0.8 Vpp differential")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def main(argv):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("sfdr", help="the model's SFDR sweep")
    sweep.add_argument("table")
    sweep.add_argument("picture")
    args = parser.parse_args(argv)
    try:
        sfdr(args.table, args.picture)
    except WaveError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
