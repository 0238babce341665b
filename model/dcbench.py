"""WAVSTI modulator at 0.8 of full scale DC, and the model at the same input"""

import argparse
import sys
from pathlib import Path

import numpy as np

from meas import dcrun
from model import bench, build, decks, loop, mim, netlist, spice

DECK = decks.ROOT / "benches" / "dc.sp"
INPUT_V = 0.8
CYCLES = 64
FULL_SCALE = 2.0
PROGRESS_S = 120


def mean_level(codes, cycles=CYCLES):
    codes = np.asarray(codes)
    if len(codes) < cycles:
        raise ValueError(f"{len(codes)} conversions, {cycles} needed")
    return float(loop.levels(codes[-cycles:]).mean())


def difference_pct(model_codes, transistor_codes, cycles=CYCLES):
    """Mean output of the model less that of the transistors, in % of full scale."""
    return 100 * (mean_level(model_codes, cycles) - mean_level(transistor_codes, cycles)) / FULL_SCALE


def main(argv=None):
    parser = argparse.ArgumentParser(description="the dc run and the model's agreement at the corner of the environment")
    parser.add_argument("--blocks", help="results of the block runs (JSON) in place of running them")
    args = parser.parse_args(argv)
    header = bench.environment("SIGNOFF_HEADER")
    cells = bench.environment("SIGNOFF_NETLIST")
    folder = Path(bench.environment("SIGNOFF_DIR"))

    # transistors first: the long run
    print(f"transistor run at {INPUT_V} V, {CYCLES} cycles", flush=True)
    log = spice.run(decks.prepare(DECK, header, cells), folder, "dc", progress_s=PROGRESS_S)
    stream = dcrun.report(folder / "dc", INPUT_V, log)

    # the power-on state that the deck prints: reset levels and the SAR booster
    for name in ("p2r[0]", "rstr[0]", "boost[0]"):
        print(f"{name} = {spice.printed(log, name):.4g}")

    # the code at the first P1 edge is the reset value, before any conversion
    transistors = stream[1:]

    # the model at the same input, noiseless as the transient is
    caps, sar, signals, parasitic = netlist.read(cells)
    unit_c = mim.capacitance(header, netlist.sizes(caps, sar), folder)
    blocks = bench.block_parameters(header, cells, folder, args.blocks)
    circuit = build.circuit(caps, sar, signals, parasitic, unit_c, blocks, [None], thermal=False)
    model = loop.simulate(circuit, np.full((1, len(transistors)), INPUT_V))[0]

    same = int(np.sum(model == transistors))
    print(f"model and transistors give the same code in {same} of {len(transistors)} conversions", flush=True)
    print(f"transistors_level = {mean_level(transistors):.5f}")
    print(f"model_level = {mean_level(model):.5f}")
    print(f"agree_err_pct = {abs(difference_pct(model, transistors)):.4f}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
