"""WAVSTI converter model at one corner"""

import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import build, loop, mim, netlist, noise, spectrum

FULL_SCALE = 1.0
TEST_LEVEL_DBFS = -3.0
MISMATCH_SEEDS = tuple(range(1, 21))
SWEEP_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this through signoff, or set it by hand")
    return value


def block_parameters(header, cells, folder, blocks_file):
    """The block runs at this corner, or a file of their results."""
    if blocks_file:
        path = Path(blocks_file)
        try:
            return json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise build.BlockError(f"{path}: {error}") from None
    from model import blocks
    return blocks.parameters(header, cells, folder)


def cpu_seconds():
    """CPU time of this process and of the simulations it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def amplitude(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def noise_sequences(blocks, runs, samples, seed):
    """Virtual-ground noise of both amplifiers at their sampling instants."""
    freq1, density1 = build.density(blocks, "ota1_noise")
    freq2, density2 = build.density(blocks, "ota2_noise")
    rate = spectrum.SAMPLE_RATE
    ota1 = np.empty((runs, samples, loop.OTA1_SLOTS))
    ota2 = np.empty((runs, samples))
    for run in range(runs):
        rng = np.random.default_rng([seed, run])
        slots = loop.OTA1_SLOTS
        ota1[run] = noise.sequence(freq1, density1, slots * rate, slots * samples, rng).reshape(samples, slots)
        ota2[run] = noise.sequence(freq2, density2, rate, samples, rng)
    return ota1, ota2


def in_band_uv(freq, density, gain=1.0):
    """Input-referred rms of a density over the band, for the log."""
    return 1e6 * gain * np.sqrt(noise.integral(freq, density, 1.0, spectrum.BAND))


def plot_spectrum(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.power_spectrum(record)
    power = power / power.max()
    freq = np.fft.rfftfreq(len(record), 1 / spectrum.SAMPLE_RATE)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(freq[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvline(spectrum.BAND, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB of the tone)")
    axes.set_ylim(-160, 5)
    axes.set_title("model output spectrum, -3 dBFS, 2^16 samples, Hann")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_levels(levels, sndr, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(levels, sndr, "o-", markersize=3)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("model SNDR against input level, 5 kHz band")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the converter model at the corner of the environment")
    parser.add_argument("--blocks", help="results of the block runs (JSON) in place of running them")
    parser.add_argument("--length", type=int, default=spectrum.LENGTH, help="record length")
    args = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    # capacitors as drawn or written
    print(f"reading capacitors from {cells}", flush=True)
    caps, sar, signals, parasitic = netlist.read(cells)
    unit_c = mim.capacitance(header, netlist.sizes(caps, sar), folder)
    print("units:", netlist.count(caps), netlist.count(sar), "parasitic F:", parasitic, flush=True)

    # block runs at this corner
    print("running the blocks", flush=True)
    blocks = block_parameters(header, cells, folder, args.blocks)

    # runs: nominal at -3 dBFS, the mismatch seeds, the level sweep
    seeds = [None] + list(MISMATCH_SEEDS) + [None] * len(SWEEP_DBFS)
    dbfs = [TEST_LEVEL_DBFS] * (1 + len(MISMATCH_SEEDS)) + list(SWEEP_DBFS)
    circuit = build.circuit(caps, sar, signals, parasitic, unit_c, blocks, seeds)
    periods = spectrum.PERIODS * args.length // spectrum.LENGTH
    u = np.vstack([spectrum.tone(amplitude(level), length=args.length, periods=periods) for level in dbfs])
    samples = u.shape[1]
    ota1, ota2 = noise_sequences(blocks, len(seeds), samples, seed=2)
    print(f"simulating {len(seeds)} runs of {samples} samples", flush=True)
    codes = loop.simulate(circuit, u, ota1, ota2, rng=np.random.default_rng(3))
    records = loop.levels(codes[:, spectrum.SETTLING:])
    np.save(folder / "model_codes.npy", codes.astype(np.int8))

    figures = [spectrum.sndr_sfdr(record, periods=periods) for record in records]
    sndr = figures[0][0]
    sfdr = [figures[1 + j][1] for j in range(len(MISMATCH_SEEDS))]
    sweep = [figures[0][0]] + [f[0] for f in figures[1 + len(MISMATCH_SEEDS):]]
    sweep_levels = [TEST_LEVEL_DBFS] + list(SWEEP_DBFS)
    order = np.argsort(sweep_levels)
    sweep_levels = np.array(sweep_levels)[order]
    sweep = np.array(sweep)[order]
    for level, value in zip(sweep_levels, sweep):
        print(f"  {level:6.0f} dBFS: SNDR {value:6.1f} dB", flush=True)
    worst = int(np.argmin(sfdr))
    print(f"  SFDR over the mismatch seeds: {min(sfdr):.1f} to {max(sfdr):.1f} dB, least at seed {MISMATCH_SEEDS[worst]}")

    plot_spectrum(records[0], folder / "model_spectrum.png")
    plot_levels(sweep_levels, sweep, folder / "model_sndr_level.png")

    freq1, density1 = build.density(blocks, "ota1_noise")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_min_db = {min(sfdr):.2f}")
    print(f"sfdr_db = {figures[0][1]:.2f}")
    print(f"dr_db = {spectrum.dynamic_range(sweep_levels, sweep):.2f}")
    print(f"ota1_vground_noise_uv = {in_band_uv(freq1, density1):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
