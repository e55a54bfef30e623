import sys
from pathlib import Path

MEASURED = ("met", "missed")


class SummaryError(Exception):
    pass


def rows(table):
    """Rows of a signoff table.md as (about, worst, unit, status)."""
    if not table.exists():
        raise SummaryError(f"{table} is missing, so the run left no table")
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise SummaryError(f"{table} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = ("Row", "Worst", "Unit", "Status")
    if any(name not in header for name in needed):
        raise SummaryError(f"{table} lacks one of the columns {', '.join(needed)}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SummaryError(f"{table}: a row has {len(cells)} cells against {len(header)} columns")
        row = dict(zip(header, cells))
        found.append((row["Row"], row["Worst"], row["Unit"], row["Status"]))
    if not found:
        raise SummaryError(f"{table} has no rows")
    return found


def summary(folder, benches):
    """Lines that report each bench's rows, and whether every run gave its figures."""
    lines, failed = [], []
    for bench in benches:
        for about, worst, unit, status in rows(Path(folder) / bench / "spec" / "table.md"):
            try:
                float(worst)
            except ValueError:
                failed.append(f"{bench}: {about} has no figure ({status})")
                continue
            if not status.startswith(MEASURED):
                failed.append(f"{bench}: {about} reads {worst} {unit} but is {status}")
                continue
            if status.startswith("missed"):
                lines.append(f"{bench}: {about}: {worst} {unit}, {status}".replace(" ,", ","))
    return lines, failed


def main(folder, *benches):
    try:
        missed, failed = summary(folder, benches)
    except SummaryError as error:
        print(f"sim_summary: {error}", file=sys.stderr)
        return 1
    print(f"rows missed at tt: {len(missed)}")
    for line in missed:
        print(f"  {line}")
    for line in failed:
        print(f"sim_summary: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: sim_summary.py FOLDER BENCH [BENCH ...]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
