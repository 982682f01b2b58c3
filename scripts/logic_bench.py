"""Sequencer bench and reset test around the real-number model, once with each corner's parameter file."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/abemux_sequencer.sv", "model/abemux_model.sv"]

# Bench name, source and the figure that it prints
BENCHES = [
    ("logic", "benches/logic/abemux_logic_tb.sv", "failures"),
    ("reset", "benches/logic/abemux_reset_tb.sv", "unknown_outputs"),
]

# Each bench stops itself at a limit of simulated time. The wall limit only catches a hung simulator, and is
# about ten times the 65 s that the longer bench took at slow_hot on one core.
WALL_SECONDS = 600
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed in the one line 'name = N' of a log."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N'")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines '{name} = N', expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unread line '{lines[0]}'")
    return int(match.group(1))


def corner_files(folder):
    """Parameter files of the corners, tt first. The typical corner must be there."""
    files = sorted(Path(folder).glob("*.txt"))
    if not any(path.name == "tt.txt" for path in files):
        raise BenchError(f"{folder} has no tt.txt")
    return sorted(files, key=lambda path: (path.name != "tt.txt", path.name))


def execute(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=WALL_SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran past {WALL_SECONDS} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, log {log}:\n{tail}")
    return result.stdout


def measure(args):
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corners = corner_files(args.corners)

    executables = {}
    for bench, source, _ in BENCHES:
        executables[bench] = out / f"{bench}_tb.vvp"
        execute(["iverilog", "-g2012", "-o", str(executables[bench]), *SOURCES, source],
                out / f"{bench}_compile.log", ROOT)

    # The runs go on in parallel, and are reported in order.
    runs = [(corner, bench, name) for corner in corners for bench, _, name in BENCHES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        texts = list(pool.map(lambda item: execute(
            ["vvp", "-n", str(executables[item[1]]), f"+model_parameters={item[0].resolve()}"],
            out / f"{item[1]}_{item[0].stem}.log", out), runs))

    totals = {name: 0 for _, _, name in BENCHES}
    for (corner, bench, name), text in zip(runs, texts):
        log = out / f"{bench}_{corner.stem}.log"
        value = figure(text, name)
        totals[name] += value
        print(f"{corner.stem}, {bench} bench: {value} {name.replace('_', ' ')}")
        failed = [line for line in text.splitlines() if line.startswith("FAIL")]
        for line in failed[:SHOWN_FAILURES]:
            print(f"  {line}")
        if len(failed) > SHOWN_FAILURES:
            print(f"  and {len(failed) - SHOWN_FAILURES} more in {log}")

    for name, total in totals.items():
        print(f"{name} = {total}")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=str(ROOT / "model/corners"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build/logic_model"))
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a figure is not zero, as make wants")
    args = parser.parse_args(argv)
    try:
        totals = measure(args)
    except BenchError as error:
        print(f"error: {error}")
        return 1
    return 1 if args.strict and any(totals.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
