"""Zero mode on the whole macro, from the zero_settle bench's wrdata table.

The bench wakes the macro into zero from outputs at 0 V, and asks for zero again after a burst on each path.
Each request for zero is timed from the pin that made it, pd or zero, to the rise of ready, and the outputs are
read at that rise. The table holds the pins sel, zero, pd and ready, the outputs, and the switch overdrives
on_a, on_b and on_z of the macro bench.
"""

import argparse
import sys

from macro import Checks, edges, first_after, requested, segments, sequence_checks, zero_errors
from wave import WaveError, read, run, scale

COLUMNS = ["sel", "zero", "pd", "ready", "outp", "outn", "on_a", "on_b", "on_z"]


def check(columns, args):
    time = scale(columns)
    half = args.vdd / 2
    ready_rises = edges(time, columns["ready"], half, True)
    sleep = edges(time, columns["pd"], half, True)
    if len(sleep) != 1:
        raise WaveError("the bench should set pd once, at its end")
    sleep = sleep[0]
    stretches = segments(time, requested(columns, half))
    zeros = [(float(time[first - 1]), stop) for start, stop, state, first in stretches if state == "z"]
    if len(zeros) < 2:
        raise WaveError("the bench should ask for zero at least twice")

    # Each request for zero, to the rise of ready within it
    settle, common_mode, difference = 0.0, 0.0, 0.0
    for number, (start, stop) in enumerate(zeros, start=1):
        rise = first_after(ready_rises, start)
        if rise > stop:
            print(f"note: ready did not rise within zero request {number}, so its time is the request's length")
            settle = max(settle, stop - start)
            continue
        settle = max(settle, rise - start)
        errors = zero_errors(time, columns, rise)
        common_mode, difference = max(common_mode, errors[0]), max(difference, errors[1])
        print(f"request{number}_settle_ns = {(rise - start) * 1e9:.4f}")
        print(f"request{number}_common_mode_error_mv = {errors[0] * 1e3:.4f}")
        print(f"request{number}_offset_mv = {errors[1] * 1e3:.5f}")
    if not any(first_after(ready_rises, start) <= stop for start, stop in zeros):
        raise WaveError("ready never rose in zero mode")
    print(f"settle_ns = {settle * 1e9:.4f}")
    print(f"common_mode_error_mv = {common_mode * 1e3:.4f}")
    print(f"offset_mv = {difference * 1e3:.5f}")

    # Checkpoints of the sequence
    checks = Checks()
    sequence_checks(checks, time, columns, stretches, sleep, args)
    return checks.report()


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ready-falls-within", type=float, default=1e-9)
    parser.add_argument("--overdrive", type=float, default=0.3, help="gate-source voltage above which a switch counts as on")
    parser.add_argument("--off-within", type=float, default=20e-9)
    args = parser.parse_args(argv)
    return run(lambda: check(read(args.table, COLUMNS), args))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
