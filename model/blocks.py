"""Block runs for the converter model"""

import json
import os
import re
import resource
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from meas import offset, settling, wrdata
from model import spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
IP = ROOT / "ip"

# band of the input-referred noise figure
BAND = (1.0, 5e3)

# outputs around zero over which the small-signal gain is fitted
GAIN_SPAN = 0.1

# least output reach on either side that a transfer table must cover
REACH = 1.2

# output common mode, and how far the noise decks' operating point may stray
VCM = 0.8
OP_V1_LIMIT = 1e-3
OP_CM_LIMIT = 10e-3

# outputs within which the transfer decks must hold the common mode
CM_SPAN = 1.0

# virtual-ground noise over input noise at 1 Hz: a loop gain above 100
LOOP_FOLLOW = (0.99, 1.01)

SPARSE = re.compile(r"Using SPARSE", re.IGNORECASE)
KLU = re.compile(r"Using KLU", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")

# Nodes of each integrator's leaf in the P2 configuration with P4. Switches
# that are on join their nodes into one group, and every other node is an AC
# ground. The P side of CD feeds VGN.
INT1_GROUPS = {
    "vgp": ("vgp", "cstopp", "cdtopn"),
    "vgn": ("vgn", "cstopn", "cdtopp"),
    "outp": ("outp",),
    "outn": ("outn",),
}
INT2_GROUPS = {
    "vgp": ("vga", "tp"),
    "vgn": ("vgb", "tn"),
    "outp": ("outp",),
    "outn": ("outn",),
}
TERMINALS = ("vgp", "vgn", "outp", "outn", "0")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


# ---- decks ----

def own_include(line, deck_folder):
    """True for a deck's .include of a cell under ip/, which the netlist replaces."""
    words = line.split()
    if len(words) < 2 or words[0].lower() != ".include":
        return False
    target = (deck_folder / words[1].strip("\"'")).resolve()
    return target.parent == IP.resolve()


def absolute_include(line, deck_folder):
    """The same .include with a relative path made absolute, so it runs elsewhere."""
    words = line.split()
    if len(words) < 2 or words[0].lower() not in (".include", ".lib"):
        return line
    path = words[1].strip("\"'")
    if Path(path).is_absolute():
        return line
    words[1] = str((deck_folder / path).resolve())
    return " ".join(words)


def prepare(deck_path, header, netlist, params=None):
    """Deck text with the corner's header and the netlist in place of its own cells.

    params, a dict from name to expression, is written after the deck's own
    .param lines, so it overrides them.
    """
    deck_path = Path(deck_path)
    lines = deck_path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck_path}: empty deck")
    folder = deck_path.parent.resolve()
    body = [absolute_include(line, folder) for line in lines[1:] if not own_include(line, folder)]

    # put the overrides ahead of the closing .end
    if params:
        end = max((index for index, line in enumerate(body) if line.strip().lower() == ".end"), default=len(body))
        extra = [f".param {name}={{{value}}}" for name, value in params.items()]
        body = body[:end] + extra + body[end:]

    top = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(top + body) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(name, header, netlist, folder, outputs, params=None, sparse=False, deck=None):
    """Run one deck in folder/name and return its log and the CPU time it took."""
    deck = Path(deck) if deck else DECKS / f"{name}.sp"
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(spice.SPICEINIT)
    (where / "run.sp").write_text(prepare(deck, header, netlist, params))
    for output in outputs:
        (where / output).unlink(missing_ok=True)

    # run it
    print(f"running {deck.relative_to(ROOT)} in {where}", flush=True)
    start = cpu_seconds()
    with open(where / "run.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    spent = cpu_seconds() - start
    text = (where / "run.log").read_text(errors="replace")

    # check the log and the tables
    if result.returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {result.returncode}")
    failure = log_failure(text)
    if failure:
        raise SimulationError(f"{where}: {failure}")
    if sparse and (KLU.search(text) or not SPARSE.search(text)):
        raise SimulationError(f"{where}: the run did not use the sparse solver")
    for output in outputs:
        if not (where / output).is_file():
            raise SimulationError(f"{where}: no {output}")
    print(f"{name} took {spent:.1f} s of CPU", flush=True)
    return text, spent


def log_failure(text):
    """The first line of an ngspice log that voids the run, or None."""
    return next((line.strip() for line in text.splitlines() if spice.ERRORS.search(line)), None)


def log_figures(text):
    """Values that a deck echoes as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


# ---- netlist capacitors ----

def spice_number(word):
    """A SPICE value with its scale suffix (1.5f, 20FF, 2meg)."""
    return spice.number(word)


def netlist_lines(path, seen=None):
    """Logical lines of a netlist with its .include files read in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise SimulationError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw or raw.startswith("$") else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            target = Path(words[1].strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(netlist_lines(target, seen))
            continue
        lines.append(line)
    return lines


def subcircuit(lines, cell):
    """Element lines of the first definition of cell, the one that ngspice takes."""
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return body
                body.append(inner)
            break
    raise SimulationError(f"no subcircuit {cell} in the netlist")


def capacitors(netlist, cell, groups):
    """Capacitance between the groups of a cell, as ngspice expressions.

    MIM capacitors become mim(w, l), the deck's function of the corner's own
    capacitance per area, and plain capacitors their values. Capacitors with
    both plates on AC grounds, or both in one group, are left out.
    """
    where = {node: group for group, nodes in groups.items() for node in nodes}
    body = subcircuit(netlist_lines(netlist), cell)
    mims, fixed = {}, {}
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            values = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
            model = next((word for word in words[1:] if "=" not in word and word.lower() in MIM_MODELS), None)
            if model is None:
                continue
            nodes = words[1:3]
            try:
                size = (spice_number(values["w"]), spice_number(values["l"]))
                count = int(spice_number(values.get("mult", values.get("m", "1"))))
            except (KeyError, ValueError):
                raise SimulationError(f"{cell}: unreadable MIM capacitor: {line}") from None
            pair = pair_of(nodes, where)
            if pair:
                mims.setdefault(pair, Counter())[size] += count
        elif kind == "c":
            value = words[3].split("=")[-1]
            try:
                farads = spice_number(value)
            except ValueError:
                raise SimulationError(f"{cell}: unreadable capacitor: {line}") from None
            pair = pair_of(words[1:3], where)
            if pair:
                fixed[pair] = fixed.get(pair, 0.0) + farads

    network = {}
    for first in range(len(TERMINALS)):
        for second in range(first + 1, len(TERMINALS)):
            pair = (TERMINALS[first], TERMINALS[second])
            terms = [f"{count}*mim({w:g}, {l:g})" for (w, l), count in sorted(mims.get(pair, {}).items())]
            if pair in fixed:
                terms.append(f"{fixed[pair]:.6g}")
            network[f"c_{pair[0]}_{pair[1]}"] = " + ".join(terms) if terms else "0"
    return network


def pair_of(nodes, where):
    ends = sorted((where.get(node.lower(), "0") for node in nodes), key=TERMINALS.index)
    if ends[0] == ends[1]:
        return None
    return tuple(ends)


# ---- readers ----

def read_transfer(down_path, up_path, reach=REACH):
    """Input that each output needs, from the tables of a ramp down and a ramp up.

    Each ramp starts from zero. Only the points at which the output is further
    from zero than at any earlier point are kept, so beyond the amplifier's
    reach the table ends, and vout rises strictly along the result.
    """
    sides = []
    for path, sign in ((down_path, -1), (up_path, 1)):
        table = wrdata.read(path)
        vout = sign * wrdata.column(table, "vout", path)
        vin = sign * wrdata.column(table, "vin", path)
        drift = np.abs(wrdata.column(table, "outcm", path) - VCM)[vout <= CM_SPAN]
        if np.any(drift > OP_CM_LIMIT):
            raise wrdata.BadTable(f"{path}: the output common mode strays {np.max(drift) * 1e3:.1f} mV from VCM")
        further = vout > np.maximum.accumulate(np.concatenate([[-np.inf], vout[:-1]])) + 1e-6
        further &= vout > 0
        vout, vin = sign * vout[further], sign * vin[further]
        if len(vout) < 10:
            raise wrdata.BadTable(f"{path}: fewer than ten points move away from zero")
        if np.max(np.abs(vout)) < reach:
            raise wrdata.BadTable(f"{path}: the output reaches {np.max(np.abs(vout)):.3f} V, not {reach} V")
        sides.append((vout, vin))

    vout = np.concatenate([sides[0][0][::-1], sides[1][0]])
    vin = np.concatenate([sides[0][1][::-1], sides[1][1]])
    if np.any(np.diff(vin) <= 0):
        raise wrdata.BadTable(f"{down_path}, {up_path}: the input does not rise with the output")
    return {"vout": vout, "vin": vin}


def gain(transfer, span=GAIN_SPAN):
    """Small-signal gain dvout/dvin, fitted over outputs within span of zero."""
    vout, vin = transfer["vout"], transfer["vin"]
    inside = np.abs(vout) <= span
    if np.count_nonzero(inside) < 3:
        raise wrdata.BadTable("fewer than three points near zero output")
    slope = np.polyfit(vin[inside], vout[inside], 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise wrdata.BadTable("the transfer has no positive gain near zero")
    return float(slope)


def read_noise(path):
    """Densities in V^2/Hz from a table of ngspice's spectra in V/sqrt(Hz)."""
    table = wrdata.read(path)
    freq = wrdata.column(table, "frequency", path)
    onoise = wrdata.column(table, "onoise_spectrum", path)
    inoise = wrdata.column(table, "inoise_spectrum", path)
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise wrdata.BadTable(f"{path}: frequencies do not rise from above zero")
    if np.any(onoise < 0) or np.any(inoise < 0):
        raise wrdata.BadTable(f"{path}: a negative noise spectrum")
    return {"freq": freq, "density": onoise**2, "input_density": inoise**2}


def band_rms(freq, density, low=BAND[0], high=BAND[1]):
    """RMS over a band, integrating a density in V^2/Hz on a log grid."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise wrdata.BadTable(f"the band {low:g} to {high:g} Hz lies outside the table")

    # integrate in log frequency, where the density of white and flicker noise is smooth
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))
    return float(np.sqrt(np.trapezoid(values * grid, np.log(grid))))


# ---- runs ----

def transfer_run(name, header, netlist, folder):
    tables = [f"{name}_down.txt", f"{name}_up.txt"]
    simulate(f"{name}_transfer", header, netlist, folder, tables)
    return read_transfer(*(Path(folder) / f"{name}_transfer" / table for table in tables))


def noise_run(name, header, netlist, folder, network):
    text, _ = simulate(name, header, netlist, folder, [f"{name}.txt"], params=network, sparse=True)
    noise = read_noise(Path(folder) / name / f"{name}.txt")
    if noise["freq"][0] > 1.0 * (1 + 1e-9) or noise["freq"][-1] < 1e9 * (1 - 1e-9):
        raise wrdata.BadTable(f"{name}: the table does not span 1 Hz to 1 GHz")
    decades = np.log10(noise["freq"][-1] / noise["freq"][0])
    if len(noise["freq"]) < 20 * decades:
        raise wrdata.BadTable(f"{name}: fewer than 20 points a decade")
    echoed = log_figures(text)
    capacitance = {key: value for key, value in echoed.items() if key.startswith("c_")}
    if len(capacitance) != len(network):
        raise SimulationError(f"{name}: the deck printed {len(capacitance)} of {len(network)} capacitances")

    # the servos must hold the operating point that the switching sets
    if "op_v1" not in echoed or "op_outcm" not in echoed:
        raise SimulationError(f"{name}: the deck printed no operating point")
    if abs(echoed["op_v1"]) > OP_V1_LIMIT or abs(echoed["op_outcm"] - VCM) > OP_CM_LIMIT:
        raise SimulationError(f"{name}: outputs at {echoed['op_v1']:.4g} V differential, "
                              f"{echoed['op_outcm']:.4g} V common mode")

    # a healthy loop brings the virtual grounds within 1 % of the input noise
    follow = np.sqrt(noise["density"][0] / noise["input_density"][0])
    if not LOOP_FOLLOW[0] < follow < LOOP_FOLLOW[1]:
        raise SimulationError(f"{name}: the virtual grounds carry {follow:.4f} of the input noise at 1 Hz")
    return noise, capacitance


def settle_run(header, netlist, folder):
    simulate("settle", header, netlist, folder,
             ["settle_short.txt", "settle_long.txt", "settle_ends.txt"], deck=ROOT / "benches" / "settle.sp")
    where = Path(folder) / "settle"
    short = wrdata.read(where / "settle_short.txt")
    long = wrdata.read(where / "settle_long.txt")
    ends = wrdata.read(where / "settle_ends.txt")
    errors = settling.window_errors(
        short, long,
        wrdata.column(ends, "short_end", "settle_ends.txt"),
        wrdata.column(ends, "long_end", "settle_ends.txt"),
    )
    return settling.error_pct(errors) / 100, errors / settling.STEP_V


def comparator_run(header, netlist, folder):
    simulate("cmp", header, netlist, folder, ["cmp_ramp.txt"], deck=ROOT / "benches" / "cmp.sp")
    value, _ = offset.offset(offset.cycles(offset.load(Path(folder) / "cmp" / "cmp_ramp.txt")))
    return float(value)


def plain(value):
    """A JSON-ready copy with arrays as lists."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.floating):
        return float(value)
    return value


def parameters(header, netlist, folder):
    """Every block parameter of the model at the header's corner, also written as blocks.json."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    result = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]) if os.environ.get("SIGNOFF_TEMP") else None,
        "vdd": float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None,
    }

    # amplifier transfers in P2
    result["ota1_transfer"] = transfer_run("ota1", header, netlist, folder)
    result["ota2_transfer"] = transfer_run("ota2", header, netlist, folder)

    # amplifier noise with the loops closed in P2
    for name, cell, groups in (("ota1", "wavsti_int1_array", INT1_GROUPS), ("ota2", "wavsti_int2_net", INT2_GROUPS)):
        network = capacitors(netlist, cell, groups)
        noise, capacitance = noise_run(f"{name}_noise", header, netlist, folder, network)
        result[f"{name}_noise"] = {"freq": noise["freq"], "density": noise["density"]}
        result[f"{name}_input_density"] = noise["input_density"]
        result[f"{name}_network_f"] = capacitance

    # settling and the comparator
    result["settle_residue"], result["settle_windows"] = settle_run(header, netlist, folder)
    result["cmp_offset_v"] = comparator_run(header, netlist, folder)

    result["cpu_s"] = cpu_seconds() - start
    result = plain(result)
    (folder / "blocks.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def figures(result):
    """The figures that main prints, by name."""
    found = {}
    for name in ("ota1", "ota2"):
        transfer = {key: np.asarray(value) for key, value in result[f"{name}_transfer"].items()}
        found[f"{name}_gain_db"] = 20 * np.log10(gain(transfer))
        found[f"{name}_noise_uv"] = band_rms(result[f"{name}_noise"]["freq"], result[f"{name}_input_density"]) * 1e6
    found["settle_residue_pct"] = result["settle_residue"] * 100
    found["cmp_offset_uv"] = result["cmp_offset_v"] * 1e6
    found["cpu_s"] = result["cpu_s"]
    return found


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"blocks: {', '.join(missing)} not set")
    try:
        result = parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
        for name, value in figures(result).items():
            wrdata.figure(name, value)
    except (SimulationError, wrdata.BadTable) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
