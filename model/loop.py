# ==============================================================================
# loop.py                      second-order loop with measured errors
# ==============================================================================
"""The Rhoven loop as difference equations, in volts, with the errors that
the block runs measure.

    x1[n+1] = x1[n] - leak1(x1) x1[n] + g1 (a1 u[n] - b1 vref v[n]) + e1[n]
    x2[n+1] = x2[n] - leak2(x2) x2[n] + g2 (a2 (x1[n] + h1[n]) - b2 vref v[n]) + e2[n]
    v[n]    = sign(x2[n] + h2[n] + offset + hysteresis v[n-1] / 2)

with a = Cs/Cint, b = Cdac/Cint, leak(x) = (Cs + Cdac + Cp)/(A(x) Cint) and
g the share of the step that settles in one p2 phase. e is the noise that
a sample leaves in an integrator (kT/C of the sampling phase and the
integrating phase's own noise), h the noise of the hold phase, seen by the
next stage only.
"""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
VREF = 0.8
OSR = 128
SAMPLE_RATE = 256e3


class BadParameters(ValueError):
    pass


class MissingBlock(KeyError):
    pass


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise BadParameters(f"{name} is not finite")


# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

@dataclass
class Integrator:
    """One SC integrator: capacitors per side (F), gain against output, settling."""

    cs: float
    cdac: float
    cint: float
    cp: float = 0.0
    x: np.ndarray = field(default_factory=lambda: np.array([-2.0, 2.0]))
    gain: np.ndarray = field(default_factory=lambda: np.array([1e9, 1e9]))
    steps: np.ndarray = field(default_factory=lambda: np.array([1.0]))
    settled: np.ndarray = field(default_factory=lambda: np.array([1.0]))
    noise_v2: float = 0.0
    hold_noise_v2: float = 0.0

    def __post_init__(self):
        self.x = np.asarray(self.x, dtype=float)
        self.gain = np.asarray(self.gain, dtype=float)
        self.steps = np.asarray(self.steps, dtype=float)
        self.settled = np.asarray(self.settled, dtype=float)
        _finite("a capacitor", self.cs, self.cdac, self.cint, self.cp)
        _finite("the gain curve", self.x, self.gain)
        _finite("the settling", self.steps, self.settled)
        _finite("the noise", self.noise_v2, self.hold_noise_v2)
        if min(self.cs, self.cdac, self.cint) <= 0 or self.cp < 0:
            raise BadParameters("capacitors must be positive")
        if self.x.size < 2 or self.x.shape != self.gain.shape or np.any(np.diff(self.x) <= 0):
            raise BadParameters("the gain curve needs rising outputs, one gain each")
        if np.any(self.gain <= 1):
            raise BadParameters("an OTA gain of 1 or less")
        if self.steps.size < 1 or self.steps.shape != self.settled.shape or np.any(np.diff(self.steps) <= 0):
            raise BadParameters("the settling needs rising steps, one share each")
        if np.any(self.settled <= 0.5) or np.any(self.settled > 1.5):
            raise BadParameters("a settled share outside 0.5 to 1.5")
        if self.noise_v2 < 0 or self.hold_noise_v2 < 0:
            raise BadParameters("a negative noise variance")

    @property
    def a(self):
        return self.cs / self.cint

    @property
    def b(self):
        return self.cdac / self.cint

    @property
    def feedback(self):
        return self.cint / (self.cint + self.cs + self.cdac + self.cp)

    def leak(self, x):
        return (self.cs + self.cdac + self.cp) / (np.interp(x, self.x, self.gain) * self.cint)

    def share(self, step):
        return np.interp(abs(step), self.steps, self.settled)

    def clip(self, x):
        return min(max(x, self.x[0]), self.x[-1])


def ideal_integrator(a, b):
    """An integrator with infinite gain, full settling and no noise."""
    return Integrator(cs=a, cdac=b, cint=1.0)


# ------------------------------------------------------------------------------
# Noise that one sample leaves
# ------------------------------------------------------------------------------

def sampled_noise_v2(stage, integrating_v2, temp_c):
    """Variance (V^2, differential) that one sample adds to the integrator's output.

    The sampling phase leaves kT(Cs + Cdac) of charge on each side. In the
    integrating phase the output noise of the .noise run is held on Cint in
    the share 1 - feedback, since the rest sits across the summing node and
    leaves with it.
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    sampling = 2.0 * kt * (stage.cs + stage.cdac) / stage.cint**2
    return sampling + (1.0 - stage.feedback) ** 2 * integrating_v2


def input_noise_v2(first, second, osr=OSR):
    """In-band input-referred noise power (V^2) of the loop, from white sample noise.

    e1 adds where the input does. h1 and e2 come in after one integrator and
    are shaped by (1 - z^-1), whose mean square over the band is
    pi^2/(3 osr^2), and h2 comes after two, pi^4/(5 osr^4).
    """
    first_order = np.pi**2 / (3.0 * osr**2)
    second_order = np.pi**4 / (5.0 * osr**4)
    gain1 = first.a
    gain2 = first.a * second.a
    return (
        first.noise_v2 / gain1**2
        + first.hold_noise_v2 * first_order / gain1**2
        + second.noise_v2 * first_order / gain2**2
        + second.hold_noise_v2 * second_order / gain2**2
    ) / osr


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclass
class Loop:
    first: Integrator
    second: Integrator
    offset: float = 0.0
    hysteresis: float = 0.0
    vref: float = VREF

    def run(self, u, seed=1, noise=True):
        """Bits (+1 or -1) and both states for an input sequence u (V, differential)."""
        u = np.asarray(u, dtype=float)
        _finite("the input", u)
        random = np.random.default_rng(seed)
        count = u.size
        scale = np.sqrt([self.first.noise_v2, self.first.hold_noise_v2,
                         self.second.noise_v2, self.second.hold_noise_v2]) if noise else np.zeros(4)
        e1, h1, e2, h2 = random.standard_normal((4, count)) * scale[:, None]

        first, second = self.first, self.second
        bits = np.empty(count)
        x1 = np.empty(count + 1)
        x2 = np.empty(count + 1)
        x1[0] = x2[0] = 0.0
        last = 1.0
        for n in range(count):
            # decision on x2, then both integrators step
            level = x2[n] + h2[n] + self.offset + 0.5 * self.hysteresis * last
            v = 1.0 if level >= 0 else -1.0
            bits[n] = last = v

            step1 = u[n] - v * self.vref * first.b / first.a
            x1[n + 1] = first.clip(
                x1[n] - first.leak(x1[n]) * x1[n]
                + first.share(step1) * (first.a * u[n] - first.b * self.vref * v) + e1[n])

            seen = x1[n] + h1[n]
            step2 = seen - v * self.vref * second.b / second.a
            x2[n + 1] = second.clip(
                x2[n] - second.leak(x2[n]) * x2[n]
                + second.share(step2) * (second.a * seen - second.b * self.vref * v) + e2[n])
        return bits, x1, x2


def _stage(params, name, temp_c):
    try:
        block = params[name]
        # Cdac stands for the charge that the DAC moves against the input's, where a run measured it
        cdac = block["cs"] / block["charge_ratio"] if "charge_ratio" in block else block["cdac"]
        stage = Integrator(
            cs=block["cs"], cdac=cdac, cint=block["cint"], cp=block["cp"],
            x=block["x"], gain=block["gain"], steps=block["steps"], settled=block["settled"])
        integrating = float(block["noise_p2_v2"])
        hold = float(block["noise_p1_v2"])
    except KeyError as error:
        raise MissingBlock(f"block result {name} has no {error}") from None
    if not (np.isfinite(integrating) and np.isfinite(hold)) or integrating < 0 or hold < 0:
        raise BadParameters(f"{name}: noise variance {integrating}, {hold}")
    stage.noise_v2 = sampled_noise_v2(stage, integrating, temp_c)
    stage.hold_noise_v2 = hold
    return stage


def from_blocks(params, temp_c):
    """The loop with every error that the block runs measured."""
    if "charge_ratio" not in params.get("int1", {}):
        raise MissingBlock("block result int1 has no charge_ratio")
    first = _stage(params, "int1", temp_c)
    second = _stage(params, "int2", temp_c)
    try:
        comparator = params["comparator"]
        offset = float(comparator["offset_v"])
        hysteresis = float(comparator["hysteresis_v"])
    except KeyError as error:
        raise MissingBlock(f"block result comparator has no {error}") from None
    if not (np.isfinite(offset) and np.isfinite(hysteresis)):
        raise BadParameters("comparator offset or hysteresis is not finite")
    return Loop(first, second, offset=offset, hysteresis=hysteresis)


def ideal_loop(a1=0.25, a2=0.5, b2=0.25):
    """The loop of the plan with ideal integrators: NTF (1 - z^-1)^2."""
    return Loop(ideal_integrator(a1, a1), ideal_integrator(a2, b2))


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def tone(amplitude, frequency, count, rate=SAMPLE_RATE):
    return amplitude * np.sin(2.0 * np.pi * frequency * np.arange(count) / rate)


def coherent_count(frequency, least, rate=SAMPLE_RATE):
    """Fewest samples, at least least, that hold a whole number of tone periods."""
    period = rate / frequency
    if abs(period - round(period)) > 1e-9:
        raise BadParameters("the tone period is not a whole number of samples")
    period = int(round(period))
    return -(-least // period) * period


def blackman_harris(count):
    """The 4-term Blackman-Harris window, periodic."""
    phase = 2.0 * np.pi * np.arange(count) / count
    terms = (0.35875, -0.48829, 0.14128, -0.01168)
    return sum(term * np.cos(k * phase) for k, term in enumerate(terms))


def sndr_db(bits, frequency, osr=OSR, rate=SAMPLE_RATE, side_bins=4, dc_bins=4):
    """In-band SNDR of a bitstream with a 4-term Blackman-Harris window.

    The record must hold a whole number of tone periods. Without that, the
    window's side lobes alone leave the tone at about 88 dB. The tone takes
    the bins within side_bins of its own, and the bins from DC up to dc_bins
    hold the offset and are left out. Noise and distortion are the rest of
    the band, DC to rate/(2 osr).
    """
    bits = np.asarray(bits, dtype=float)
    if bits.size < 1024:
        raise BadParameters(f"{bits.size} samples are too few for a spectrum")
    _finite("the bitstream", bits)
    periods = frequency * bits.size / rate
    if abs(periods - round(periods)) > 1e-6:
        raise BadParameters(f"the record holds {periods:.3f} tone periods, not a whole number")
    power = np.abs(np.fft.rfft(bits * blackman_harris(bits.size))) ** 2

    resolution = rate / bits.size
    band = int(rate / (2 * osr) / resolution)
    centre = int(round(frequency / resolution))
    if centre - side_bins <= dc_bins or centre + side_bins >= band:
        raise BadParameters("the tone does not lie inside the band")
    inside = np.zeros(power.size, dtype=bool)
    inside[dc_bins + 1: band + 1] = True
    tone_bins = np.zeros(power.size, dtype=bool)
    tone_bins[centre - side_bins: centre + side_bins + 1] = True
    signal = power[tone_bins].sum()
    noise = power[inside & ~tone_bins].sum()
    return 10.0 * np.log10(signal / noise)
