import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# NGSPICE OUTPUT

def read_columns(path, count, least=2):
    # wrdata with wr_singlescale and wr_vecnames: one header row, then `count` numbers a row
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + least:
        raise MeasureError(f"{path} holds {max(len(lines) - 1, 0)} rows, fewer than {least}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != count:
            raise MeasureError(f"{path} line {number} has {len(fields)} columns, not {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from None
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data


def read_complex(path, vectors):
    # the scale, then real and imaginary columns of each vector
    data = read_columns(path, 1 + 2 * vectors)
    freq = data[0]
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path} frequencies do not rise")
    return freq, [data[1 + 2 * i] + 1j * data[2 + 2 * i] for i in range(vectors)]


# FREQUENCY DOMAIN

def db(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def value_at(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > 1e-6 * target:
        raise MeasureError(f"no point at {target:g} Hz")
    return values[index]


def largest_db_difference(freq, first, second, top):
    keep = freq <= top * (1 + 1e-9)
    if not keep.any():
        raise MeasureError(f"no point at or below {top:g} Hz")
    difference = np.abs(db(first[keep]) - db(second[keep]))
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a magnitude is zero or not finite")
    return float(difference.max())


def phase_delay(freq, transfer, target):
    # unwrapped from the lowest point, so the sweep must start well below one turn
    phase = np.unwrap(np.angle(transfer))
    return -float(np.interp(target, freq, phase)) / (2 * math.pi * target)


# PULSE FROM THE SPECTRUM

def trapezoid_spectrum(f, amplitude, delay, rise, flat):
    # SPICE PULSE shape, equal rise and fall: a rect of the 50% width smoothed by one of the edge
    width = flat + rise
    centre = delay + rise + flat / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * rise) * np.exp(-2j * math.pi * f * centre)


def pulse_from_transfer(freq, transfer, dc, pulse, points=1 << 16):
    # transfer sampled on k * df for k from 1, with its DC value given apart
    step = freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise MeasureError("the sweep is not a uniform grid from one step above zero")
    if points < 2 * len(freq):
        raise MeasureError("too few time points for the sweep")
    grid = np.concatenate([[0.0], freq])
    spectrum = np.concatenate([[dc], transfer]) * trapezoid_spectrum(grid, *pulse)
    wave = np.fft.irfft(spectrum, n=points) * points * step
    time = np.arange(points) / (points * step)
    return time, wave


def pulse_error_pct(time, wave, reference_time, reference_wave, stop):
    keep = reference_time <= stop
    if time[0] > 0 or time[-1] < stop:
        raise MeasureError("the simulated wave does not cover the window")
    simulated = np.interp(reference_time[keep], time, wave)
    peak = np.max(np.abs(reference_wave[keep]))
    if peak <= 0:
        raise MeasureError("the reference pulse is empty")
    return 100 * float(np.max(np.abs(simulated - reference_wave[keep]))) / peak


# CROSSTALK

def peak_deviation(time, wave, edge):
    # largest excursion either way from the level the wave holds at the aggressor's edge
    if time[0] > edge or time[-1] <= edge:
        raise MeasureError("the wave does not span the edge")
    baseline = np.interp(edge, time, wave)
    return float(np.max(np.abs(wave[time >= edge] - baseline)))


def largest_slope(time, wave, edge):
    keep = time >= edge
    if keep.sum() < 3:
        raise MeasureError("too few points after the edge")
    slope = np.gradient(wave[keep], time[keep])
    return float(np.max(np.abs(slope)))
