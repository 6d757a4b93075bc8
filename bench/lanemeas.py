import math

import numpy as np

UI = 1e-9

# PRBS TAPS
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14)}


class MeasureError(Exception):
    pass


def prbs(order, count, seed=1):
    """Fibonacci LFSR bits, oldest register bit first."""
    first, second = POLYNOMIALS[order]
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise MeasureError("a PRBS seed of zero never leaves zero")
    bits = []
    for _ in range(count):
        feedback = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        bits.append((state >> (order - 1)) & 1)
        state = ((state << 1) | feedback) & ((1 << order) - 1)
    return bits


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} names a column twice")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} runs backwards in time")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} in the waveform") from None


# TIMING

def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    start, end = value[index], value[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, value)


def phase(times, period=UI):
    """Circular mean of event times modulo the period, in 0..period."""
    if len(times) == 0:
        raise MeasureError("no events to take a phase from")
    angle = 2 * math.pi * (np.asarray(times) % period) / period
    mean = math.atan2(np.sin(angle).mean(), np.cos(angle).mean())
    return (mean / (2 * math.pi) * period) % period


def chained_delay(time, taps, level, start, stop):
    """Mean delay from the first tap to the last, each rising edge followed from tap to tap.

    A line locked at two periods gives two periods here, where a phase difference would fold it to one."""
    first = crossings(time, taps[0], level, +1)
    first = first[(first > start) & (first < stop)]
    later_taps = [crossings(time, tap, level, +1) for tap in taps[1:]]
    delays = []
    for edge in first:
        instant = edge
        for edges in later_taps:
            after = edges[edges > instant]
            if not after.size:
                break
            instant = after[0]
        else:
            delays.append(instant - edge)
    if not delays:
        raise MeasureError("no edge passes every tap in the window")
    return float(np.mean(delays))


def mean_level(time, value, start, stop):
    """Time average of a waveform over a window."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


# BITS

def bits_from_words(words):
    """Serial bits from 4-bit words given as rows (q0, q1, q2, q3), q0 first on the line."""
    return [int(bit) for word in words for bit in word]


def compare(received, sent, offsets, count):
    """Fewest errors over count bits with received[i] = sent[i + offset], searched once over offsets."""
    best = None
    for offset in offsets:
        if offset < 0 or offset + count > len(sent) or count > len(received):
            raise MeasureError(f"offset {offset} and {count} bits run past the sequences")
        errors = sum(int(received[i] != sent[i + offset]) for i in range(count))
        if best is None or errors < best[0]:
            best = (errors, offset)
    if best is None:
        raise MeasureError("no offset to search")
    return best


def word_errors(words, bases, bits, latency):
    """Bits of each received word against the bits sent, word w slot j holding bit bases[w] - latency + j."""
    errors = 0
    for word, base in zip(words, bases, strict=True):
        for slot, value in enumerate(word):
            index = base - latency + slot
            if index < 0 or index >= len(bits):
                raise MeasureError(f"latency {latency} runs past the bits sent")
            errors += int(value != bits[index])
    return errors


def edge_errors(words, bases, bits, latency, slot_shift):
    """Edge samples against the bits where the data holds across the boundary, and how many were compared.

    Edge slot j of word w lies on the boundary ahead of bit bases[w] - latency + j + slot_shift."""
    errors, compared = 0, 0
    for word, base in zip(words, bases, strict=True):
        for slot, value in enumerate(word):
            after = base - latency + slot + slot_shift
            if after < 1 or after >= len(bits):
                raise MeasureError(f"edge slot {slot_shift} runs past the bits sent")
            if bits[after - 1] == bits[after]:
                compared += 1
                errors += int(value != bits[after])
    return errors, compared


def transitions(bits):
    return sum(int(a != b) for a, b in zip(bits[:-1], bits[1:]))


# EYE

def inner_eye(values, bits):
    """Lowest one less highest zero; negative when the eye is closed."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if values.shape != bits.shape:
        raise MeasureError("values and bits differ in length")
    if not bits.any() or bits.all():
        raise MeasureError("an eye needs both ones and zeros")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    return float(values[bits].min() - values[~bits].max())


def mid_level(values):
    """Midpoint of the mean high and mean low level, from the samples alone."""
    values = np.asarray(values, dtype=float)
    split = 0.5 * (values.max() + values.min())
    high, low = values[values > split], values[values <= split]
    if not high.size or not low.size:
        raise MeasureError("the samples hold only one level")
    return 0.5 * (high.mean() + low.mean())


def decision_eye(time, value, reference, clock_edges, aperture, bits, start, delay):
    """Eye, instant and bits at the sampler's decisions, each its clock crossing plus the aperture.

    Bit i leaves the driver at start + i UI and its centre lies half a UI after the crossing of a
    settled step, delay later. The bit of a decision is the one whose centre lies nearest, and the
    instant is given against that centre."""
    instants = np.asarray(clock_edges, dtype=float) + aperture
    position = (instants - start - delay) / UI
    index = np.floor(position).astype(int)
    if index.size == 0 or index.min() < 0 or index.max() >= len(bits):
        raise MeasureError("a decision falls outside the bits sent")
    offsets = (position - index - 0.5) * UI
    chosen = np.asarray(bits)[index]
    eye = inner_eye(sample(time, np.asarray(value) - np.asarray(reference), instants), chosen)
    return {"eye": eye, "instant": float(np.mean(offsets)), "spread": float(np.ptp(offsets)),
            "index": index, "instants": instants}


def lead(later, earlier, period):
    """Mean time from each edge of earlier to the next edge of later, for the edges of later that
    have one within a period before them."""
    later, earlier = np.asarray(later, dtype=float), np.asarray(earlier, dtype=float)
    gaps = []
    for edge in later:
        before = earlier[(earlier <= edge) & (earlier > edge - period)]
        if before.size:
            gaps.append(edge - before[-1])
    if not gaps:
        raise MeasureError("no edge leads another within a period")
    return float(np.mean(gaps))


def edge_tap(data_tap):
    return data_tap - 4 if data_tap >= 4 else data_tap + 4


# ENERGY

def mean_power(time, charge, volts, start, stop):
    """Mean power drawn by a supply over a window, from the running integral of its source current."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the energy window lies outside the waveform")
    drawn = np.interp([start, stop], time, charge)
    return float(-(drawn[1] - drawn[0]) * volts / (stop - start))


def energy_per_bit_pj(power, bit_rate=1e9):
    return power / bit_rate * 1e12
