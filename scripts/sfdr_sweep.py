"""SFDR of the real-number model against frequency and common mode, at each corner's parameter file."""

import argparse
import concurrent.futures
import csv
import math
import sys
from pathlib import Path

import model_fit
from wave import WaveError

FREQUENCIES_MHZ = (10, 20, 50, 100, 150, 200, 300, 500, 700, 1000)
COMMON_MODES_V = (0.40, 0.45, 0.50)
COLUMNS = ["corner", "common_mode_v", "frequency_mhz", "sfdr_dbc", "failure"]
SPEC_MHZ, SPEC_DBC = 100, 60
SAMPLE_PS = model_fit.MODEL_SAMPLE_PS
RECORD_NS = 40.0
LOWEST_TOP = 1.6e9
HARMONICS = 5


def periods_for(frequency, sample_ps=SAMPLE_PS, record_ns=RECORD_NS, limit=1000, fewest=2):
    """The fewest whole periods, at least fewest and record_ns long, that fill a whole number of samples."""
    step = sample_ps * 1e-12
    count = max(fewest, math.ceil(frequency * record_ns * 1e-9 - 1e-9))
    while count <= limit:
        samples = count / frequency / step
        if abs(samples - round(samples)) < 1e-6 * samples:
            return count
        count += 1
    raise WaveError(f"no record of up to {limit} periods of {frequency:g} Hz fills whole samples of {sample_ps:g} ps")


def top_for(frequency):
    """Spurs count up to 1.6 GHz, as in the transistor bench, or up to the fifth harmonic where that is higher.

    The search ends half a tone beyond the fifth harmonic, so that its bin is in the search whatever the rounding.
    """
    return max(LOWEST_TOP, (HARMONICS + 0.5) * frequency)


def point(executable, parameters, folder, frequency, centre):
    """SFDR of one tone around centre volts, or the reason that it has none."""
    table = Path(folder) / f"tone_{round(centre * 1e3)}mv_{round(frequency / 1e6)}mhz.txt"
    try:
        periods = periods_for(frequency)
        period_ns = 1e9 / frequency
        record_ns = model_fit.MODEL_START + max(model_fit.MODEL_SETTLE, period_ns)
        # The supplies only gate the model's bias, so every corner runs at the nominal ones.
        columns = model_fit.run_model(executable, parameters, table, 1.2, 3.3, mode="tone", centre=f"{centre:g}", frequency=f"{frequency:.9g}",
                                      amplitude=f"{model_fit.AMPLITUDE:g}", start_ns=f"{model_fit.MODEL_START:g}",
                                      record_ns=f"{record_ns:.9g}", length_ns=f"{periods * period_ns:.9g}", sample_ps=f"{SAMPLE_PS:g}")
        # A period of some tones is no whole number of samples, so the drift is taken over blocks that are.
        block = periods_for(frequency, record_ns=0, fewest=1)
        found, _ = model_fit.tone_sfdr(columns["time"], columns["outp"] - columns["outn"], record_ns * 1e-9, frequency, periods,
                                       top_for(frequency), periods // block)
        return found, ""
    except (WaveError, ValueError, OSError) as error:
        return None, " ".join(str(error).split())


def sweep(parameter_files, folder, jobs, frequencies_mhz=FREQUENCIES_MHZ, common_modes=COMMON_MODES_V):
    """Rows (corner, common mode in V, frequency in MHz, SFDR in dBc or None, reason) for every corner, common
    mode and frequency."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    executable = model_fit.compile_model(folder)
    work = []
    for path in parameter_files:
        corner = Path(path).stem
        (folder / corner).mkdir(exist_ok=True)
        work += [(corner, path, centre, megahertz) for centre in common_modes for megahertz in frequencies_mhz]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: point(executable, job[1], folder / job[0], job[3] * 1e6, job[2]), work))
    return [(corner, centre, megahertz, found, reason) for (corner, _, centre, megahertz), (found, reason) in zip(work, results)]


def write_table(path, rows, header):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for corner, centre, megahertz, found, reason in rows:
            writer.writerow([corner, f"{centre:.2f}", f"{megahertz:g}", "" if found is None else f"{found:.2f}", reason])


def read_table(path):
    """Rows of a table written by write_table. A missing file, column or number raises WaveError."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise WaveError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            found = float(row["sfdr_dbc"]) if row["sfdr_dbc"] else None
            rows.append((row["corner"], float(row["common_mode_v"]), float(row["frequency_mhz"]), found, row["failure"] or ""))
        except (TypeError, ValueError):
            raise WaveError(f"{path}: row {number} is not a corner, a common mode, a frequency and an SFDR") from None
        if found is None and not rows[-1][4]:
            raise WaveError(f"{path}: row {number} has neither an SFDR nor a failure")
    if not rows:
        raise WaveError(f"{path} holds no row")
    return rows


def worst_at(rows, megahertz):
    """The lowest SFDR at a frequency over every corner and common mode, with its corner and common mode. A failed
    point there counts as the worst."""
    chosen = [row for row in rows if row[2] == megahertz]
    if not chosen:
        raise WaveError(f"the sweep has no point at {megahertz:g} MHz")
    failed = [row for row in chosen if row[3] is None]
    if failed:
        return None, failed[0][0], failed[0][1]
    lowest = min(chosen, key=lambda row: row[3])
    return lowest[3], lowest[0], lowest[1]


def headline(rows):
    if SPEC_MHZ not in {row[2] for row in rows}:
        return f"The sweep has no point at {SPEC_MHZ} MHz."
    found, corner, centre = worst_at(rows, SPEC_MHZ)
    if found is None:
        return f"The point at {SPEC_MHZ} MHz failed at {corner} around {centre:.2f} V."
    return (f"The lowest SFDR at {SPEC_MHZ} MHz is {found:.1f} dBc, at {corner} around {centre:.2f} V, "
            f"against the specification's {SPEC_DBC} dBc.")


def markdown(rows, header):
    corners = list(dict.fromkeys(row[0] for row in rows))
    frequencies = sorted({row[2] for row in rows})
    cells = {(row[0], row[1], row[2]): f"{row[3]:.1f}" if row[3] is not None else "failed" for row in rows}
    lines = ["# Model SFDR against frequency", "", header, "", headline(rows)]
    for centre in sorted({row[1] for row in rows}):
        lines += ["", f"Around {centre:.2f} V:", ""]
        lines += ["| MHz | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
        for megahertz in frequencies:
            lines.append(f"| {megahertz:g} | " + " | ".join(cells.get((corner, centre, megahertz), "") for corner in corners) + " |")
    failures = [row for row in rows if row[3] is None]
    if failures:
        lines += ["", "Failed points:", ""]
        lines += [f"- {corner} around {centre:.2f} V at {megahertz:g} MHz: {reason}" for corner, centre, megahertz, _, reason in failures]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", nargs="+", help="the model's parameter files, one a corner, named CORNER.txt")
    parser.add_argument("--out", default="build/sfdr_sweep")
    parser.add_argument("--table", default="doc/sfdr_sweep.csv")
    parser.add_argument("--revision", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--frequencies", type=float, nargs="+", default=FREQUENCIES_MHZ, help="tones in MHz")
    parser.add_argument("--common-modes", type=float, nargs="+", default=COMMON_MODES_V, help="centres of the tone in V")
    args = parser.parse_args(argv)
    try:
        missing = [path for path in args.parameters if not Path(path).is_file()]
        if missing:
            raise WaveError(f"no parameter file {', '.join(missing)}")
        rows = sweep(args.parameters, args.out, args.jobs, args.frequencies, args.common_modes)
    except WaveError as error:
        print(f"error: {error}")
        return 1
    header = (f"Generated by make sfdr-sweep (scripts/sfdr_sweep.py) from {', '.join(args.parameters)} at revision {args.revision}. "
              f"SFDR of the model's differential output, 0.8 Vpp differential around "
              f"{', '.join(f'{centre:.2f}' for centre in args.common_modes)} V, from whole periods after "
              f"{model_fit.MODEL_SETTLE:g} ns or one period of settling, spurs up to 1.6 GHz or the fifth harmonic.")
    write_table(args.table, rows, header)
    (Path(args.out) / "sfdr_sweep.md").write_text(markdown(rows, header))
    print(headline(rows))
    failures = [row for row in rows if row[3] is None]
    for corner, centre, megahertz, _, reason in failures:
        print(f"error: {corner} around {centre:.2f} V at {megahertz:g} MHz: {reason}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
