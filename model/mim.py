"""MIM unit capacitance at the corner, and its matching"""

import math

from model import spice

# Matching of the cap_mim_m3_1 area term in the kit's device models (SKY130
# ngspice models, global mismatch parameters: sw_mm_cmim = 4.7e-3, "MIM
# capacitor Ca CBCM data"), applied as sw_mm_cmim / sqrt(wc lc) with
# wc = w + sw_cap_mim_dw and sw_cap_mim_dw = 0.15 um nominal
MATCHING = 4.7e-3
WIDTH_BIAS_UM = 0.15


def sigma(width, length):
    """Relative standard deviation of one unit."""
    return MATCHING / math.sqrt((width + WIDTH_BIAS_UM) * (length + WIDTH_BIAS_UM))


def deck(header, sizes):
    """A deck that prints the capacitance of one unit of each size at 1 MHz."""
    lines = ["WAVSTI MIM unit capacitance", f".include {header}", "vtest top 0 dc 0 ac 1"]
    for j, (width, length) in enumerate(sizes):
        lines.append(f"vsense{j} top plate{j} dc 0")
        lines.append(f"xunit{j} plate{j} 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for j in range(len(sizes)):
        lines.append(f"let c{j} = imag(i(vsense{j}))/(2*pi*1e6)")
        lines.append(f'echo "unit{j}_f = $&c{j}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance(header, sizes, folder):
    """Unit capacitance in farads for each size (w, l)."""
    log = spice.run(deck(header, sizes), folder, "mim")
    values = {}
    for j, size in enumerate(sizes):
        value = abs(spice.printed(log, f"unit{j}_f"))
        if not 1e-15 < value < 1e-11:
            raise spice.SpiceError(f"unit {size} reads {value:g} F")
        values[size] = value
    return values
