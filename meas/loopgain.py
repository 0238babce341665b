"""Crossover and phase margin of a loop from its return ratio, and the
amplifier's saturation margins.

The bench writes loop_p1.txt and loop_p2.txt in $SIGNOFF_DIR: frequency and
the complex return ratio T, large and positive at low frequency. It may also
write op_devices.txt, ngspice's `show m : id vds vdsat l` of the operating
point, from which the margins of the amplifier's devices are read.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import wrdata

CONFIGURATIONS = ("p1", "p2")
PARAMETERS = ("id", "vds", "vdsat", "l")

# Devices under the amplifier, and the gate length below which a device is a
# switch or a logic gate, which runs in triode or off.
AMPLIFIER = "m.xota."
SHORTEST_ANALOG = 0.5e-6


def frequency_table(frequency, values, what="loop"):
    """A frequency column and its complex values as arrays, three or more
    points at rising frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.size < 3 or frequency.size != values.size:
        raise wrdata.BadTable(f"a {what} table needs three or more points")
    if np.any(np.diff(frequency) <= 0):
        raise wrdata.BadTable("frequencies must rise")
    return frequency, values


def margin(frequency, ratio, least=10):
    """Crossover frequency (Hz) and phase margin (deg) of a return ratio T,
    whose magnitude at the lowest frequency must exceed least."""
    frequency, ratio = frequency_table(frequency, ratio, "loop")

    # check the loop is negative feedback with gain to spare
    magnitude = np.abs(ratio)
    if magnitude[0] <= least or ratio[0].real <= 0 or abs(ratio[0].imag) > ratio[0].real:
        raise wrdata.BadTable(f"T at {frequency[0]:g} Hz is {ratio[0]:.3g}, not large and positive")

    # find the first fall through unity
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise wrdata.BadTable("T never falls below unity")
    upper = below[0]
    lower = upper - 1
    share = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    log_crossover = math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower]))

    # unwrap the phase from low frequency and read it at the crossover
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase_crossover = phase[lower] + share * (phase[upper] - phase[lower])
    return math.exp(log_crossover), 180.0 + phase_crossover


def read_loop(path):
    table = wrdata.read(path)
    names = list(table)
    if len(names) != 2 or not np.iscomplexobj(table[names[1]]):
        raise wrdata.BadTable(f"{path}: expected frequency and one complex vector, got {', '.join(names)}")
    return table[names[0]], table[names[1]]


def read_devices(path):
    """Devices of a `show` table, each a dict of name and the parameters."""
    path = Path(path)
    if not path.is_file():
        raise wrdata.BadTable(f"{path}: no such table")
    devices, block = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            block = [{"name": name} for name in words[1:]]
            devices.extend(block)
        elif words[0] in PARAMETERS and block:
            if len(words) != len(block) + 1:
                raise wrdata.BadTable(f"{path}: {words[0]} has {len(words) - 1} values for {len(block)} devices")
            for device, word in zip(block, words[1:]):
                try:
                    device[words[0]] = float(word)
                except ValueError:
                    raise wrdata.BadTable(f"{path}: {words[0]} of {device['name']} is {word}") from None
    for device in devices:
        missing = [name for name in PARAMETERS if name not in device]
        if missing:
            raise wrdata.BadTable(f"{path}: {device['name']} lacks {', '.join(missing)}")
    return devices


def saturation_margins(devices, prefix=AMPLIFIER, shortest=SHORTEST_ANALOG):
    """|Vds| beyond |Vdsat| of every analog device under the prefix, in volts."""
    margins = [(device["name"], abs(device["vds"]) - abs(device["vdsat"]), device)
               for device in devices if device["name"].startswith(prefix) and device["l"] >= shortest]
    if not margins:
        raise wrdata.BadTable(f"no device under {prefix} with a gate of {shortest * 1e6:g} um or more")
    return margins


def main(folder):
    results = {}
    devices = Path(folder) / "op_devices.txt"
    if devices.exists():
        print(f"reading {devices}", flush=True)
        margins = saturation_margins(read_devices(devices))
        for name, extra, device in margins:
            print(f"op {name} {abs(device['id']) * 1e6:.3f} uA, vds {abs(device['vds']):.3f} V, "
                  f"vdsat {abs(device['vdsat']):.3f} V, margin {extra:.3f} V", flush=True)
        print(f"{len(margins)} devices under the amplifier", flush=True)
        wrdata.figure("op_margin_v", min(extra for _, extra, _ in margins))
    for configuration in CONFIGURATIONS:
        path = Path(folder) / f"loop_{configuration}.txt"
        print(f"reading {path}", flush=True)
        results[configuration] = margin(*read_loop(path))
    for configuration, (crossover, phase_margin) in results.items():
        wrdata.figure(f"ugf_{configuration}_mhz", crossover / 1e6)
        wrdata.figure(f"pm_{configuration}_deg", phase_margin)
    wrdata.figure("pm_deg", min(phase_margin for _, phase_margin in results.values()))


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
