# Modulator measures

import math
from pathlib import Path

import numpy as np


def read_wrdata(path):
    """Return (times, values) from an ngspice wrdata file.

    values has one column per saved vector, or is flat for a single vector.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # parse rows
    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row: {line.strip()!r}") from None
            if len(row) % 2 or (width is not None and len(row) != width):
                raise ValueError(f"{path}:{number}: expected time and value pairs, got {len(row)} columns")
            width = len(row)
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)

    # check scale and values
    if np.isnan(table).any():
        raise ValueError(f"{path}: NaN in data")
    times = table[:, 0]
    if np.any(np.diff(times) < 0):
        row = int(np.argmax(np.diff(times) < 0)) + 1
        raise ValueError(f"{path}: time goes back at data row {row + 1}")
    if np.any(table[:, 0::2] != times[:, None]):
        raise ValueError(f"{path}: vectors have different time scales")

    # keep the last of points that share a printed time, as ngspice writes at a breakpoint
    last = np.append(np.diff(times) > 0, True)
    table, times = table[last], times[last]
    values = table[:, 1::2]
    return times, values[:, 0] if values.shape[1] == 1 else values


def bits_at(times, values, t_first, period, count, vdd):
    """Sample a logic waveform at t_first + k * period and return +1 or -1 per sample."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if count < 1:
        raise ValueError("count must be at least 1")
    instants = t_first + period * np.arange(count)
    if instants[0] < times[0]:
        raise ValueError(f"first sample at {instants[0]:.4g} s precedes the record start {times[0]:.4g} s")
    if instants[-1] > times[-1]:
        raise ValueError(f"record ends at {times[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")

    # decide each level
    levels = np.interp(instants, times, values)
    margin = np.abs(levels - vdd / 2)
    if np.any(margin < 0.1 * vdd):
        k = int(np.argmin(margin))
        raise ValueError(f"undecided level {levels[k]:.3f} V at sample {k} ({instants[k]:.4g} s)")
    return np.where(levels > vdd / 2, 1, -1).astype(np.int8)


def crossings(times, values, level, rising=None):
    """Interpolated times at which values cross level: both ways, or only rising (True) or falling (False)."""
    above = np.asarray(values) > level
    if rising is None:
        index = np.flatnonzero(above[1:] != above[:-1])
    else:
        index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def edges_outside(times, values, t_first, period, window, vdd):
    """Count crossings of vdd/2 at or after t_first that fall more than window after a period boundary.

    t_first is a sampling instant and the boundaries repeat every period from it, so an edge of a clean
    bit lies within window of the sampling instant that decided it.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("need one value per time point, at least two")
    if not 0 < window < period:
        raise ValueError(f"window {window:.4g} s must lie inside the period {period:.4g} s")
    if times[-1] <= t_first:
        raise ValueError(f"record ends at {times[-1]:.4g} s, before the first sampling instant {t_first:.4g} s")

    # phase of each edge after its sampling instant
    edges = crossings(times, values, vdd / 2)
    edges = edges[edges >= t_first]
    phase = np.mod(edges - t_first, period)
    return int(np.count_nonzero(phase > window))


def density(bits, settle=64, taps=128):
    """Signed bit mean under a sinc2 window after settle periods, in full-scale units."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be one-dimensional")
    if bits.size < settle + taps:
        raise ValueError(f"{bits.size} bits, need {settle + taps} ({settle} settling and {taps} measured)")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("bits must be +1 or -1")

    # two boxcars give taps - 1 weights, so the last bit of the window weighs zero
    boxcar = np.ones(taps // 2)
    weights = np.convolve(boxcar, boxcar)
    weights = np.append(weights, np.zeros(taps - weights.size))
    weights /= weights.sum()
    return float(np.dot(weights, bits[settle:settle + taps]))


def blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def sndr_db(samples, fs, band, tone_hz, low_bin=4, lobe=4, count=None):
    """Signal to noise and distortion ratio in dB from 0 to band with a tone at tone_hz.

    The tone's bins are its nearest bin +-lobe. Noise and distortion are every other bin
    from low_bin up to band. Bins below low_bin hold the window's DC lobe. With count, a
    record of any other length is refused as truncated.
    """
    samples = np.asarray(samples, dtype=float)
    if count is not None and samples.shape != (count,):
        raise ValueError(f"record of {samples.size} samples, expected {count} (truncated)")
    if samples.ndim != 1 or samples.size < 1024:
        raise ValueError(f"record of {samples.size} samples is too short, need 1024")
    if np.isnan(samples).any():
        raise ValueError("NaN in record")
    count = samples.size
    top = int(math.floor(band * count / fs))
    tone = int(round(tone_hz * count / fs))
    if tone - lobe < low_bin or tone + lobe > top:
        raise ValueError(f"tone bin {tone} does not fit between bins {low_bin} and {top} with its lobe")

    # windowed power spectrum
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(count))) ** 2

    # split signal and noise bins
    signal = spectrum[tone - lobe:tone + lobe + 1].sum()
    noise = spectrum[low_bin:top + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in band")
    return 10 * math.log10(signal / noise)


def sinc3(bits, ratio=16):
    """Third-order CIC decimation by ratio along the first axis, unit DC gain."""
    stages = np.asarray(bits).astype(np.int64)
    for _ in range(3):
        stages = np.cumsum(stages, axis=0)
    stages = stages[ratio - 1::ratio]
    for _ in range(3):
        stages = np.diff(stages, axis=0, prepend=np.zeros((1,) + stages.shape[1:], np.int64))
    return stages / ratio**3


def fir_decimate(samples, taps, ratio):
    """FIR filter along the first axis from a cleared delay line, keeping every ratio-th output."""
    samples = np.asarray(samples, dtype=float)
    taps = np.asarray(taps, dtype=float)
    count = samples.shape[0]
    output = np.zeros(samples.shape)
    for index, weight in enumerate(taps[:count]):
        output[index:] += weight * samples[:count - index]
    return output[ratio - 1::ratio]


def decimate(bits, taps, cic_ratio=16, fir_ratio=4):
    """Calibration decimator from a cleared state: sinc3 by cic_ratio, then the FIR by fir_ratio."""
    return fir_decimate(sinc3(bits, cic_ratio), taps, fir_ratio)


def variance(record, discard, count=None):
    """Mean square minus squared mean of a decimated record after discard samples (per column).

    With count, a record of any other length is refused as truncated.
    """
    record = np.asarray(record, dtype=float)
    if count is not None and record.shape[0] != count:
        raise ValueError(f"record of {record.shape[0]} samples, expected {count} (truncated)")
    if record.shape[0] < discard + 2:
        raise ValueError(f"record of {record.shape[0]} samples, need more than {discard + 1}")
    if np.isnan(record).any():
        raise ValueError("NaN in record")
    kept = record[discard:]
    return np.mean(kept**2, axis=0) - np.mean(kept, axis=0) ** 2


def bits_from_text(line, count):
    """A record of count bits written as the characters 0 and 1, as +1 and -1."""
    line = line.strip()
    if len(line) != count:
        raise ValueError(f"bit record of {len(line)} characters, expected {count} (truncated)")
    if line.strip("01"):
        raise ValueError("bit record holds characters other than 0 and 1 (garbled)")
    return np.frombuffer(line.encode(), np.uint8).astype(np.int8) * 2 - 97


def noise_parts(text, name="noise"):
    """Total and per-term parts of an ngspice noise2 listing ('print all' of an integrated .noise).

    Returns (total, parts), parts a dict of term name to rms value. A device whose entry has per-term
    entries beside it is counted by its terms only, since its own entry is not an rms figure.
    """
    import re

    match = re.search(r"^onoise_total = (\S+)\s*$", text, flags=re.MULTILINE)
    if not match:
        raise ValueError(f"{name}: no onoise_total line")
    entries = {}
    for line in text.splitlines():
        if not line.startswith("onoise_total_"):
            continue
        key, separator, value = line[len("onoise_total_"):].rpartition(" = ")
        if not separator:
            raise ValueError(f"{name}: unparsed line {line!r}")
        try:
            entries[key] = float(value)
        except ValueError:
            raise ValueError(f"{name}: not a number in {line!r}") from None
    try:
        total = float(match.group(1))
    except ValueError:
        raise ValueError(f"{name}: not a number in the onoise_total line") from None
    if not entries:
        raise ValueError(f"{name}: no per-device entries")
    values = [total, *entries.values()]
    if any(math.isnan(value) or value < 0 for value in values):
        raise ValueError(f"{name}: negative or NaN noise entry")

    # keep the terms, and devices listed without terms
    with_terms = {key for key in entries if any(other.startswith(key + "_") for other in entries)}
    parts = {key: value for key, value in entries.items() if key not in with_terms}
    return total, parts


def rss(values):
    """Root-sum-square of rms figures."""
    return math.sqrt(sum(value * value for value in values))
