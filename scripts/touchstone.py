import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hayloft import rf, wrdata  # noqa: E402
from hayloft.corners import CORNERS  # noqa: E402


def main(root, out):
    root, out = Path(root), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        network, _ = rf.read_two_port(root / corner)
        network.name = f"hayloft_lna_{corner}"
        network.comments = f"hayloft-lna, extracted core, corner {corner}, 50 ohm ports"
        network.write_touchstone(network.name, dir=str(out), form="ma")
        print(f"wrote {out / network.name}.s2p")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: touchstone.py SPARAM_RUN_ROOT OUTPUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except wrdata.DataError as error:
        sys.exit(f"touchstone: {error}")
