import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import rf, wrdata  # noqa: E402


def main(run, out, netlist):
    run, out = Path(run), Path(out)
    network, _ = rf.read_two_port(run)
    frequency = network.f
    names, noise = wrdata.read_table(run / "noise.txt")
    noise_frequency = noise[:, 0]
    nf_db = rf.noise_figure_db(noise[:, names.index("inoise_spectrum")])

    figure, (gain_axis, noise_axis) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    ghz = frequency / 1e9
    gain_axis.plot(ghz, rf.db20(network.s[:, 1, 0]), label="S21")
    gain_axis.plot(ghz, rf.db20(network.s[:, 0, 0]), label="S11")
    gain_axis.plot(ghz, rf.db20(network.s[:, 1, 1]), label="S22")
    gain_axis.axvspan(0.8, 2.5, color="0.92")
    gain_axis.set_ylabel("dB")
    gain_axis.set_ylim(-25, 20)
    gain_axis.legend(loc="lower left")
    gain_axis.grid(True, which="both", alpha=0.4)
    gain_axis.set_title(f"hayloft-lna, {netlist}, tt, 1.8 V, 27 C")

    noise_axis.plot(noise_frequency / 1e9, nf_db, label="NF")
    noise_axis.plot(ghz, rf.mu_factor(network), label="mu")
    noise_axis.axvspan(0.8, 2.5, color="0.92")
    noise_axis.set_xscale("log")
    noise_axis.set_xlabel("frequency (GHz)")
    noise_axis.set_ylabel("NF (dB), mu")
    noise_axis.set_ylim(0, 6)
    noise_axis.legend(loc="upper right")
    noise_axis.grid(True, which="both", alpha=0.4)

    out.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out / "sparam_tt.png", dpi=90)
    print(f"wrote {out / 'sparam_tt.png'}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_sparam.py RUN_FOLDER OUTPUT_FOLDER NETLIST_LABEL")
    try:
        main(*sys.argv[1:])
    except wrdata.DataError as error:
        sys.exit(f"plot_sparam: {error}")
