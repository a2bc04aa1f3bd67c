# ==============================================================================
# blocks.py                    block runs behind the model's parameters
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.measure import BadWaveform, charge_ratio_run, read_wrdata

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "model"
CHARGE_DECK = BENCHES.parent / "int1_gain.sp"

SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"]

RUNS_AT_ONCE         = 2
RUN_SECONDS          = 600
VCM_LIMIT_MV         = 10.0
GAIN_FLOOR_DB        = 20.0
SWING_V              = 1.2
SWEEP_V              = (-1.4, 1.4, 0.025)
VREF                 = 0.8
COMPARATOR_SPAN_V    = 1e-3
COMPARATOR_CYCLES    = 100
COMPARATOR_CHATTER_V = 500e-6

# Net names in the leaves, p side first. The p-side Cs and Cdac share the top plate
# that p2d joins to sump, and the p-side Cint returns to outn. Each step is the input
# u (V, differential) and the DAC level v.
INTEGRATORS = {
    "int1": {
        "cell":           "int1_sc",
        "ota":            "ota1",
        "sum":            ("sump", "sumn"),
        "top":            ("topp", "topn"),
        "sample":         ("csbp", "csbn"),
        "dac":            ("cdbp", "cdbn"),
        "out":            ("outn", "outp"),
        "ota_input":      ("inp", "inn"),
        "steps":          ((0.8, -1), (0.0, -1), (-0.4, -1)),
        "cs_over_cint":   0.25,
    },
    "int2": {
        "cell":           "int2_sc",
        "ota":            "ota2",
        "sum":            ("sump", "sumn"),
        "top":            ("topp", "topn"),
        "sample":         ("botsp", "botsn"),
        "dac":            ("botdp", "botdn"),
        "out":            ("outn", "outp"),
        "ota_input":      ("inp", "inn"),
        "steps":          ((0.8, -1), (0.4, -1), (0.0, -1)),
        "cs_over_cint":   0.25,
    },
}

OPERATING_POINT = ["sump_error_mv", "sumn_error_mv", "cm_error_mv"]


class BlockFailed(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks and logs
# ------------------------------------------------------------------------------

def write_deck(folder, body, name, header, netlist, params=None, fields=None, blocks=None):
    """Deck NAME.sp in folder: the body's title line, the header and netlist, then the body.

    params become .param lines ahead of the body, fields fill @KEY@ within its lines,
    and each list in blocks takes the place of the body's line '* @KEY@'.
    """
    source = BENCHES / body
    if not source.is_file():
        raise BlockFailed(f"{source}: no such deck body")
    text = source.read_text().splitlines()
    head = [text[0], f".include {header}", f".include {netlist}"]
    head += [f".param {key}={value}" for key, value in (params or {}).items()]
    rest = []
    for line in text[1:]:
        marker = re.fullmatch(r"\*\s*@([A-Z]+)@", line.strip())
        if marker and marker.group(1) in (blocks or {}):
            rest.extend(blocks[marker.group(1)])
            continue
        for key, value in (fields or {}).items():
            line = line.replace(f"@{key}@", str(value))
        rest.append(line)
    left = [line for line in rest if re.search(r"@[A-Z]+@", line)]
    if left:
        raise BlockFailed(f"{body}: field left unfilled in '{left[0]}'")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(head + rest) + "\n")
    return deck


def check_log(text, source):
    """Raise on the first line of an ngspice log that reports an error or a failed measure."""
    # gmin and source stepping may fail on the way to an operating point that is then found
    for line in text.splitlines():
        if re.search(r"^\s*error\b|failed!|aborted|singular|timestep too small|too many iterations",
                     line, re.IGNORECASE):
            raise BlockFailed(f"{source}: {line.strip()}")
    return text


def run_deck(deck):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BlockFailed(f"{deck.name}: no result within {RUN_SECONDS} s") from None
    if done.returncode != 0:
        raise BlockFailed(f"{deck.name}: ngspice exited with {done.returncode}, see {log}")
    return check_log(log.read_text(errors="replace"), deck.name)


def run_all(jobs):
    """Run (deck, reader) pairs, two at a time, and return what each reader makes of its log."""
    def one(job):
        deck, reader = job
        return reader(run_deck(deck))
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        return list(pool.map(one, jobs))


def read_figures(text, names, source):
    """The last value printed as 'name = number' for each name."""
    found = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    figures = {}
    for name in names:
        if name not in found:
            raise BlockFailed(f"{source}: no figure {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise BlockFailed(f"{source}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise BlockFailed(f"{source}: {name} is {figures[name]}")
    return figures


def read_columns(path, count):
    """The scale and count vectors of an ngspice wrdata file."""
    try:
        scale, vectors = read_wrdata(path, count)
    except BadWaveform as error:
        raise BlockFailed(str(error)) from None
    if not all(np.all(np.isfinite(vector)) for vector in [scale] + vectors):
        raise BlockFailed(f"{path}: values that are not finite")
    return scale, vectors


# ------------------------------------------------------------------------------
# Capacitors of the netlist
# ------------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BlockFailed(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subckt_lines(text, cell):
    """Lines of one subcircuit, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    inside, body, closed = False, [], 0
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if closed or inside:
                raise BlockFailed(f"subcircuit {cell} is defined twice")
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside, closed = False, 1
        elif inside:
            body.append(line)
    if not closed:
        raise BlockFailed(f"no complete subcircuit {cell} in the netlist")
    return body


def capacitors(lines):
    """MIM units as (a, b, (w, l), count) and other capacitors as (a, b, farads, 1)."""
    found = []
    for line in lines:
        words = line.split()
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if words[0].lower().startswith("x") and any("cap_mim" in word.lower() for word in words):
            if len(words) < 4 or "cap_mim" not in words[3].lower() or not {"w", "l"} <= settings.keys():
                raise BlockFailed(f"MIM line not understood: {line}")
            if spice_number(settings.get("mf", "1")) != 1:
                raise BlockFailed(f"MIM line with mf other than 1: {line}")
            size = (spice_number(settings["w"]), spice_number(settings["l"]))
            found.append((words[1], words[2], size, spice_number(settings.get("m", "1"))))
        elif words[0].lower().startswith("c"):
            if len(words) < 4:
                raise BlockFailed(f"capacitor line not understood: {line}")
            farads = spice_number(words[3]) * spice_number(settings.get("m", "1"))
            found.append((words[1], words[2], farads, 1))
    return found


def coupling(caps, units, group, nets):
    """Capacitance between a group of nets and a set of nets, each MIM unit at its value in units."""
    total = 0.0
    for a, b, value, count in caps:
        if (a in group and b in nets) or (b in group and a in nets):
            if isinstance(value, tuple):
                if value not in units:
                    raise BlockFailed(f"no value for a {value[0]} x {value[1]} um MIM unit")
                value = units[value]
            total += value * count
    return total


def mim_sizes(caps):
    return sorted({value for a, b, value, count in caps if isinstance(value, tuple) and a != b})


def integrator_capacitors(netlist_text, spec, units):
    """Cs, Cdac, Cint and the summing-node parasitic Cp of one integrator (F, mean of the sides).

    Cs and Cdac are what the top plate couples to the bottom plates of its own side,
    less what it couples to those of the other side, which move the other way. What
    the summing net couples to a bottom plate directly returns in the next p1, so it
    counts in Cp and not in the charge of a sample. Cint is what the summing net and
    the top plate, joined in p2, couple to the output of their side, less the other
    output. Cp also holds the OTA's own capacitors on its input port.
    """
    cell = capacitors(subckt_lines(netlist_text, spec["cell"]))
    ota = capacitors(subckt_lines(netlist_text, spec["ota"]))
    cell_nets = {a for a, b, value, count in cell} | {b for a, b, value, count in cell}
    ota_nets = {a for a, b, value, count in ota} | {b for a, b, value, count in ota}
    sides = []
    for side, other in ((0, 1), (1, 0)):
        top = {spec["top"][side]}
        group = top | {spec["sum"][side]}
        values = {}
        for key, plates in (("sample", top), ("dac", top), ("out", group)):
            if not any(isinstance(value, tuple) and ({a, b} & plates) and spec[key][side] in (a, b)
                       for a, b, value, count in cell):
                raise BlockFailed(f"{spec['cell']}: no MIM unit between {sorted(plates)} "
                                 f"and {spec[key][side]}")
            values[key] = (coupling(cell, units, plates, {spec[key][side]})
                           - coupling(cell, units, plates, {spec[key][other]}))

        counted = (coupling(cell, units, top, set(spec["sample"]) | set(spec["dac"]))
                   + coupling(cell, units, group, set(spec["out"])))
        port = spec["ota_input"][side]
        values["cp"] = (coupling(cell, units, group, cell_nets - group) - counted
                        + coupling(ota, units, {port}, ota_nets - {port}))
        sides.append(values)
    return {name: (sides[0][key] + sides[1][key]) / 2
            for name, key in (("cs", "sample"), ("cdac", "dac"), ("cint", "out"), ("cp", "cp"))}


# ------------------------------------------------------------------------------
# Figures from block results
# ------------------------------------------------------------------------------

def transfer_gain(x, vin):
    """dx/dvin of a DC transfer, from the slope of the input against the swept output x."""
    x = np.asarray(x, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if x.size < 5 or x.shape != vin.shape:
        raise BlockFailed("DC transfer with fewer than five points")
    if not np.all(np.diff(x) > 0):
        raise BlockFailed("DC transfer whose output does not rise with the sweep")
    slope = np.gradient(vin, x, edge_order=2)
    if np.any(slope <= 0):
        raise BlockFailed("DC transfer whose input does not rise with its output")
    return 1.0 / slope


def usable_swing(x, gain, floor_db=GAIN_FLOOR_DB, swing_v=SWING_V):
    """Slice of the points about x = 0 down to the gain floor.

    The sweep must reach the floor or +-swing_v on each side, whichever comes first.
    """
    gain_db = 20 * np.log10(gain)
    middle = int(np.argmin(np.abs(x)))
    if gain_db[middle] < floor_db:
        raise BlockFailed(f"gain at x = 0 is {gain_db[middle]:.1f} dB, under the floor of {floor_db} dB")
    low = middle
    while low > 0 and gain_db[low - 1] >= floor_db:
        low -= 1
    high = middle
    while high < x.size - 1 and gain_db[high + 1] >= floor_db:
        high += 1
    if (low == 0 and x[low] > -swing_v) or (high == x.size - 1 and x[high] < swing_v):
        raise BlockFailed(f"sweep from {x[0]:.3f} to {x[-1]:.3f} V ends above the gain floor")
    return slice(low, high + 1)


def settled_fraction(x_start, x_end, u, ref, dac, cs, cdac, cint):
    """Output change over the change that the capacitor ratio asks for, and that change."""
    ideal = (cs * u - dac * cdac * ref) / cint
    if ideal == 0:
        raise BlockFailed("step with no charge")
    return (x_end - x_start) / ideal, ideal


def noise_figures(frequency, density, transfer, reference_hz=1e3, share=0.05):
    """Output variance (V^2) and closed-loop noise bandwidth (Hz).

    density is the output noise (V/sqrt(Hz)) and transfer the closed-loop gain from
    the OTA input to the output. The bandwidth integrates |transfer|^2 against its
    value at reference_hz up to where it falls to a tenth of that value, because
    above it the gain levels out on capacitive feedthrough. The last decade of the
    sweep may hold at most share of the variance.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 10 or frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise BlockFailed("noise sweep with too few or unordered frequencies")
    power = np.asarray(density, dtype=float) ** 2
    variance = np.trapezoid(power, frequency)
    top = frequency >= frequency[-1] / 10
    if not variance > 0 or np.trapezoid(power[top], frequency[top]) > share * variance:
        raise BlockFailed("output noise not settled in the last decade of the sweep")

    gain = np.abs(np.asarray(transfer, dtype=float))
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise BlockFailed("noise sweep without the in-band reference frequency")
    flat = np.interp(reference_hz, frequency, gain)
    beyond = np.flatnonzero((frequency > reference_hz) & (gain < flat / 10))
    if beyond.size == 0:
        raise BlockFailed("closed-loop gain never falls to a tenth of its in-band value")
    edge = beyond[0] + 1
    bandwidth = np.trapezoid(gain[:edge] ** 2, frequency[:edge]) / flat ** 2
    return float(variance), float(bandwidth)


def comparator_figures(level, decision):
    """Offset and hysteresis (V) from decisions on a ramp up then down.

    level is the differential input at each decision and decision its bit (0 or 1).
    The offset is input-referred, so the comparator decides on x + offset, and the
    hysteresis is the rising trip point less the falling one.
    """
    level = np.asarray(level, dtype=float)
    decision = np.asarray(decision)
    turn = int(np.argmax(level))
    if turn in (0, level.size - 1) or not np.all(np.isin(decision, (0, 1))):
        raise BlockFailed("comparator ramp without a rise and a fall")
    trips = []
    for part, rising in ((slice(0, turn + 1), True), (slice(turn, None), False)):
        bits = decision[part]
        levels = level[part]
        change = np.flatnonzero(np.diff(bits) != 0)
        name = "rise" if rising else "fall"
        if change.size == 0:
            raise BlockFailed(f"comparator never changes on the {name}")
        if bits[0] == int(rising) or bits[-1] != int(rising):
            raise BlockFailed("comparator decides against the sign of its input")

        # A noiseless run still toggles within about 0.1 mV of the trip, from the
        # solver alone (0.22 mV wide at ff_hot and -20 C). Such a band is taken
        # whole and centred on its middle. One wider than half the 1 mV band of
        # the loop benches' wrong decisions fails.
        first, last = levels[change[0]], levels[change[-1] + 1]
        if abs(last - first) > COMPARATOR_CHATTER_V:
            raise BlockFailed(f"comparator changes {change.size} times over "
                              f"{abs(last - first) * 1e6:.0f} uV on the {name}")
        trips.append((first + last) / 2)
    rise, fall = trips
    return -(rise + fall) / 2, rise - fall


def worst(values):
    return float(max(abs(value) for value in values))


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def read_dc_sweep(text, path, source):
    """Gain against output over the usable swing, and the operating-point errors (mV)."""
    figures = read_figures(text, OPERATING_POINT, source)
    _, (x, vin, sump, sumn, out_cm) = read_columns(path, 5)
    gain = transfer_gain(x, vin)
    kept = usable_swing(x, gain)
    return {
        "x": x[kept], "gain": gain[kept], "vin": vin[kept],
        "sum_error_mv": [figures["sump_error_mv"], figures["sumn_error_mv"],
                         worst(sump[kept]) * 1e3, worst(sumn[kept]) * 1e3],
        "cm_error_mv": [figures["cm_error_mv"], worst(out_cm[kept]) * 1e3],
    }


def read_step(text, source, dac):
    figures = read_figures(text, OPERATING_POINT + ["x_start", "x_end", "u_held", "ref_held"], source)
    figures["dac"] = dac
    return figures


def read_noise(text, path, source):
    figures = read_figures(text, OPERATING_POINT, source)
    frequency, (density, gain) = read_columns(path, 2)
    figures["variance"], figures["bandwidth"] = noise_figures(frequency, density, gain)
    return figures


def read_comparator(text, source, count):
    rows = re.findall(r"^decision\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(rows) != count:
        raise BlockFailed(f"{source}: {len(rows)} decisions, {count} expected")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise BlockFailed(f"{source}: a decision line that is not numbers") from None
    supply = read_figures(text, ["vdd_level"], source)["vdd_level"]
    high = table[:, 2] > 0.75 * supply
    low = table[:, 2] < 0.25 * supply
    if not np.all(high | low):
        raise BlockFailed(f"{source}: q between the rails at a decision")
    return comparator_figures(table[:, 1], high.astype(int))


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def mim_units(folder, header, netlist, sizes):
    """Capacitance of one MIM unit of each size at the corner, from a 1 MHz AC run."""
    units = [f"vunit{index} top{index} 0 dc 0 ac 1\n"
             f"xunit{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}"
             for index, (width, length) in enumerate(sizes)]
    prints = [f"let unit{index} = -imag(i(vunit{index}))/(2*pi*real(frequency))\n"
              f'echo "unit{index} = $&unit{index}"' for index in range(len(sizes))]
    deck = write_deck(folder, "mim_unit.sp", "mim_unit", header, netlist,
                      blocks={"UNITS": units, "PRINTS": prints})
    figures = read_figures(run_deck(deck), [f"unit{index}" for index in range(len(sizes))], deck.name)
    values = {}
    for index, size in enumerate(sizes):
        value = figures[f"unit{index}"]
        if not 0 < value < 1e-11:
            raise BlockFailed(f"{deck.name}: a {size[0]} x {size[1]} um unit reads {value} F")
        values[size] = value
    return values


def integrator_jobs(folder, header, netlist, name):
    folder = Path(folder)
    spec = INTEGRATORS[name]
    output = f"{name}_dc.txt"
    deck = write_deck(folder, f"{name}_dc.sp", f"{name}_dc", header, netlist,
                      fields={"XSTART": SWEEP_V[0], "XSTOP": SWEEP_V[1], "XSTEP": SWEEP_V[2],
                              "OUTPUT": output})
    jobs = [(deck, lambda text, deck=deck, output=output: read_dc_sweep(text, folder / output, deck.name))]

    # x starts about half a step below zero, so that each step crosses the middle of the range
    for index, (u, dac) in enumerate(spec["steps"]):
        start = -0.5 * spec["cs_over_cint"] * (u - dac * VREF)
        deck = write_deck(folder, f"{name}_step.sp", f"{name}_step{index}", header, netlist,
                          params={"vstep": u, "dac": dac, "xstart": f"{start:.4f}"})
        jobs.append((deck, lambda text, deck=deck, dac=dac: read_step(text, deck.name, dac)))

    for phase, label in ((1, "p2"), (0, "p1")):
        output = f"{name}_noise_{label}.txt"
        deck = write_deck(folder, f"{name}_noise.sp", f"{name}_noise_{label}", header, netlist,
                          params={"phase": phase}, fields={"OUTPUT": output})
        jobs.append((deck, lambda text, deck=deck, output=output:
                     read_noise(text, folder / output, deck.name)))
    return jobs


def charge_job(folder, header, netlist):
    """int1_gain's own deck on the drawn int1, for the charge that the DAC really moves.

    The leaves alone give Cs and Cdac within 0.02% of each other, while the
    drawn int1 moves about 0.2% more input charge than DAC charge a sample,
    which sets the modulator's DC gain.
    """
    lines = CHARGE_DECK.read_text().splitlines()
    wrapper = CHARGE_DECK.parent.parent / "cells" / "int2.spice"
    body, dropped = [], 0
    for line in lines[1:]:
        if line.strip() == ".include cells/int1.spice":
            dropped += 1
            continue
        if line.strip() == ".include cells/int2.spice":
            dropped += 1
            line = f".include {wrapper}"
        body.append(line)
    if dropped != 2:
        raise BlockFailed(f"{CHARGE_DECK.name}: the includes of int1 and int2 were not found")
    deck = Path(folder) / "int1_charge.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")

    found = re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.M)
    if not found:
        raise BlockFailed(f"{header}: no vdd")
    vdd = float(found.group(1))

    def read(text):
        time, (x1, latch, up, down) = read_columns(Path(folder) / "int1_gain.txt", 4)
        try:
            _, error = charge_ratio_run(time, x1, latch, up, down, vdd)
        except BadWaveform as problem:
            raise BlockFailed(f"{deck.name}: {problem}") from None
        return 1.0 + error
    return deck, read


def comparator_job(folder, header, netlist):
    count = 2 * COMPARATOR_CYCLES + 1
    deck = write_deck(folder, "comparator.sp", "comparator", header, netlist,
                      params={"span": COMPARATOR_SPAN_V, "cycles": COMPARATOR_CYCLES},
                      fields={"DECISIONS": count})
    return deck, lambda text: read_comparator(text, deck.name, count)


def step_charges(steps, cs, cdac, cint):
    """Input charge cs * u / cint and DAC charge -dac * cdac * ref / cint (V) of each step run."""
    return np.array([[cs * step["u_held"] / cint, -step["dac"] * cdac * step["ref_held"] / cint]
                     for step in steps])


def charge_gains(steps, cs, cdac, cint):
    """Gains of the input charge and of the DAC charge, fitted to the step runs.

    x_end - x_start = g_in * input charge + g_dac * DAC charge (step_charges),
    least squares over the steps, which must not all hold u and the DAC charge in
    one ratio.
    """
    charges = step_charges(steps, cs, cdac, cint)
    moved = np.array([step["x_end"] - step["x_start"] for step in steps])
    if len(steps) < 2 or np.linalg.matrix_rank(charges, tol=1e-6 * np.abs(charges).max()) < 2:
        raise BlockFailed("the step runs cannot tell the input charge from the DAC charge")
    (gain_in, gain_dac), *_ = np.linalg.lstsq(charges, moved, rcond=None)
    return gain_in, gain_dac


def integrator_parameters(caps, dc, steps, noise_p2, noise_p1):
    """Block parameters of one integrator.

    Every step run has the same DAC sign, so a gain of the input charge that
    differs from that of the DAC charge would read as a share that changes with
    the step. That ratio is the modulator's DC gain, which the model takes from
    the charge run alone (cdac), so each step's share is taken against its input
    charge scaled by the fitted ratio: the shares keep the gain common to both
    charges and whatever changes with the size of the step.
    """
    gain_in, gain_dac = charge_gains(steps, caps["cs"], caps["cdac"], caps["cint"])
    ratio = gain_in / gain_dac
    inputs, settled, ideals = [], [], []
    for step, (charge_in, charge_dac) in zip(steps, step_charges(steps, caps["cs"], caps["cdac"], caps["cint"])):
        _, ideal = settled_fraction(step["x_start"], step["x_end"], step["u_held"], step["ref_held"],
                                    step["dac"], caps["cs"], caps["cdac"], caps["cint"])
        scaled = ratio * charge_in + charge_dac
        inputs.append(ideal * caps["cint"] / caps["cs"])
        settled.append((step["x_end"] - step["x_start"]) / scaled)
        ideals.append(ideal)
    order = np.argsort(inputs)
    return {
        "x": dc["x"], "gain": dc["gain"], "vin": dc["vin"],
        "steps": np.array(inputs)[order], "settled": np.array(settled)[order],
        "ideal_v": np.array(ideals)[order], "step_ratio": ratio,
        "noise_p2_v2": noise_p2["variance"], "noise_p1_v2": noise_p1["variance"],
        "noise_bandwidth_hz": noise_p2["bandwidth"], "noise_bandwidth_p1_hz": noise_p1["bandwidth"],
        **caps,
    }


def measure(folder, header, netlist):
    """Every block parameter of the model at the corner of header, from the cells in netlist."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockFailed(f"{path}: no such file")
    netlist_text = netlist.read_text()

    # MIM units at the corner, then the capacitors of each integrator
    sizes = set()
    for spec in INTEGRATORS.values():
        sizes |= set(mim_sizes(capacitors(subckt_lines(netlist_text, spec["cell"]))))
    units = mim_units(folder, header, netlist, sorted(sizes))
    caps = {name: integrator_capacitors(netlist_text, spec, units) for name, spec in INTEGRATORS.items()}

    # transistor runs
    jobs = []
    for name in INTEGRATORS:
        jobs += integrator_jobs(folder, header, netlist, name)
    jobs.append(comparator_job(folder, header, netlist))
    jobs.append(charge_job(folder, header, netlist))
    results = iter(run_all(jobs))

    params = {}
    sum_errors, cm_errors = [], []
    for name, spec in INTEGRATORS.items():
        dc = next(results)
        steps = [next(results) for _ in spec["steps"]]
        noise_p2, noise_p1 = next(results), next(results)
        for run in steps + [noise_p2, noise_p1]:
            sum_errors += [run["sump_error_mv"], run["sumn_error_mv"]]
            cm_errors.append(run["cm_error_mv"])
        sum_errors += dc["sum_error_mv"]
        cm_errors += dc["cm_error_mv"]
        params[name] = integrator_parameters(caps[name], dc, steps, noise_p2, noise_p1)
    offset, hysteresis = next(results)
    params["comparator"] = {"offset_v": offset, "hysteresis_v": hysteresis,
                            "resolution_v": 2 * COMPARATOR_SPAN_V / COMPARATOR_CYCLES}
    params["int1"]["charge_ratio"] = next(results)

    params["checks"] = {"sum_error_mv": worst(sum_errors), "cm_error_mv": worst(cm_errors)}
    for key, value in params["checks"].items():
        if value > VCM_LIMIT_MV:
            raise BlockFailed(f"{key} is {value:.2f} mV, over the {VCM_LIMIT_MV} mV allowed off vcm")
    return params


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def printed_figures(params):
    lines = {}
    for name, digit in (("int1", "1"), ("int2", "2")):
        block = params[name]
        gain_db = 20 * np.log10(block["gain"])
        inner = np.abs(block["x"]) <= 0.5 + 1e-9
        lines[f"a{digit}_gain_db"] = float(np.interp(0.0, block["x"], gain_db))
        lines[f"a{digit}_gain_min_db"] = float(gain_db[inner].min())
        lines[f"a{digit}_swing_low_v"] = float(block["x"][0])
        lines[f"a{digit}_swing_high_v"] = float(block["x"][-1])
        lines[f"int{digit}_settled_fs"] = float(block["settled"][np.argmax(block["steps"])])
        lines[f"int{digit}_settled_min"] = float(block["settled"].min())
        lines[f"int{digit}_settled_max"] = float(block["settled"].max())
        lines[f"int{digit}_step_ratio_pct"] = (block["step_ratio"] - 1.0) * 100
        lines[f"int{digit}_noise_p2_uv"] = math.sqrt(block["noise_p2_v2"]) * 1e6
        lines[f"int{digit}_noise_p1_uv"] = math.sqrt(block["noise_p1_v2"]) * 1e6
        lines[f"int{digit}_noise_bandwidth_mhz"] = block["noise_bandwidth_hz"] / 1e6
        lines[f"cs{digit}_pf"] = block["cs"] * 1e12
        lines[f"cdac{digit}_pf"] = block["cdac"] * 1e12
        lines[f"cint{digit}_pf"] = block["cint"] * 1e12
        lines[f"cp{digit}_ff"] = block["cp"] * 1e15
    lines["int1_charge_ratio_pct"] = (params["int1"]["charge_ratio"] - 1.0) * 100
    lines["comparator_offset_mv"] = params["comparator"]["offset_v"] * 1e3
    lines["comparator_hysteresis_mv"] = params["comparator"]["hysteresis_v"] * 1e3
    lines["comparator_resolution_mv"] = params["comparator"]["resolution_v"] * 1e3
    lines["sum_error_mv"] = params["checks"]["sum_error_mv"]
    lines["cm_error_mv"] = params["checks"]["cm_error_mv"]
    return lines


def main():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(key)]
    if missing:
        print(f"Error: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        params = measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"])
    except (BlockFailed, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in printed_figures(params).items():
        print(f"{name} = {value + 0.0:.6g}")
    print(f"blocks_seconds = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
