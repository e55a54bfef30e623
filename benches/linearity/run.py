#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hayloft import linearity, tones, wrdata  # noqa: E402
from hayloft.spice import environment  # noqa: E402
from hayloft.wrdata import DataError  # noqa: E402

CASES = ("2g4_5mhz", "2g4_20mhz", "2g4_50mhz", "0g915_20mhz")
LEVELS = (-45.0, -40.0)  # dBm a tone


def main():
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    cells = Path(environment("SIGNOFF_NETLIST")).resolve()
    count = linearity.jobs()

    cases = [linearity.TWO_TONE[name] for name in CASES]
    plan = [(case, level) for case in cases for level in LEVELS]
    results = linearity.run_all([(case.settle + case.length, linearity.two_tone, folder, header, cells, case, level)
                                 for case, level in plan], count)

    figures = {}
    for case in cases:
        found = [(level, result) for (planned, level), result in zip(plan, results) if planned is case]
        linearity.describe_two_tone(case, found, sys.stderr)
        iip3, _, slope = tones.intercept(linearity.intercept_rows(found))
        lowest = min(found, key=lambda pair: pair[0])[1]
        figures[f"iip3_{case.name}_dbm"] = iip3
        figures[f"im3_slope_{case.name}"] = slope
        figures[f"im3_asymmetry_{case.name}_db"] = lowest.upper - lowest.lower
    wrdata.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DataError, OSError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
