"""Capacitor groups of the modulator as drawn or written in its netlist"""

from collections import defaultdict
from pathlib import Path

from model import spice

MIM = "sky130_fd_pr__cap_mim_m3_1"
BOOTSTRAP = "wavsti_swboot"

# Terminal pairs of each group, P side then N side, by net name
INT1_GROUPS = {
    "cf": (("vgp", "outp"), ("vgn", "outn")),
    "cs": (("cstopp", "csbotp"), ("cstopn", "csbotn")),
    "cd": (("cdtopp", "cdbotp"), ("cdtopn", "cdbotn")),
}
INT2_GROUPS = {
    "cs2": (("tp", "bp"), ("tn", "bn")),
    "cf2": (("vga", "outp"), ("vgb", "outn")),
}

# SAR bottom plates: the bit each one holds in the search, P side then N side
SAR_PLATES = {"b2": ("b2p", "b2n"), "b1": ("b1p", "b1n"), "b0": ("b0p", "b0n"), "spare": ("bsp", "bsn")}
SAR_TOPS = ("topp", "topn")
# Gate capacitance in saturation, 2/3 of Cox = 8.3 fF/um2 for the 4.1 nm
# oxide of the 1.8 V devices
GATE_CAPACITANCE = 2 / 3 * 8.3e-3

SAR_INPUTS = {"up": "u", "un": "u", "v1p": "v1", "v1n": "v1", "v2p": "v2", "v2n": "v2"}


class NetlistError(ValueError):
    pass


def read_subckts(path):
    """Subcircuits of a SPICE file: name -> (ports, instance lines split into words)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            target = Path(words[1].strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            subckts.update(read_subckts(target))
        elif keyword == ".subckt":
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xc":
            subckts[current][1].append(words)
    return subckts


def instance(words):
    """Nets, model and parameters of an X line."""
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nets.append(word.lower())
    if not nets:
        raise NetlistError(f"instance {words[0]} has no model")
    return nets[:-1], nets[-1], params


def number(text):
    """A SPICE number with an optional scale suffix."""
    try:
        return spice.number(text)
    except ValueError:
        raise NetlistError(f"can't read the number {text!r}") from None


def flatten(subckts, top, prefix="", mapping=None):
    """Flat MIM units (net a, net b, w, l), bootstraps (in, out) and loads (net, F) below top."""
    if top not in subckts:
        raise NetlistError(f"subcircuit {top} is not in the netlist")
    ports, body = subckts[top]
    mapping = mapping or {p: p for p in ports}

    def net(name):
        return mapping.get(name, prefix + name)

    units, bootstraps, loads = [], [], []
    for words in body:
        if words[0][0].lower() == "c":
            farads = number(words[3])
            loads += [(net(words[1].lower()), farads), (net(words[2].lower()), farads)]
            continue
        nets, model, params = instance(words)
        if "fet" in model and len(nets) == 4:
            area = number(params["w"]) * number(params["l"]) * 1e-12
            loads.append((net(nets[1]), GATE_CAPACITANCE * area))
        elif model == MIM:
            units.append((net(nets[0]), net(nets[1]), number(params["w"]), number(params["l"])))
        elif model == BOOTSTRAP:
            bootstraps.append((net(nets[0]), net(nets[1])))
        elif model in subckts:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(nets):
                raise NetlistError(f"{words[0]} in {top} has {len(nets)} nets, {model} {len(inner_ports)} ports")
            inner = dict(zip(inner_ports, (net(n) for n in nets)))
            more = flatten(subckts, model, prefix + words[0].lower() + "/", inner)
            units += more[0]
            bootstraps += more[1]
            loads += more[2]
    return units, bootstraps, loads


def base(name):
    """A net's own name, without the instance path of a schematic or an extraction."""
    name = name.rsplit("/", 1)[-1]
    if name.startswith("x") and "_" in name:
        name = name.split("_", 1)[1]
    return name


def groups(units, pairs, cell):
    """Units (w, l) of each named group, a list for each side."""
    found = {}
    for group, sides in pairs.items():
        found[group] = []
        for a, b in sides:
            side = [(w, l) for x, y, w, l in units if {base(x), base(y)} == {a, b}]
            if not side:
                raise NetlistError(f"{cell}: no capacitor between {a} and {b}")
            found[group].append(side)
    return found


def sar_groups(subckts):
    """SAR units of each bit, a list for each side, and the loop signal each bit tracks."""
    units, bootstraps, _ = flatten(subckts, "wavsti_sar")
    source = {base(out): base(into) for into, out in bootstraps}
    found, signals = {}, {}
    for bit, plates in SAR_PLATES.items():
        found[bit] = []
        for top, plate in zip(SAR_TOPS, plates):
            side = [(w, l) for x, y, w, l in units if {base(x), base(y)} == {top, plate}]
            if not side:
                raise NetlistError(f"wavsti_sar: no capacitor between {top} and {plate}")
            found[bit].append(side)
            tracked = SAR_INPUTS.get(source.get(plate))
            if tracked is None:
                raise NetlistError(f"wavsti_sar: {plate} tracks no loop input")
            if signals.setdefault(bit, tracked) != tracked:
                raise NetlistError(f"wavsti_sar: the two sides of {bit} track different inputs")
    return found, signals


def read(path):
    """Every capacitor group that the model needs, from one netlist."""
    subckts = read_subckts(path)
    int1, _, loads1 = flatten(subckts, "wavsti_int1")
    int2, _, loads2 = flatten(subckts, "wavsti_int2")
    caps = groups(int1, INT1_GROUPS, "wavsti_int1")
    caps.update(groups(int2, INT2_GROUPS, "wavsti_int2"))
    parasitic = {
        "cp1": parasitic_load(loads1, ("vgp", "vgn")),
        "cp2": parasitic_load(loads2, ("vga", "vgb")),
    }
    sar, signals = sar_groups(subckts)
    return caps, sar, signals, parasitic


def parasitic_load(loads, nets):
    """Mean wire and gate capacitance on a pair of virtual grounds, in farads."""
    sides = [sum(farads for net, farads in loads if base(net) == name) for name in nets]
    if min(sides) <= 0:
        raise NetlistError(f"no load found on {nets[0]} and {nets[1]}")
    return sum(sides) / 2


def sizes(caps, sar):
    """The distinct unit sizes (w, l) of all groups."""
    found = set()
    for group in list(caps.values()) + list(sar.values()):
        for side in group:
            found.update(side)
    return sorted(found)


def count(caps):
    """Units in each group, for the log."""
    table = defaultdict(list)
    for group, sides in caps.items():
        table[group] = [len(side) for side in sides]
    return dict(table)
