"""WAVSTI modulator as built, sample by sample

All voltages are differential, in volts, with Vr = VREFP - VREFN = 1 V, so
the input's full scale is +/-1 V and code k stands for (2k - 7)/7. Each
array holds one value per run, so that one pass simulates many runs.
"""

from dataclasses import dataclass, field

import numpy as np

VR = 1.0
VQ = 2 / 7
BOLTZMANN = 1.380649e-23

# DAC pulse polarity of each code in firing order: palindromic, majority first
PATTERNS = ("0000000", "0001000", "0010100", "0011100", "1100011", "1101011", "1110111", "1111111")
SIGNS = np.array([[1 if bit == "1" else -1 for bit in pattern] for pattern in PATTERNS])

# Noise events of OTA1 in a sample: the ends of the seven P4 windows, which
# are slots 1 to 7 of eight equal slots
OTA1_SLOTS = 8


@dataclass
class Amplifier:
    """DC transfer of an OTA in its integrator: the differential virtual-ground
    voltage that holds each differential output."""

    vout: np.ndarray
    vground: np.ndarray

    def __post_init__(self):
        self.vout = np.asarray(self.vout, float)
        self.vground = np.asarray(self.vground, float)
        if self.vout.ndim != 1 or len(self.vout) < 3 or self.vout.shape != self.vground.shape:
            raise ValueError("an amplifier needs matching vout and vground tables of three points or more")
        if np.any(np.diff(self.vout) <= 0):
            raise ValueError("the amplifier's vout table must rise")

    def __call__(self, vout):
        # Beyond the table the amplifier has no gain left: the swing ends there
        return np.interp(vout, self.vout, self.vground)

    @classmethod
    def ideal(cls):
        return cls([-10.0, 0.0, 10.0], [0.0, 0.0, 0.0])

    @classmethod
    def linear(cls, gain, span=2.0):
        vout = np.array([-span, 0.0, span])
        return cls(vout, -vout / gain)


@dataclass
class Circuit:
    """Capacitors (F, one value per run), amplifiers and errors of the modulator."""

    cs: np.ndarray
    cf: np.ndarray
    cd: np.ndarray
    cp1: float
    cs2: np.ndarray
    cf2: np.ndarray
    cp2: float
    sar: dict
    signals: dict
    ota1: Amplifier = field(default_factory=Amplifier.ideal)
    ota2: Amplifier = field(default_factory=Amplifier.ideal)
    residue: float = 0.0
    offset: float = 0.0
    temp_c: float = 27.0
    thermal: bool = True

    @property
    def runs(self):
        return len(self.cs)


def ktc(circuit, capacitance, rng, shape):
    """Differential kT/C noise of a pair of capacitors, one draw per run."""
    if not circuit.thermal or rng is None:
        return np.zeros(shape)
    kelvin = circuit.temp_c + 273.15
    return rng.standard_normal(shape) * np.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def settle(amplifier, charge, cnode, cf, vnoise, guess):
    """Output that holds the virtual-ground node's charge, with the amplifier's
    own virtual-ground voltage (its finite gain) and its noise:
    cf (vg - vout) + (cnode - cf) vg = charge, vg = g(vout) + vnoise."""
    vout = guess
    for _ in range(3):
        vout = (cnode * (amplifier(vout) + vnoise) - charge) / cf
    return vout, amplifier(vout) + vnoise


def simulate(circuit, u, ota1_noise=None, ota2_noise=None, rng=None):
    """Codes of each run for input u (runs x samples), from reset.

    ota1_noise (runs x samples x 8) and ota2_noise (runs x samples) are the
    amplifiers' virtual-ground noise at their sampling instants; rng draws
    the kT/C noise of every capacitor that samples.
    """
    u = np.asarray(u, float)
    runs, samples = u.shape
    if runs != circuit.runs:
        raise ValueError(f"{runs} input rows for {circuit.runs} runs")
    if ota1_noise is None:
        ota1_noise = np.zeros((runs, samples, OTA1_SLOTS))
    if ota2_noise is None:
        ota2_noise = np.zeros((runs, samples))
    if ota1_noise.shape != (runs, samples, OTA1_SLOTS) or ota2_noise.shape != (runs, samples):
        raise ValueError("noise arrays don't match the input")

    cs, cf, cd, cp1 = circuit.cs, circuit.cf, circuit.cd, circuit.cp1
    cs2, cf2, cp2 = circuit.cs2, circuit.cf2, circuit.cp2
    sar = circuit.sar
    sar_total = sum(sar.values())
    codes = np.zeros((runs, samples), dtype=int)
    rows = np.arange(runs)

    # reset: both outputs shorted, the nodes' charge that of a zero output
    v1 = np.zeros(runs)
    v2 = np.zeros(runs)
    q1 = (cf + cp1) * circuit.ota1(v1)
    q2 = (cf2 + cp2) * circuit.ota2(v2)

    for n in range(samples):
        # quantizer: bottom plates hold U, V1 and V2, then step to VQP or VQN
        held = {"u": u[:, n], "v1": v1, "v2": v2}
        sampled = sum(sar[bit] * held[circuit.signals[bit]] for bit in sar)
        top_noise = ktc(circuit, sar_total, rng, runs)
        code = np.zeros(runs, dtype=int)
        for weight, bit in ((4, "b2"), (2, "b1"), (1, "b0")):
            trial = code | weight
            levels = {"b2": trial >> 2 & 1, "b1": trial >> 1 & 1, "b0": trial & 1, "spare": 0}
            stepped = sum(sar[b] * VQ * (2 * levels[b] - 1) for b in sar)
            top = (stepped - sampled) / sar_total + circuit.offset + top_noise
            code = np.where(top < 0, trial, code)
        codes[:, n] = code

        # integrator 2 samples V1 in P1
        v1_sampled = v1 + ktc(circuit, cs2, rng, runs) * np.sqrt(2)

        # integrator 1: CS samples U in P1 and joins the virtual ground in P2
        u_sampled = u[:, n] + ktc(circuit, cs, rng, runs) * np.sqrt(2)
        q1 = q1 - cs * u_sampled
        signs = SIGNS[code]
        for j in range(7):
            # CD charged to -/+Vr in P3, dumped in P4
            dac = -signs[rows, j] * VR + ktc(circuit, cd, rng, runs) * np.sqrt(2)
            q1 = q1 - cd * dac
            cnode = cf + cp1 + cs + cd
            v1, vground = settle(circuit.ota1, q1, cnode, cf, ota1_noise[:, n, j + 1], v1)

            # CD leaves at the end of P4, CS with the last one; a loop that
            # has not settled leaves the virtual ground short of its final level
            lag = -circuit.residue * cd * dac / cnode
            q1 = q1 - cd * (vground + lag)
            if j == 6:
                q1 = q1 - cs * (vground + lag)
        v1, _ = settle(circuit.ota1, q1, cf + cp1, cf, ota1_noise[:, n, 7], v1)

        # integrator 2 in P2
        q2 = q2 - cs2 * v1_sampled
        v2, vground2 = settle(circuit.ota2, q2, cf2 + cp2 + cs2, cf2, ota2_noise[:, n], v2)
        q2 = q2 - cs2 * vground2
        v2, _ = settle(circuit.ota2, q2, cf2 + cp2, cf2, ota2_noise[:, n], v2)
    return codes


def levels(codes):
    """Output level of each code, in volts of the input."""
    return (2 * np.asarray(codes) - 7) / 7 * VR
