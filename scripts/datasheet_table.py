import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft.corners import CORNERS  # noqa: E402

# row, parameter, conditions, netlist, bench
AMPLIFIER = [
    ("s21_band", "S21, worst point", "0.8 to 2.5 GHz", "extracted core and bias", "sparam"),
    ("nf_band", "Noise figure, worst point", "0.8 to 2.5 GHz, .noise", "extracted core and bias", "sparam"),
    ("s11_band", "S11, worst point", "0.8 to 2.5 GHz", "extracted core and bias", "sparam"),
    ("s22_band", "S22, worst point", "0.8 to 2.5 GHz", "extracted core and bias", "sparam"),
    ("stability", "Least mu factor", "0.1 to 10 GHz", "extracted core and bias", "sparam"),
    ("mismatch_s21", "S21 at 2.4 GHz over 50 mismatch samples", "ss, 1.62 V, -40 C", "extracted core and bias",
     "sparam"),
    ("iip3", "IIP3, least over tone spacings", "2.4 GHz, tones 1 to 50 MHz apart", "model", "model"),
    ("model_s21", "Model S21 error against the transistors", "2.4 GHz", "model and extracted cells", "model"),
    ("function", "Two-tone gain after ready", "0.9 and 2.4 GHz, -45 dBm", "extracted core and bias", "system"),
    ("active_power", "Active power", "1.8 V, tt", "extracted core and bias", "power"),
    ("powerdown_current", "Power-down current, VDDA and VDDD", "1.98 V, 105 C, ff, clock running",
     "extracted core and bias", "powerdown"),
    ("wakeup_time", "Wake-up, EN to READY", "32 MHz clock", "extracted core and bias", "system"),
    ("wakeup_settling", "Largest stage bias error at READY", "32 MHz clock", "extracted core and bias", "system"),
    ("bias_start", "Reference current after start-up, over a started reference", "supply ramps, EN edge",
     "extracted bias", "startup"),
    ("iip3_2g4_5mhz", "IIP3, tones 5 MHz apart", "2.4 GHz, -45 dBm a tone", "extracted core and bias", "linearity"),
    ("iip3_2g4_20mhz", "IIP3, tones 20 MHz apart", "2.4 GHz, -45 dBm a tone", "extracted core and bias", "linearity"),
    ("iip3_2g4_50mhz", "IIP3, tones 50 MHz apart", "2.4 GHz, -45 dBm a tone", "extracted core and bias", "linearity"),
    ("iip3_0g915_20mhz", "IIP3, tones 20 MHz apart", "0.915 GHz, -45 dBm a tone", "extracted core and bias",
     "linearity"),
    ("blocker_recovery", "Stage currents within 2% after a blocker", "0 dBm for 1 us at 2.45 GHz",
     "extracted core and bias", "blocker"),
    ("ripple_stage1", "Stage 1 ripple at 10 MHz over 1 and 100 MHz", "10 mV on VDDA", "extracted core and bias",
     "ripple"),
    ("ripple_stage2", "Stage 2 ripple at 10 MHz over 1 and 100 MHz", "10 mV on VDDA", "extracted core and bias",
     "ripple"),
    ("ripple_stage3", "Stage 3 ripple at 10 MHz over 1 and 100 MHz", "10 mV on VDDA", "extracted core and bias",
     "ripple"),
    ("core_area", "Area of the drawn core", "", "layout", "layout"),
]

SEQUENCER = [
    ("sequencer_bench", "Testbench failures against the reference model", "RTL and gates, Icarus", "sequencer"),
    ("sequencer_reset", "Outputs unknown after reset", "RTL and gates, Icarus", "sequencer"),
    ("flow_setup", "Worst setup slack", "slow and fast, 5% derate", "flow"),
    ("flow_hold", "Worst hold slack", "slow and fast, 5% derate", "flow"),
    ("flow_route", "Routing and antenna violations", "routed", "flow"),
]


class TableError(ValueError):
    pass


def read_values(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path}: missing")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header is not row,where,value,unit")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: line {line} has no number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {line} is not finite")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def spread(rows, name):
    """Least, typical and greatest of one row over the corners, or its samples."""
    if name not in rows:
        raise TableError(f"row {name} has no value")
    entries = rows[name]
    values = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where == "tt"]
    return min(values), (typical[0] if typical else None), max(values), entries[0][2]


def where_text(entries):
    places = sorted({where.split(" sample")[0] for where, _, _ in entries})
    samples = sum(" sample" in where for where, _, _ in entries)
    if samples:
        return f"{', '.join(places)}, {samples} samples"
    if set(places) == set(CORNERS):
        return "five corners"
    return ", ".join(places)


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def write(values_path, run, out):
    rows = read_values(values_path)

    amplifier = []
    for name, parameter, conditions, netlist, bench in AMPLIFIER:
        least, typical, greatest, unit = spread(rows, name)
        amplifier.append([parameter, conditions or " ", where_text(rows[name]), number(least),
                          number(typical) if typical is not None else " ", number(greatest), unit or " ",
                          netlist, bench])

    sequencer = []
    for name, parameter, conditions, bench in SEQUENCER:
        least, _, _, unit = spread(rows, name)
        sequencer.append([parameter, conditions, number(least), unit or " ", bench])

    header = f".. Generated by scripts/datasheet_table.py from the values of {run}. Do not edit.\n\n"
    tables = {
        "datasheet_characteristics.rst": table(
            ["Parameter", "Conditions", "Where", "Least", "Typical", "Greatest", "Unit", "Netlist", "Bench"],
            amplifier),
        "datasheet_sequencer.rst": table(["Parameter", "Conditions", "Value", "Unit", "Bench"], sequencer),
    }
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, body in tables.items():
        (out / name).write_text(header + body + "\n")
        print(f"wrote {out / name}")


def main():
    parser = argparse.ArgumentParser(description="datasheet tables from a signoff run's spec/values.csv")
    parser.add_argument("values")
    parser.add_argument("run", help="words that name the run, such as the command and commit")
    parser.add_argument("out", help="folder for the two table files")
    arguments = parser.parse_args()
    try:
        write(arguments.values, arguments.run, arguments.out)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")


if __name__ == "__main__":
    main()
