#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, as a table of crossing by bench."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BENCHES = ["tswitch_dc", "tracking", "bias_settle", "stack_stress", "level_shifter", "supply_ramp",
           "gate_driver", "power_gate", "sequencer"]

# Benches without a row of their own show these figures.
SHOWN = {"bias_settle": ["vbn_settle_ns", "vbp_settle_ns"],
         "gate_driver": ["discharge_wait_ns", "shunt_wait_ns"]}

RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (met|missed) [^:]*: (\S+) .* at (\w+)(;|$)")


def load(config, root):
    """Corner names and {row: bench} of a configuration and the files it includes."""
    corners, rows, pending = [], {}, [Path(config)]
    while pending:
        with open(pending.pop(0), "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending += [root / name for name in ([include] if isinstance(include, str) else include)]
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows |= {spec["name"]: spec["figure"].split(".")[0] for spec in data.get("spec", [])}
    if not corners:
        raise ValueError(f"{config}: no [[corner]]")
    return corners, rows


def cells(output, corner, benches, rows):
    """{bench: cell} from what signoff sim printed for one corner."""
    figures, verdicts, reported = {}, {}, set()
    for line in output.splitlines():
        if match := RESULT.match(line):
            bench, where, rest = match.groups()
            if where == corner and bench in benches:
                pairs = [item.split("=", 1) for item in rest.split(", ")]
                figures[bench] = dict(pairs) if all(len(pair) == 2 for pair in pairs) else None
                if figures[bench] is None:
                    verdicts.setdefault(bench, []).append("error: " + rest)
        elif match := ROW.match(line):
            name, status, value, where, _ = match.groups()
            if name in rows and where == corner:
                reported.add(name)
                verdicts.setdefault(rows[name], []).append(f"{name} {value}" if status == "missed" else "")
    table = {}
    for bench in benches:
        noted = verdicts.get(bench, [])
        errors = [item for item in noted if item.startswith("error")]
        missed = [item for item in noted if item and not item.startswith("error")]
        unreported = [name for name, owner in rows.items() if owner == bench and name not in reported]
        if figures.get(bench) is None:
            table[bench] = errors[0] if errors else "error: no result"
        elif unreported:
            table[bench] = "error: no verdict on " + ", ".join(unreported)
        elif missed:
            table[bench] = "fail " + ", ".join(missed)
        elif bench in rows.values():
            table[bench] = "pass"
        else:
            shown = [f"{name}={figures[bench][name]}" for name in SHOWN.get(bench, []) if name in figures[bench]]
            table[bench] = " ".join(shown) if shown else "ran"
    return table


def markdown(results, benches):
    lines = ["| Crossing | " + " | ".join(benches) + " |", "|---" * (len(benches) + 1) + "|"]
    for corner, table in results.items():
        lines.append(f"| {corner} | " + " | ".join(table[bench] for bench in benches) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/abemux_crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", help="a bench of the list, to run fewer")
    args = parser.parse_args(argv)
    root = Path.cwd()
    benches = args.bench or BENCHES
    corners, rows = load(args.config, root)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    results = {}
    for corner in corners:
        command = ["signoff", "sim", args.config, *benches, "--corner", corner, "--out", str(out / corner), "-j", str(args.jobs)]
        done = subprocess.run(command, capture_output=True, text=True)
        (out / f"{corner}.log").write_text(done.stdout + done.stderr)
        results[corner] = cells(done.stdout, corner, benches, rows)
        print(f"{corner}: " + ", ".join(f"{bench} {cell}" for bench, cell in results[corner].items()), flush=True)

    text = markdown(results, benches)
    (out / "table.md").write_text(text)
    print(text)
    bad = sum(cell.startswith(("fail", "error")) for table in results.values() for cell in table.values())
    print(f"crossings: {bad} of {len(corners) * len(benches)} runs failed or missed a row; table in {out / 'table.md'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
