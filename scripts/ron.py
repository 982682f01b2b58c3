"""Series on-resistance over the input range, from two DC solutions with opposite currents forced at the output.

Each side X of the table has the columns pin_X (the macro's input pin), out_X, src_X (current delivered by
the 50 ohm source into the pin) and any number of vgs*_X (gate-source voltage of a series switch).
"""

import argparse
import sys

import numpy as np

from wave import WaveError, read, run, scale


def sides(columns):
    found = sorted(name[4:] for name in columns if name.startswith("pin_"))
    if not found:
        raise WaveError("no column pin_X names a side")
    for side in found:
        for kind in ("out", "src"):
            if f"{kind}_{side}" not in columns:
                raise WaveError(f"side {side} has no column {kind}_{side}")
    return found


def resistance(plus, minus, side, current):
    """Ohms at each sweep point. With the current forced into the output, pin minus out is -I Ron plus offsets."""
    drop_plus = plus[f"pin_{side}"] - plus[f"out_{side}"]
    drop_minus = minus[f"pin_{side}"] - minus[f"out_{side}"]
    return (drop_minus - drop_plus) / (2 * current)


def flatness(sweep, ohms, centre):
    """Largest deviation from the value at centre, in percent."""
    if not sweep[0] <= centre <= sweep[-1]:
        raise WaveError(f"the sweep does not reach {centre} V")
    reference = np.interp(centre, sweep, ohms)
    if reference <= 0:
        raise WaveError(f"Ron at {centre} V is {reference:g} ohm, not positive: the forced current has the wrong sign")
    return 100 * np.max(np.abs(ohms / reference - 1)), reference


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("plus", help="table with the current forced into the output")
    parser.add_argument("minus", help="table with the current drawn from the output")
    parser.add_argument("--current", type=float, default=100e-6)
    parser.add_argument("--centre", type=float, default=0.45)
    return run(measure, parser.parse_args(argv))


def measure(args):
    plus, minus = read(args.plus), read(args.minus)
    sweep = scale(plus)
    if len(sweep) != len(scale(minus)) or np.any(np.abs(sweep - scale(minus)) > 1e-9):
        raise WaveError("the two tables are not swept over the same points")
    if list(plus) != list(minus):
        raise WaveError("the two tables have different columns")
    worst, stack, gate = 0.0, 0.0, -np.inf
    for side in sides(plus):
        percent, reference = flatness(sweep, resistance(plus, minus, side, args.current), args.centre)
        print(f"ron_{side}_ohm = {reference:.4f}")
        worst = max(worst, percent)
        # The forced currents cancel in the mean, which leaves the stacks' own current into the sensor.
        stack = max(stack, np.max(np.abs(plus[f"src_{side}"] + minus[f"src_{side}"]) / 2))
        for name in (name for name in plus if name.startswith("vgs") and name.endswith(f"_{side}")):
            gate = max(gate, np.max(plus[name]), np.max(minus[name]))
    if gate == -np.inf:
        raise WaveError("no column vgs*_X gives a switch's gate-source voltage")
    print(f"flatness_pct = {worst:.4f}")
    print(f"vgs_max_v = {gate:.4f}")
    print(f"input_current_ua = {stack * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
