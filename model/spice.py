"""ngspice runs of the model's block decks"""

import re
import subprocess
import time
from pathlib import Path

# the .spiceinit that signoff gives its own decks, so that the model's runs
# read the kit's models as the benches do
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines of an ngspice log that void a run. A d_source whose table can't be
# read only prints a message and holds its outputs low.
ERRORS = re.compile(
    r"^\s*error\b|\berror\b.*:|aborted|simulation interrupted|timestep too small|"
    r"singular matrix|no such vector|source stepping failed|file was not read successfully",
    re.IGNORECASE | re.MULTILINE,
)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SpiceError(RuntimeError):
    pass


def run(deck_text, folder, name, progress_s=None):
    """Run one deck in batch mode in its own folder; return the log text.

    With progress_s, a line is printed that often while ngspice runs.
    """
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        while progress_s and process.poll() is None:
            time.sleep(5)
            elapsed = time.monotonic() - started
            if elapsed // progress_s != (elapsed - 5) // progress_s:
                print(f"{name}: {elapsed / 60:.0f} min", flush=True)
        status = process.wait()
    text = log.read_text(errors="replace")
    if status != 0 or ERRORS.search(text):
        tail = "\n".join(text.splitlines()[-15:])
        raise SpiceError(f"{deck} failed (exit {status}):\n{tail}")
    return text


def number(word):
    """A SPICE value with its scale suffix (1.5f, 20FF, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise ValueError(f"not a number: {word}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for key in ("meg", "mil", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(key):
            return value * SCALES[key]
    if suffix:
        raise ValueError(f"not a number: {word}")
    return value


def printed(text, name):
    """A value printed as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise SpiceError(f"the log prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SpiceError(f"{name} = {found[-1]} is not a number") from None
