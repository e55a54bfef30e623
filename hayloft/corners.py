import tomllib
from pathlib import Path

from hayloft.wrdata import DataError

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "hayloft.limits.toml"


def read_corners(path=LIMITS):
    """Corner names of a limits file in its order, each with a label of process, supply and temperature."""
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path}: missing")
    try:
        tables = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    if not tables:
        raise DataError(f"{path}: no [[corner]] tables")
    corners = {}
    for table in tables:
        try:
            corners[table["name"]] = f"{table['process']}, {table['vdd']:g} V, {table['temp']:g} C"
        except (KeyError, TypeError, ValueError):
            raise DataError(f"{path}: corner {table.get('name', '?')} lacks its process, vdd or temp") from None
    return corners


CORNERS = read_corners()
