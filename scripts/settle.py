"""Settling time: from a start time to the last exit of any listed signal from a band around its final value."""

import argparse
import sys

import numpy as np

from wave import WaveError, read, run, scale


def last_exit(time, values, start, band):
    """Time of the last sample outside the band around the final value, from start on."""
    final = values[-1]
    after = time >= start
    outside = np.nonzero(after & (np.abs(values - final) > band))[0]
    if len(outside) == 0:
        raise WaveError("the signal never left its band after the start, so nothing settled")
    index = outside[-1]
    if index + 1 >= len(time) or time[-1] - time[index + 1] < 0.05 * (time[-1] - start):
        raise WaveError("the signal was still outside its band near the end of the run")
    # Interpolate the crossing into the band between the last sample outside and the next one.
    edge = final + np.sign(values[index] - final) * band
    share = (values[index] - edge) / (values[index] - values[index + 1])
    return time[index] + share * (time[index + 1] - time[index]), final


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--band", type=float, default=1e-3)
    parser.add_argument("--signal", action="append", required=True, help="NAME or NAME=EXPECTED volts")
    return run(measure, parser.parse_args(argv))


def measure(args):
    signals = dict(item.split("=", 1) if "=" in item else (item, None) for item in args.signal)
    columns = read(args.table, list(signals))
    time = scale(columns)
    if not time[0] <= args.start < time[-1]:
        raise WaveError(f"the start {args.start:g} s is outside the run")
    latest, offset = args.start, 0.0
    for name, expected in signals.items():
        moment, final = last_exit(time, columns[name.lower()], args.start, args.band)
        latest = max(latest, moment)
        print(f"{name}_final_v = {final:.6f}")
        if expected is not None:
            offset = max(offset, abs(final - float(expected)))
    print(f"settle_ns = {(latest - args.start) * 1e9:.4f}")
    if any(expected is not None for expected in signals.values()):
        print(f"offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
