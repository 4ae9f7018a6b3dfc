"""Output phase noise and integrated jitter, an estimate from simulated sensitivities and device noise."""

import csv
import math

import numpy as np

BAND_START = 1e4
BAND_STOP = 1e8
GRID_POINTS = 2001

VCO_KINDS = ("tank_current", "vco_current")
INPUT_KINDS = ("vtune_current", "input_phase", "reference_jitter")
OUTPUT_KINDS = ("output_jitter",)


class NoiseError(Exception):
    pass


def grid(start=BAND_START, stop=BAND_STOP, points=GRID_POINTS):
    return np.logspace(math.log10(start), math.log10(stop), points)


def _density(source, frequency):
    """The source's density on frequency, interpolated in log-log. Beyond its sweep it is held flat."""
    known = np.asarray(source["frequency"], dtype=float)
    values = np.asarray(source["density"], dtype=float)
    if known.ndim != 1 or known.shape != values.shape or len(known) < 1:
        raise NoiseError(f"{source.get('name')}: frequency and density differ in shape")
    if not (np.all(np.isfinite(values)) and np.all(values >= 0) and np.all(known > 0)):
        raise NoiseError(f"{source.get('name')}: a density is negative or not finite")
    if len(known) == 1 or not np.any(values):
        return np.full_like(frequency, values[0])
    return np.exp(np.interp(np.log(frequency), np.log(known), np.log(np.maximum(values, 1e-300))))


def open_loop_phase(params, source, frequency):
    """Single-sided phase noise S_phi (rad^2/Hz) of one source before the loop acts on it.

    VCO sources are the free-running oscillator's phase noise. Input sources are referred to the
    detector input in tank radians, because the subsampler compares the tank itself with the
    reference edge. Output sources add after the loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = _density(source, frequency)
    omega = 2 * np.pi * frequency
    carrier = 2 * np.pi * params["f_out_hz"]
    kind = source["kind"]
    if kind == "tank_current":
        # white noise near the carrier and its harmonics, weighted by the ISF's rms
        return source["isf_rms"] ** 2 * density / (source["q_max"] ** 2 * omega ** 2)
    if kind == "vco_current":
        return source["pushing"] ** 2 * density / frequency ** 2
    if kind == "vtune_current":
        return density / params["kpd_a_per_rad"] ** 2
    if kind == "input_phase":
        return density
    if kind in ("reference_jitter", "output_jitter"):
        return carrier ** 2 * density
    raise NoiseError(f"{source.get('name')}: unknown kind {kind!r}")


def shaping(kind, gain):
    """|H|^2 from a source of this kind to the output, given the open-loop gain G."""
    if kind in VCO_KINDS:
        return np.abs(1 / (1 + gain)) ** 2
    if kind in INPUT_KINDS:
        return np.abs(gain / (1 + gain)) ** 2
    if kind in OUTPUT_KINDS:
        return np.ones_like(np.abs(gain))
    raise NoiseError(f"unknown kind {kind!r}")


def contributions(params, sources, open_loop_gain, frequency=None):
    """Closed-loop S_phi (rad^2/Hz) at the output of every block, summed over its sources."""
    frequency = grid() if frequency is None else np.asarray(frequency, dtype=float)
    if not sources:
        raise NoiseError("no noise source was given")
    gain = np.array([complex(open_loop_gain(f)) for f in frequency])
    if not np.all(np.isfinite(gain)):
        raise NoiseError("the open-loop gain is not finite")
    blocks = {}
    for source in sources:
        phase = open_loop_phase(params, source, frequency) * shaping(source["kind"], gain)
        blocks[source["block"]] = blocks.get(source["block"], 0.0) + phase
    return frequency, blocks


def dbc(phase):
    """L(f) in dBc/Hz from single-sided S_phi: half of it lies in each sideband."""
    return 10 * np.log10(np.asarray(phase, dtype=float) / 2)


def phase_noise(params, sources, open_loop_gain, frequency=None):
    """L(f) in dBc/Hz of every block and the total."""
    frequency, blocks = contributions(params, sources, open_loop_gain, frequency)
    curves = {block: dbc(phase) for block, phase in blocks.items()}
    curves["total"] = dbc(sum(blocks.values()))
    return frequency, curves


def integrate(frequency, phase, start=BAND_START, stop=BAND_STOP):
    """Integral of S_phi over [start, stop] in rad^2, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise NoiseError(f"the curve covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {start:g} to {stop:g}")
    if not np.any(phase > 0):
        return 0.0
    inside = (frequency >= start) & (frequency <= stop)
    points = np.concatenate(([start], frequency[inside], [stop]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(phase, 1e-300))))
    logs = np.log(points)
    return float(np.sum(0.5 * (values[1:] * points[1:] + values[:-1] * points[:-1]) * np.diff(logs)))


def jitter(params, sources, open_loop_gain):
    """Integrated rms jitter in fs from 10 kHz to 100 MHz, and each block's share of its square in %."""
    frequency, blocks = contributions(params, sources, open_loop_gain)
    carrier = 2 * np.pi * params["f_out_hz"]
    variance = {block: integrate(frequency, phase) for block, phase in blocks.items()}
    total = sum(variance.values())
    if not total > 0:
        raise NoiseError("the sources add up to no phase noise")
    return {
        "jitter_fs": math.sqrt(total) / carrier * 1e15,
        "share_pct": {block: 100 * value / total for block, value in variance.items()},
        "block_fs": {block: math.sqrt(value) / carrier * 1e15 for block, value in variance.items()},
    }


# The CSV that the plot reads: frequency_hz, then one column per block and total, in dBc/Hz.

def write_csv(path, frequency, curves):
    names = list(curves)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["frequency_hz"] + names)
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}"] + [f"{curves[name][index]:.4f}" for name in names])


def read_csv(path):
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or not rows[0] or rows[0][0] != "frequency_hz" or len(rows[0]) < 2:
        raise NoiseError(f"{path}: the first column must be frequency_hz, followed by the sources")
    header = rows[0]
    if len(rows) < 3:
        raise NoiseError(f"{path}: fewer than two frequencies")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise NoiseError(f"{path}: row {number} has {len(row)} cells, the header {len(header)}")
    try:
        table = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not a finite number")
    if np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] <= 0:
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    return table[:, 0], {name: table[:, column] for column, name in enumerate(header) if column}
