"""Checkpoints of the whole-macro bench, from its wrdata table.

The table holds the pins sel, zero, pd and ready, the outputs outp and outn, the sources behind the 50 ohm
resistors (src_ap, src_an, src_bp, src_bn), the currents into the input pins (in_ap, in_an, in_bp, in_bn), the
gate overdrive of one series switch of each path (on_a, on_b) and the larger overdrive of the zero switch from
outp to the zero node (on_z). Events are found from the pins themselves, so the deck's timeline is stated once.
"""

import argparse
import sys

import numpy as np

from wave import WaveError, read, run, scale

COLUMNS = ["sel", "zero", "pd", "ready", "outp", "outn", "src_ap", "src_an", "src_bp", "src_bn",
           "in_ap", "in_an", "in_bp", "in_bn", "on_a", "on_b", "on_z"]
ZERO_MID = 0.45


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


def requested(columns, half):
    """State that the pins ask for at each sample: none under pd, then z for zero, then b or a by sel."""
    return np.where(columns["pd"] > half, "none",
                    np.where(columns["zero"] > half, "z", np.where(columns["sel"] > half, "b", "a")))


def segments(time, states):
    """(start, stop, state, first) for each stretch of one requested state, which starts at its sample first."""
    changes = np.nonzero(states[1:] != states[:-1])[0] + 1
    starts = np.concatenate([[0], changes])
    stops = np.concatenate([changes, [len(states) - 1]])
    return [(float(time[first]), float(time[last]), str(states[first]), first) for first, last in zip(starts, stops)]


def first_after(moments, start):
    later = moments[moments > start]
    return later[0] if len(later) else np.inf


def zero_errors(time, columns, moment):
    """Common mode's distance from the zero node's target and the differential, at moment."""
    outp, outn = at(time, columns["outp"], moment), at(time, columns["outn"], moment)
    return abs((outp + outn) / 2 - ZERO_MID), abs(outp - outn)


def sequence_checks(checks, time, columns, stretches, sleep, args):
    """Checkpoints that hold over any sequence: no two states on together, ready only for a state that is on and
    falling only at a change of the requested state, and everything off after pd. A pin that changes nothing, such
    as sel during zero, is no request."""
    half = args.vdd / 2
    ready = columns["ready"]
    ready_falls = edges(time, ready, half, False)
    on = {state: columns[f"on_{state}"] > args.overdrive for state in "abz"}
    steps = np.diff(time)
    both = np.sum(steps[((on["a"] & on["b"]) | (on["a"] & on["z"]) | (on["b"] & on["z"]))[:-1]])
    checks.add("overlap", both * 1e9, both == 0, "ns")
    states = requested(columns, half)
    wanted_on = np.select([states == "a", states == "b", states == "z"], [on["a"], on["b"], on["z"]], False)
    longest = longest_stretch(time, (ready > half) & ~wanted_on)
    checks.add("wrong_ready", longest * 1e9, longest <= args.ready_falls_within, "ns")
    # Each request is timed from the last sample before it, where the pin began to cross.
    moments = np.array([float(time[first - 1]) for _, _, _, first in stretches[1:]])
    unasked = [fall for fall in ready_falls if not np.any((moments <= fall) & (fall - moments <= args.ready_falls_within))]
    checks.add("ready_held", len(unasked), not unasked, "falls")
    fall = first_after(ready_falls, sleep - (time[1] - time[0]))
    checks.add("sleep_ready_fall", (min(fall, time[-1]) - sleep) * 1e9, fall - sleep <= args.ready_falls_within, "ns")
    off = window(time, sleep + args.off_within, time[-1])
    gate = max(np.max(columns[f"on_{state}"][off]) for state in "abz")
    checks.add("sleep_gates", gate, gate < 0, "v")
    return on


def check(columns, args):
    time, vdd = scale(columns), args.vdd
    ready = columns["ready"]
    half = vdd / 2
    checks = Checks()

    wake = edges(time, columns["pd"], half, False)
    sleep = edges(time, columns["pd"], half, True)
    if len(wake) != 1 or len(sleep) != 1 or not wake[0] < sleep[0]:
        raise WaveError("the bench should release pd once and set it once, later")
    sleep = sleep[0]
    stretches = segments(time, requested(columns, half))
    if sum(state == "none" for _, _, state, _ in stretches) != 2:
        raise WaveError("the bench should ask for a state between its release and its setting of pd")
    ready_rises, ready_falls = edges(time, ready, half, True), edges(time, ready, half, False)

    def tracking(start, path):
        """Largest difference of either output from its source, at start."""
        return max(abs(at(time, columns[f"out{side}"], start) - at(time, columns[f"src_{path}{side}"], start)) for side in "pn")

    # Every request that stands longer than ready may take is met by a rise of ready, and the outputs then
    # follow the path's sources, or lie at the zero node's level with no differential.
    for number, (start, stop, state, first) in enumerate(stretches[1:-1], start=1):
        name = f"request{number}_{state}"
        start = float(time[first - 1])
        if ready[first - 1] > half:
            fall = first_after(ready_falls, start)
            checks.add(f"{name}_ready_fall", (min(fall, time[-1]) - start) * 1e9, fall - start <= args.ready_falls_within, "ns")
        if stop - start <= args.ready_within:
            continue
        rise = first_after(ready_rises, start)
        checks.add(f"{name}_ready", (min(rise, time[-1]) - start) * 1e9, rise - start <= args.ready_within, "ns")
        # Without ready, the output is compared where it should have settled.
        if state == "z":
            moment = min(rise, start + args.ready_within)
            common_mode, difference = zero_errors(time, columns, moment)
            checks.add(f"{name}_common_mode", common_mode * 1e3, common_mode <= args.zero_band, "mv")
            checks.add(f"{name}_offset", difference * 1e3, difference <= args.zero_offset, "mv")
        else:
            moment = min(rise, start + args.ready_within) + args.settle
            checks.add(f"{name}_output", tracking(moment, state) * 1e3, tracking(moment, state) <= args.band, "mv")
    # Tone on B.
    tone = window(time, args.tone_from, args.tone_to)
    ratio = np.ptp((columns["outp"] - columns["outn"])[tone]) / np.ptp((columns["src_bp"] - columns["src_bn"])[tone])
    checks.add("tone_gain", ratio, args.gain_low <= ratio <= 1.0, "ratio")

    on = sequence_checks(checks, time, columns, stretches, sleep, args)

    # Unselected inputs, while ready stands for the state that is on. In zero mode both paths are unselected.
    worst = 0.0
    standing = ready > half
    for other, selected in (("a", on["b"] | on["z"]), ("b", on["a"] | on["z"])):
        chosen = standing & selected
        if np.any(chosen):
            worst = max(worst, *(np.max(np.abs(columns[f"in_{other}{side}"][chosen])) for side in "pn"))
    checks.add("unselected_current", worst * 1e6, worst <= args.unselected, "ua")

    failures = checks.report()

    # Output against the selected source at each rise of ready for a path, which a converter takes as the start
    # of its sampling. It is a row of its own, so it does not count among the checkpoints. Rises in zero mode
    # are judged by the zero checkpoints above.
    path_rises = [rise for rise in ready_rises if at(time, columns["zero"], rise) <= half]
    if not path_rises:
        raise WaveError("ready never rose for a path")
    print(f"ready_error_mv = {ready_error(time, columns, path_rises, half) * 1e3:.4f}")

    # Current between each sensor of the outgoing path and its pin, either way, after each change of the
    # requested state away from that path. A path that a short sel pulse asked for and that never conducted,
    # neither during the request nor in the window after it, is not outgoing. A pulse that a clock edge caught
    # can turn the path on once the pin has gone back, and then it counts. It is a row of its own as well.
    def conducted(leaving, following):
        stop = np.searchsorted(time, following[0] + args.deselect_window)
        return np.any(on[leaving[2]][leaving[3]:stop + 1])

    turn_offs = [(following[0], leaving[2]) for leaving, following in zip(stretches, stretches[1:])
                 if leaving[2] in ("a", "b") and conducted(leaving, following)]
    if not turn_offs:
        raise WaveError("no path was ever turned off")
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
    parser.add_argument("--zero-band", type=float, default=50e-3, help="common mode's distance from 0.45 V in zero mode")
    parser.add_argument("--zero-offset", type=float, default=0.1e-3, help="differential output in zero mode")
    parser.add_argument("--off-within", type=float, default=20e-9)
    parser.add_argument("--deselect-window", type=float, default=60e-9,
                        help="time after a request in which the outgoing path turns off and shunts")
    args = parser.parse_args(argv)
    return run(lambda: check(read(args.table, COLUMNS), args))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
