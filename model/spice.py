"""ngspice runs of the model's block decks"""

import re
import subprocess
from pathlib import Path

# the .spiceinit that signoff gives its own decks, so that the model's runs
# read the kit's models as the benches do
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERRORS = re.compile(r"^(error|.*\berror\b.*:|.*simulation interrupted|.*aborted)", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def run(deck_text, folder, name):
    """Run one deck in batch mode in its own folder; return the log text."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or ERRORS.search(text):
        tail = "\n".join(text.splitlines()[-15:])
        raise SpiceError(f"{deck} failed (exit {status}):\n{tail}")
    return text


def printed(text, name):
    """A value printed as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SpiceError(f"the log prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SpiceError(f"{name} = {found[-1]} is not a number") from None
