import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def run_measurement(main, path, time, columns, names, arguments, capsys):
    """Writes the named columns as a wrdata table, runs a measurement's main on it, and returns its exit code,
    its printout and the figures it printed."""
    write_table(path, ["time", *names], [time, *(columns[name] for name in names)])
    code = main([str(path), *arguments])
    printed = capsys.readouterr().out
    return code, printed, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}
