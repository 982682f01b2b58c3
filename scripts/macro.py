"""Checkpoints of the whole-macro bench, from its wrdata table.

The table holds the pins sel, pd and ready, the outputs outp and outn, the sources behind the 50 ohm
resistors (src_ap, src_an, src_bp, src_bn), the currents into the input pins (in_ap, in_an, in_bp, in_bn)
and the gate overdrive of one series switch of each path (on_a, on_b). Events are found from the pins
themselves, so the deck's timeline is stated once.
"""

import argparse
import sys

import numpy as np

from wave import WaveError, read, run, scale

COLUMNS = ["sel", "pd", "ready", "outp", "outn", "src_ap", "src_an", "src_bp", "src_bn",
           "in_ap", "in_an", "in_bp", "in_bn", "on_a", "on_b"]


def edges(time, values, level, rising):
    """Times at which values cross level, rising or falling."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def window(time, start, stop):
    chosen = (time >= start) & (time <= stop)
    if not np.any(chosen):
        raise WaveError(f"no sample between {start:g} and {stop:g} s")
    return chosen


class Checks:
    def __init__(self):
        self.results = []

    def add(self, name, value, passed, unit):
        self.results.append((name, value, passed, unit))

    def report(self):
        for name, value, passed, unit in self.results:
            print(f"{name}_{unit} = {value:.4f}")
            if not passed:
                print(f"missed: {name} ({value:.4f} {unit})")
        failures = sum(not passed for _, _, passed, _ in self.results)
        print(f"failures = {failures}")
        return failures


def check(columns, args):
    time, vdd = scale(columns), args.vdd
    sel, pd, ready = columns["sel"], columns["pd"], columns["ready"]
    half = vdd / 2
    checks = Checks()

    wake = edges(time, pd, half, False)
    sleep = edges(time, pd, half, True)
    sel_falls, sel_rises = edges(time, sel, half, False), edges(time, sel, half, True)
    if len(wake) != 1 or len(sleep) != 1 or len(sel_falls) < 1 or len(sel_falls) != len(sel_rises):
        raise WaveError("the bench should release pd once, lower and raise sel as often, and set pd once")
    wake, sleep, select_a, select_b = wake[0], sleep[0], sel_falls[0], sel_rises[-1]
    if not wake < select_a < select_b < sleep or at(time, sel, wake) < half:
        raise WaveError("the events are out of order: wake with sel high, select A, select B, power down")
    # Between selecting A and selecting B, sel may pulse high and back, each pulse a rise then a fall.
    pulses = list(zip(sel_rises[:-1], sel_falls[1:]))
    if any(not select_a < rise < fall < select_b or fall - rise > args.pulse_longest for rise, fall in pulses):
        raise WaveError("sel pulses high only briefly, and only between selecting A and selecting B")
    ready_rises, ready_falls = edges(time, ready, half, True), edges(time, ready, half, False)

    def first_after(moments, start):
        later = moments[moments > start]
        return later[0] if len(later) else np.inf

    def tracking(start, path):
        """Largest difference of either output from its source, at start."""
        return max(abs(at(time, columns[f"out{side}"], start) - at(time, columns[f"src_{path}{side}"], start)) for side in "pn")

    # Wake with sel high: B comes up, and A's sensor sees no stack current.
    # Each pulse that a clock edge caught restarts A, so A is timed from the end of the last pulse.
    for name, start, path in (("wake", wake, "b"), ("select_a", sel_falls[-1], "a"), ("select_b", select_b, "b")):
        rise = first_after(ready_rises, start)
        checks.add(f"{name}_ready", (min(rise, time[-1]) - start) * 1e9, rise - start <= args.ready_within, "ns")
        # Without ready, the output is compared where it should have settled.
        moment = min(rise, start + args.ready_within) + args.settle
        checks.add(f"{name}_output", tracking(moment, path) * 1e3, tracking(moment, path) <= args.band, "mv")

    # ready falls as soon as the sel pin asks for the other path, and at no other time than a change of sel or
    # the rise of pd.
    requests = np.sort(np.concatenate([sel_falls, sel_rises, [sleep]]))
    for name, start in (("select_a", select_a), ("select_b", select_b), ("sleep", sleep)):
        fall = first_after(ready_falls, start)
        checks.add(f"{name}_ready_fall", (min(fall, time[-1]) - start) * 1e9, fall - start <= args.ready_falls_within, "ns")
    unasked = [fall for fall in ready_falls if not np.any((requests <= fall) & (fall - requests <= args.ready_falls_within))]
    checks.add("ready_held", len(unasked), not unasked, "falls")

    # Tone on B.
    tone = window(time, args.tone_from, args.tone_to)
    ratio = np.ptp((columns["outp"] - columns["outn"])[tone]) / np.ptp((columns["src_bp"] - columns["src_bn"])[tone])
    checks.add("tone_gain", ratio, args.gain_low <= ratio <= 1.0, "ratio")

    # Unselected inputs, while ready stands for the path that is on.
    on_a, on_b = columns["on_a"] > args.overdrive, columns["on_b"] > args.overdrive
    worst = 0.0
    standing = ready > half
    for other, selected in (("a", on_b), ("b", on_a)):
        chosen = standing & selected
        if np.any(chosen):
            worst = max(worst, *(np.max(np.abs(columns[f"in_{other}{side}"][chosen])) for side in "pn"))
    checks.add("unselected_current", worst * 1e6, worst <= args.unselected, "ua")

    # The paths never overlap, and ready never stands for the path that is off for longer than its fall takes.
    steps = np.diff(time)
    both = np.sum(steps[(on_a & on_b)[:-1]])
    checks.add("overlap", both * 1e9, both == 0, "ns")
    wrong = (ready > half) & np.where(sel > half, ~on_b, ~on_a)
    longest = longest_stretch(time, wrong)
    checks.add("wrong_ready", longest * 1e9, longest <= args.ready_falls_within, "ns")

    # Power-down turns both paths off.
    off = window(time, sleep + args.off_within, time[-1])
    gate = max(np.max(columns["on_a"][off]), np.max(columns["on_b"][off]))
    checks.add("sleep_gates", gate, gate < 0, "v")
    failures = checks.report()

    # Output against the selected source at each rise of ready, which a converter takes as the start of its
    # sampling. It is a row of its own, so it does not count among the checkpoints.
    if not len(ready_rises):
        raise WaveError("ready never rose")
    print(f"ready_error_mv = {ready_error(time, columns, ready_rises, half) * 1e3:.4f}")

    # Current between each sensor of the outgoing path and its pin, either way, after each turn-off request.
    # A pulse of sel turns A off and on again when a clock edge catches it. It is a row of its own as well.
    turn_offs = [(select_a, "b"), (select_b, "a"), (sleep, "b")] + [(rise, "a") for rise, _ in pulses]
    worst = max(deselect_current(time, columns, start, start + args.deselect_window, path) for start, path in turn_offs)
    print(f"deselect_current_ma = {worst * 1e3:.4f}")
    return failures


def longest_stretch(time, flags):
    """Longest run of consecutive true samples, as time from its first sample to the sample after its last."""
    longest, start = 0.0, None
    for index, flag in enumerate(flags):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            longest = max(longest, time[index] - time[start])
            start = None
    if start is not None:
        longest = max(longest, time[-1] - time[start])
    return float(longest)


def ready_error(time, columns, rises, half):
    """Largest difference of either output side from the source of the path that sel names, at each rise of ready."""
    worst = 0.0
    for rise in rises:
        path = "b" if at(time, columns["sel"], rise) > half else "a"
        for side in "pn":
            worst = max(worst, abs(at(time, columns[f"out{side}"], rise) - at(time, columns[f"src_{path}{side}"], rise)))
    return worst


def deselect_current(time, columns, start, stop, path):
    """Largest current magnitude into either input pin of path between start and stop."""
    chosen = window(time, start, stop)
    return max(float(np.max(np.abs(columns[f"in_{path}{side}"][chosen]))) for side in "pn")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--tone-from", type=float, required=True)
    parser.add_argument("--tone-to", type=float, required=True)
    parser.add_argument("--ready-within", type=float, default=100e-9)
    parser.add_argument("--ready-falls-within", type=float, default=1e-9)
    parser.add_argument("--settle", type=float, default=10e-9, help="wait after ready before the output is compared")
    parser.add_argument("--band", type=float, default=1e-3)
    parser.add_argument("--gain-low", type=float, default=0.95)
    parser.add_argument("--unselected", type=float, default=2e-6)
    parser.add_argument("--overdrive", type=float, default=0.3, help="gate-source voltage above which a path counts as on")
    parser.add_argument("--pulse-longest", type=float, default=50e-9, help="longest sel pulse between selecting A and B")
    parser.add_argument("--off-within", type=float, default=20e-9)
    parser.add_argument("--deselect-window", type=float, default=60e-9,
                        help="time after a sel or pd edge in which the outgoing path turns off and shunts")
    args = parser.parse_args(argv)
    return run(lambda: check(read(args.table, COLUMNS), args))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
