import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import rf, wrdata  # noqa: E402
from hayloft.corners import CORNERS  # noqa: E402

BAND_GHZ = (0.8, 2.5)


def corner_folders(root):
    folders = {corner: Path(root) / corner for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise wrdata.DataError(f"no sparam run in {', '.join(missing)}")
    return folders


# S-PARAMETERS AND NOISE AT THE FIVE CORNERS

def sparam(root, out):
    figure, axes = plt.subplots(2, 2, figsize=(9.0, 6.4), sharex=True)
    panels = {"S21 (dB)": axes[0, 0], "NF (dB)": axes[0, 1], "S11 (dB)": axes[1, 0], "S22 (dB)": axes[1, 1]}

    for corner, folder in corner_folders(root).items():
        network, _ = rf.read_two_port(folder)
        ghz = network.f / 1e9
        names, noise = wrdata.read_table(folder / "noise_wide.txt")
        nf_db = rf.noise_figure_db(noise[:, names.index("inoise_spectrum")])
        panels["S21 (dB)"].plot(ghz, rf.db20(network.s[:, 1, 0]), label=CORNERS[corner])
        panels["NF (dB)"].plot(noise[:, 0] / 1e9, nf_db, label=CORNERS[corner])
        panels["S11 (dB)"].plot(ghz, rf.db20(network.s[:, 0, 0]), label=CORNERS[corner])
        panels["S22 (dB)"].plot(ghz, rf.db20(network.s[:, 1, 1]), label=CORNERS[corner])

    limits = {"S21 (dB)": (-10, 20), "NF (dB)": (0, 10), "S11 (dB)": (-30, 0), "S22 (dB)": (-30, 0)}
    for name, axis in panels.items():
        axis.axvspan(*BAND_GHZ, color="0.92")
        axis.set_xscale("log")
        axis.set_ylim(*limits[name])
        axis.set_ylabel(name)
        axis.grid(True, which="both", alpha=0.4)
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    panels["S21 (dB)"].legend(loc="lower center", fontsize=7)
    figure.suptitle("hayloft-lna, extracted core and bias, five corners")
    save(figure, Path(out) / "sparam_corners.png")


# WAKE-UP WAVEFORM

def wakeup(run, out):
    names = ["v(en)", "v(ready)", "i(vsense1)", "i(vsense2)", "i(vsense3)", "v(rf_emf)", "v(rfout)",
             "v(mute_req)", "v(xlna.mute)"]
    time, vectors = wrdata.read_wrdata(Path(run) / "system_wave.txt", [f"{name}|real" for name in names])
    us = time * 1e6
    window = us <= 3.2

    figure, (logic_axis, current_axis) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    traces = {"EN": "v(en)", "MUTE_REQ": "v(mute_req)", "MUTE": "v(xlna.mute)", "READY": "v(ready)"}
    for row, (label, name) in enumerate(traces.items()):
        logic_axis.plot(us[window], vectors[name][window] + 2.2 * (len(traces) - 1 - row))
    logic_axis.set_yticks([2.2 * (len(traces) - 1 - row) for row in range(len(traces))], list(traces))
    logic_axis.grid(True, alpha=0.4)

    for stage in (1, 2, 3):
        current_ma = vectors[f"i(vsense{stage})"][window] * 1e3
        current_axis.plot(us[window], current_ma, label=f"stage {stage}")
    current_axis.set_ylabel("stage current (mA)")
    current_axis.set_xlabel("time (us)")
    current_axis.legend(loc="lower right")
    current_axis.grid(True, alpha=0.4)
    figure.suptitle(f"hayloft-lna wake-up, extracted core and bias, {CORNERS['tt']}")
    save(figure, Path(out) / "wakeup_tt.png")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from signoff sim run folders")
    commands = parser.add_subparsers(dest="plot", required=True)
    sparam_command = commands.add_parser("sparam", help="folder holding one sparam run for each corner")
    sparam_command.add_argument("root")
    sparam_command.add_argument("out")
    wakeup_command = commands.add_parser("wakeup", help="folder of one system run")
    wakeup_command.add_argument("run")
    wakeup_command.add_argument("out")
    arguments = parser.parse_args()
    try:
        if arguments.plot == "sparam":
            sparam(arguments.root, arguments.out)
        else:
            wakeup(arguments.run, arguments.out)
    except wrdata.DataError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
