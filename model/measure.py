# ==============================================================================
# measure.py                   figures from the modulator and int1 benches
# ==============================================================================
"""Offset, DC error, power and first-integrator figures from bench waveforms.

Every function raises on input that it cannot read, so a bench whose post
script fails has no figure rather than a wrong one.
"""

from pathlib import Path

import numpy as np

from model import sinc3

A1 = 0.25
VREF = sinc3.VREF
THRESHOLD = 0.5


class BadWaveform(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file: time, then one value for each vector.

    wrdata repeats the time before every vector, so a file of n vectors has
    2n columns and the odd ones are dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise BadWaveform(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BadWaveform(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise BadWaveform(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * columns} columns")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise BadWaveform(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def crossings(time, wave, level, rising):
    """Times at which a wave crosses a level, by linear interpolation."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


# ------------------------------------------------------------------------------
# Bitstream
# ------------------------------------------------------------------------------

def bitstream(time, dout, latch, vdd, start=0.0):
    """The decision of each sample, read from dout in the middle of p2.

    latch falls at the start of p2, and the DAC selects close a few ns later
    on the held bit, so dout a quarter sample after each falling edge of
    latch is the bit that the loop used. A read past the end of the run is
    dropped.
    """
    _, reads = read_times(time, latch, vdd, start)
    return (_decided(time, dout, reads, vdd) > THRESHOLD * vdd).astype(int)


def glitches(time, dout, latch, vdd, start=0.0):
    """Decisions at which dout, read as latch falls, is not yet the bit that p2 uses."""
    falls, reads = read_times(time, latch, vdd, start)
    early = np.interp(falls, time, dout)
    used = _decided(time, dout, reads, vdd) > THRESHOLD * vdd
    wrong = (np.abs(early - THRESHOLD * vdd) < 0.25 * vdd) | ((early > THRESHOLD * vdd) != used)
    return int(np.count_nonzero(wrong))


def wrong_decisions(time, x2, dout, latch, vdd, start=0.0, band=1e-3):
    """Decisions whose bit disagrees with the sign of x2 as latch rises.

    Decisions on |x2| inside the band are not counted, since there the sign
    is left to the comparator's offset and noise.
    """
    rises = crossings(time, latch, THRESHOLD * vdd, rising=True)
    rises = rises[rises > start]
    falls, reads = read_times(time, latch, vdd, start)
    if rises.size < 2:
        raise BadWaveform("latch rises fewer than twice")
    used = _decided(time, dout, reads, vdd) > THRESHOLD * vdd

    # the bit read after each fall is the decision of the last rise before it
    owner = np.searchsorted(rises, falls) - 1
    kept = owner >= 0
    level = np.interp(rises[owner[kept]], time, x2)
    clear = np.abs(level) > band
    return int(np.count_nonzero(((level > 0) != used[kept]) & clear))


def read_times(time, latch, vdd, start):
    falls = crossings(time, latch, THRESHOLD * vdd, rising=False)
    falls = falls[falls > start]
    if falls.size < 2:
        raise BadWaveform("latch falls fewer than twice")
    reads = falls + np.median(np.diff(falls)) / 4
    inside = reads <= time[-1]
    return falls[inside], reads[inside]


def _decided(time, dout, reads, vdd):
    level = np.interp(reads, time, dout)
    undecided = np.abs(level - THRESHOLD * vdd) < 0.25 * vdd
    if undecided.any():
        raise BadWaveform(f"dout between the rails at {np.count_nonzero(undecided)} decisions")
    return level


def last_decisions(time, dout, latch, x2, vdd, count):
    """The last count decisions of a loop run, the wrong ones among them, and the sample ends.

    The window starts at the first of the last count + 1 falling edges of
    latch, so the start-up samples before it are left out.
    """
    ends = sample_ends(time, latch, vdd, count + 1)
    start = ends[0] - 1e-9
    bits = bitstream(time, dout, latch, vdd, start=start)
    if bits.size < count:
        raise BadWaveform(f"{bits.size} decisions, {count} needed")
    wrong = wrong_decisions(time, x2, dout, latch, vdd, start=start)
    return bits[-count:], wrong, ends


EDGES = ("p1_start", "mid_p1", "p2_start", "mid_p2")


def clock_edges(time, clk, latch, vdd, start=0.0):
    """Rising edges of clk after start, which of them start p2, and the clock period.

    latch rises in the middle of p1, so a rising edge of clk that follows a
    rise of latch within one clock period starts p2, and one that follows none
    starts p1. Coarse steps can blur where latch crosses at the edge itself,
    since latch falls a few ns after p2 starts, but never which edge it rose
    before.
    """
    rises = crossings(time, clk, THRESHOLD * vdd, rising=True)
    rises = rises[rises > start]
    if rises.size < 3:
        raise BadWaveform("too few clock edges for a sample")
    latch_rises = crossings(time, latch, THRESHOLD * vdd, rising=True)
    period = np.median(np.diff(rises))
    before = np.searchsorted(latch_rises, rises) - np.searchsorted(latch_rises, rises - period)
    if np.any(before > 1):
        raise BadWaveform("latch rises more than once in a clock period")
    return rises, before == 1, period


def time_points(time, clk, latch, vdd, start):
    """Time points a sample after start, in all and for each clock edge of a sample.

    Each point counts for the last edge of clk whose 50% crossing lies no more
    than 1 ns after it, so the points on an edge's own ramp count with it.
    The window runs from the first start of p1 after start (clock_edges) to
    the last one.
    """
    rises, starts_p2, _ = clock_edges(time, clk, latch, vdd, start)
    falls = crossings(time, clk, THRESHOLD * vdd, rising=False)
    falls = falls[falls > start]
    if falls.size < 2:
        raise BadWaveform("too few clock edges for a sample")
    p1_starts = rises[~starts_p2]
    if p1_starts.size < 2 or np.any(starts_p2[1:] == starts_p2[:-1]):
        raise BadWaveform("p1 and p2 do not alternate on the rising edges of clk")

    first, last = p1_starts[0] - 1e-9, p1_starts[-1] - 1e-9
    edges = np.concatenate([rises, falls]) - 1e-9
    edges = np.sort(edges[(edges >= first) & (edges < last)])
    inside = time[(time >= first) & (time < last)]
    owner = np.searchsorted(edges, inside, side="right") - 1
    counts = np.bincount(owner, minlength=edges.size)
    if edges.size % 4:
        raise BadWaveform("the window does not hold whole samples")
    samples = edges.size // 4
    figures = {"samples": samples, "points_per_sample": inside.size / samples}
    for index, name in enumerate(EDGES):
        figures[name] = counts[index::4].sum() / samples
    return figures


def dc_figures(bits, vin):
    """Decimated output, offset and DC error of a 512-sample run at input vin (V)."""
    volts = sinc3.to_volts(sinc3.last_word(bits))
    return {
        "vout_v": volts,
        "offset_uv": volts * 1e6,
        "error_pct_fs": (volts - vin) / VREF * 100.0,
    }


def average_power(time, current, vdd, start, stop, bench_current=0.0):
    """Mean power drawn from vdd over a window, plus the bench bias current times vdd (W).

    current is the current out of the supply into the circuit (A).
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BadWaveform("no points in the power window")
    charge = np.trapezoid(current[inside], time[inside])
    return vdd * charge / (time[inside][-1] - time[inside][0]) + vdd * bench_current


# ------------------------------------------------------------------------------
# First integrator
# ------------------------------------------------------------------------------

def sample_ends(time, latch, vdd, count, start=0.0):
    """Times of the last count falling edges of latch after start: one a sample."""
    edges = crossings(time, latch, THRESHOLD * vdd, rising=False)
    edges = edges[edges > start]
    if edges.size < count:
        raise BadWaveform(f"{edges.size} samples, {count} needed")
    return edges[-count:]


def _integrator_run(states, pattern):
    states = np.asarray(states, dtype=float)
    pattern = np.asarray(pattern, dtype=float)
    if states.size != pattern.size + 1 or pattern.size < 8:
        raise BadWaveform(f"{states.size} states for {pattern.size} steps")
    if not np.isin(pattern, (-1, 1)).all() or abs(pattern.sum()) > 0:
        raise BadWaveform("the DAC pattern must be balanced +1 and -1")
    if not np.all(np.isfinite(states)):
        raise BadWaveform("x1 is not finite")
    return states, pattern


def integrator_offset(states, pattern, a1=A1):
    """Input-referred offset (V) of a first-integrator run.

    states holds x1 once a sample, pattern the DAC bit of each step (+1 or -1),
    len(states) == len(pattern) + 1. Each step is fitted as

        x1[n+1] - x1[n] = a1*vos - d*v[n] - leak*x1[n]

    so the finite-gain leak of the integrator cannot pose as offset.
    """
    states, pattern = _integrator_run(states, pattern)
    steps = np.diff(states)
    basis = np.column_stack([np.ones(pattern.size), -pattern, -states[:-1]])
    (intercept, _, _), *_ = np.linalg.lstsq(basis, steps, rcond=None)
    return intercept / a1


def integrator_fit(states, pattern, a1=A1):
    """Offset (V), leak and rms fit residual (V) of a first-integrator run.

    The steps are fitted as in integrator_offset, with one more term for an
    even-order error in reading the integrated charge as x1,

        x1[n+1] - x1[n] = a1*vos - d*v[n] - leak*x1[n] + beta*(x1[n+1]^2 - x1[n]^2)

    and both the offset and the residual are referred to the input. In
    mismatch, x1 steps unequally above and below its start (by about 3% at
    0.2 V), which the three-term fit reads as offset. With the chopper held,
    x1 ramps by the offset itself, so the residual stands in for the check of
    its mean.
    """
    states, pattern = _integrator_run(states, pattern)
    steps = np.diff(states)
    basis = np.column_stack([np.ones(pattern.size), -pattern, -states[:-1], np.diff(states**2)])
    solution, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    residual = steps - basis @ solution
    intercept, _, leak, _ = solution
    return intercept / a1, leak, float(np.sqrt(np.mean(residual**2))) / a1


def charge_ratio_error(steps_up, steps_down):
    """Gain error (fraction) from steps of x1 at full scale, +vref with bit 1 and -vref with bit 0.

    Each step moves x1 by (Cs - Cdac)*vref/Cint plus the offset term, which
    has the same sign in both halves and cancels in their difference.
    """
    up = np.asarray(steps_up, dtype=float)
    down = np.asarray(steps_down, dtype=float)
    if up.size < 4 or down.size < 4:
        raise BadWaveform("too few steps for a gain figure")
    return (up.mean() - down.mean()) / 2.0 / (A1 * VREF)


def charge_ratio_run(time, x1, latch, up, down, vdd, early=20e-9):
    """Mean x1 over the full-scale steps (V) and the charge ratio error of an int1_gain run.

    x1 is read early before each falling edge of latch, so that the next
    phase's charge is not in it, and up and down mark the 8 samples of each
    full-scale half. A step counts when both its ends lie in one half: the
    last step of each half holds the middle of p2 in which the input moves to
    the next half, and the input's move kicks x1 by about 2.6 mV a volt, which
    is no charge of the sample. That leaves 7 steps in each half.
    """
    edges = crossings(time, latch, vdd / 2, rising=False) - early
    states = np.interp(edges, time, x1)
    steps = np.diff(states)
    marked_up = np.interp(edges, time, up) > 0.5
    marked_down = np.interp(edges, time, down) > 0.5
    up_steps = marked_up[:-1] & marked_up[1:]
    down_steps = marked_down[:-1] & marked_down[1:]
    if np.count_nonzero(up_steps) != 7 or np.count_nonzero(down_steps) != 7:
        raise BadWaveform(f"{np.count_nonzero(up_steps)} full-scale steps up and "
                          f"{np.count_nonzero(down_steps)} down, 7 each expected")
    mean = float(np.mean(states[:-1][up_steps | down_steps]))
    return mean, charge_ratio_error(steps[up_steps], steps[down_steps])
