"""Block and modulator decks with the cells that signoff supplies"""

from pathlib import Path

from model import netlist

ROOT = Path(__file__).resolve().parent.parent


def prepare(deck_path, header, cells):
    """A deck's text with signoff's header and cells in place of its own copies.

    Included files under benches/ are taken in whole; a file whose every
    subcircuit the cells define is dropped; any other include is made
    absolute. $ROOT becomes the project's root.
    """
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise FileNotFoundError(f"{deck_path}: no such deck")
    supplied = set(netlist.read_subckts(cells))
    lines = deck_path.read_text().splitlines()
    body = expand(lines[1:], deck_path.parent, supplied)
    head = [lines[0], f".include {header}", f".include {cells}"]
    return "\n".join(head + body).replace("$ROOT", str(ROOT)) + "\n"


def expand(lines, folder, supplied):
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".include":
            out.append(line)
            continue
        target = (folder / words[1].strip("\"'")).resolve()
        if not target.is_file():
            raise FileNotFoundError(f"{target}: included but missing")
        defined = set(netlist.read_subckts(target))
        if target.suffix == ".inc":
            out += expand(target.read_text().splitlines(), target.parent, supplied)
        elif defined and defined <= supplied:
            continue
        else:
            out.append(f".include {target}")
    return out
