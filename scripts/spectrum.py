"""SFDR of a differential tone from transient records, and the single-ended HD2 of its first side."""

import argparse
import sys

import numpy as np

from wave import WaveError, read, run, scale


def record(time, values, start, period, periods):
    """Samples of whole periods from start, on the file's own uniform grid."""
    step = np.median(np.diff(time))
    count = int(round(periods * period / step))
    if abs(count * step - periods * period) > 1e-3 * step:
        raise WaveError(f"the sample step {step:g} s does not divide {periods} periods")
    first = int(np.searchsorted(time, start - step / 2))
    if first + count > len(time):
        raise WaveError(f"the run ends before {periods} periods from {start:g} s")
    if np.max(np.abs(np.diff(time[first:first + count + 1]) - step)) > 1e-3 * step:
        raise WaveError("the samples are not evenly spaced; linearize the run first")
    return values[first:first + count], step


def tones(samples):
    """One-sided amplitude of each bin."""
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[1:] *= 2
    return spectrum


def sfdr(samples, step, frequency, top):
    """Fundamental over the largest spur from twice the bin spacing up to top, DC excluded. Returns dBc."""
    spectrum = tones(samples)
    spacing = 1 / (len(samples) * step)
    fundamental = int(round(frequency / spacing))
    if abs(fundamental * spacing - frequency) > 1e-6 * frequency:
        raise WaveError("the record holds no whole number of periods of the tone")
    last = min(int(top / spacing), len(spectrum) - 1)
    spurs = [bin for bin in range(2, last + 1) if bin != fundamental]
    worst = max(spectrum[spurs])
    return 20 * np.log10(spectrum[fundamental] / max(worst, 1e-30))


def harmonic(samples, step, frequency, order):
    """The order-th harmonic below the fundamental, dBc."""
    spectrum = tones(samples)
    fundamental = int(round(frequency * len(samples) * step))
    return 20 * np.log10(spectrum[fundamental] / max(spectrum[order * fundamental], 1e-30))


def settling(samples, periods):
    """Largest change between the record's first and last period."""
    length = len(samples) // periods
    return np.max(np.abs(samples[:length] - samples[-length:]))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--positive", default="outp")
    parser.add_argument("--negative", default="outn")
    parser.add_argument("--frequency", type=float, default=100e6)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    parser.add_argument("--top", type=float, default=1.6e9)
    parser.add_argument("--settled", type=float, default=5e-5, help="largest change between the first and last period, volts")
    parser.add_argument("--record", action="append", default=[], type=named_start, metavar="NAME=START",
                        help="a further record of the same length from START, printed with NAME in its figures")
    return run(measure, parser.parse_args(argv))


def named_start(text):
    name, equals, start = text.partition("=")
    if not equals or not name.isidentifier():
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=START")
    return name, float(start)


def measure(args):
    columns = read(args.table, [args.positive, args.negative])
    time = scale(columns)
    names = [name for name, _ in args.record]
    if len(set(names)) != len(names):
        raise WaveError("two records have the same name")
    for name, start in [("", args.start), *args.record]:
        suffix = f"_{name}" if name else ""
        positive, step = record(time, columns[args.positive.lower()], start, 1 / args.frequency, args.periods)
        negative, _ = record(time, columns[args.negative.lower()], start, 1 / args.frequency, args.periods)
        difference = positive - negative
        drift = settling(difference, args.periods)
        print(f"drift{suffix}_mv = {drift * 1e3:.4f}")
        if drift > args.settled:
            raise WaveError(f"the output still moves by {drift * 1e3:.3f} mV from the first period to the last "
                            f"of the record from {start:g} s; start later")
        print(f"sfdr{suffix}_dbc = {sfdr(difference, step, args.frequency, args.top):.3f}")
        print(f"hd2_single{suffix}_dbc = {harmonic(positive, step, args.frequency, 2):.3f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
