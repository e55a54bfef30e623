#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROW_FILES = {"locked": ROOT / "signoff/hayloft.limits.toml", "project": ROOT / "signoff/hayloft.toml"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class CrossingError(Exception):
    pass


def read_rows(files=ROW_FILES):
    """Rows with a min or max, as (source, row) pairs, from the limits and project files."""
    rows = []
    for source, path in files.items():
        if not Path(path).exists():
            raise CrossingError(f"{path}: missing")
        table = tomllib.loads(Path(path).read_text())
        for row in table.get("spec", []):
            if "min" in row or "max" in row:
                rows.append((source, row))
    if not rows:
        raise CrossingError("no rows with a limit were found")
    return rows


def read_figures(log):
    """Figures printed as 'name = number' in a run's log. A name printed twice keeps its last value."""
    log = Path(log)
    if not log.exists():
        raise CrossingError(f"{log}: missing")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def judge(value, row):
    """True when the value meets every bound of the row."""
    if value is None:
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    return " and ".join(bounds) + (f" {row['unit']}" if "unit" in row else "")


def collect(folder, rows):
    """Table lines and the count of rows that miss or could not be judged.

    Each bench has its own folder with the signoff sim output under sim/, and a file named
    failed when that command exited with an error.
    """
    lines = ["| Bench | Case | Row | Source | Limit | Value | Holds |", "|---|---|---|---|---|---|---|"]
    misses = 0
    benches = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not benches:
        raise CrossingError(f"{folder}: no bench folders")
    for bench in benches:
        if (bench / "failed").exists():
            lines.append(f"| {bench.name} | all | all | | | {(bench / 'failed').read_text().strip()} | no |")
            misses += 1
        cases = sorted(path for path in (bench / "sim" / "spec" / bench.name).glob("*") if path.is_dir())
        if not cases:
            lines.append(f"| {bench.name} | all | all | | | no runs found | no |")
            misses += 1
        bench_rows = [(source, row) for source, row in rows if row["figure"].split(".")[0] == bench.name]

        # A row's own corners are not applied, because every crossing lies outside them.
        for case in cases:
            figures = {}
            for log in ("run.log", "post.log"):
                if (case / log).exists():
                    figures.update(read_figures(case / log))
            for source, row in bench_rows:
                # The crossings run without mismatch samples, which is where signoff judges a
                # row with samples, so such a row is listed as not run rather than judged on
                # one nominal value.
                if "samples" in row:
                    lines.append(f"| {bench.name} | {case.name} | {row['name']} | {source} "
                                 f"| {limit_text(row)} | not run, {row['samples']}-sample row | n/a |")
                    continue
                value = figures.get(row["figure"].split(".", 1)[1])
                holds = judge(value, row)
                stretch = row.get("stretch", False)
                if not holds and not stretch:
                    misses += 1
                shown = "not printed" if value is None else f"{value:.6g}"
                verdict = ("yes" if holds else "no") + (" (stretch)" if stretch else "")
                lines.append(f"| {bench.name} | {case.name} | {row['name']} | {source} "
                             f"| {limit_text(row)} | {shown} | {verdict} |")
    return lines, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    try:
        lines, misses = collect(args.folder, read_rows())
    except CrossingError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1

    table = "\n".join(lines) + "\n"
    (args.folder / "table.md").write_text(table)
    print(table, end="")
    print(f"{misses} rows miss or could not be judged")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
