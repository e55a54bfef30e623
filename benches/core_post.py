#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import rf, wrdata  # noqa: E402

STABILITY_BAND = (0.1e9, 10e9)


def figures(run):
    network, _ = rf.read_two_port(run, probes=())
    frequency = network.f
    mu = rf.mu_factor(network)
    return {
        "mu_min": rf.band_worst(frequency, mu, *STABILITY_BAND, "min"),
        "s21_2g4_db": rf.value_at(frequency, rf.db20(network.s[:, 1, 0]), 2.4e9),
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    wrdata.print_figures(figures(run))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (wrdata.DataError, OSError, ValueError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        sys.exit(1)
