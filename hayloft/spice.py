import os
import re
import subprocess

from hayloft.wrdata import DataError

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


def run(folder, name, text):
    """Writes the deck NAME.sp into folder, runs ngspice on it there and returns its log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise DataError(f"ngspice exited with {done.returncode} on {name}; see {log}")
    if failure := FAILED.search(text):
        raise DataError(f"{name}: {failure.group(0).strip()}; see {log}")
    # signoff runs every deck with ngbehavior=hsa, and the kit's models read differently without it.
    if "Compatibility modes selected: hs a" not in text:
        raise DataError(f"{name}: ngspice did not run with ngbehavior=hsa")
    return text
