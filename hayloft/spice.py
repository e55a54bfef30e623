import os
import re
import subprocess
from pathlib import Path

from hayloft.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]

# The settings of the .spiceinit that signoff writes for every run, for decks run outside it.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"cannot open|unable to open|undefined parameter|not a valid .* line", re.I | re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; run this through signoff")
    return value


def run(folder, name, text, reuse=False):
    """Writes the deck NAME.sp into folder, runs ngspice on it there and returns its log.

    With reuse, a deck of the same text whose log is already in folder is not run again, so
    that a long sweep stopped by a later check can be read again.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    if reuse and deck.exists() and log.exists() and deck.read_text() == text:
        return _checked(name, log, log.read_text(errors="replace"))
    deck.write_text(text)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise DataError(f"ngspice exited with {done.returncode} on {name}; see {log}")
    return _checked(name, log, text)


def _checked(name, log, text):
    if failure := FAILED.search(text):
        raise DataError(f"{name}: {failure.group(0).strip()}; see {log}")
    # signoff runs every deck with ngbehavior=hsa, and the kit's models read differently without it.
    if "Compatibility modes selected: hs a" not in text:
        raise DataError(f"{name}: ngspice did not run with ngbehavior=hsa")
    return text


def run_deck(path, folder, header, cells, values=None, run_name=None, reuse=False):
    """Runs the deck at path on the given header and cells, in folder, and returns its log.

    values replaces each $KEY of the deck ($ROOT is the project's root), and run_name names
    the deck and log in folder.
    """
    path = Path(path)
    title, body = path.read_text().split("\n", 1)
    for key, value in {"ROOT": str(ROOT), **(values or {})}.items():
        body = body.replace(f"${key}", str(value))
    if unset := re.search(r"\$[A-Z]+\b", body):
        raise DataError(f"{path.name}: {unset.group(0)} is not set")
    return run(folder, run_name or path.stem, f"{title}\n.include \"{header}\"\n.include \"{cells}\"\n{body}", reuse)
