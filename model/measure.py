"""Measurements on ngspice waveforms and converter output codes."""

import math
import struct
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# raw files

SCALES = {"transient": "time", "ac": "frequency"}


def read_raw(path, analysis=None):
    """Return {name: array} from an ngspice raw file, binary or ascii, real or complex.

    With analysis ("transient" or "ac") a file of any other analysis is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()

    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise MeasureError(f"{path}: variable list is cut short")
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields}")
                if fields[1].lower() in names:
                    raise MeasureError(f"{path}: the variable list names {fields[1]} twice")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    if analysis is not None:
        plot = header.get("plotname", "")
        if names[:1] != [SCALES[analysis]] or analysis not in plot.lower():
            raise MeasureError(f"{path}: holds '{plot}' over {names[:1]}, not a {analysis} analysis")

    variables = len(names)
    points = _header_int(header, "no. points", path)
    if variables == 0 or variables != _header_int(header, "no. variables", path):
        raise MeasureError(f"{path}: variable count does not match the header")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1

    if key == "binary":
        size = points * variables * width * 8
        body = data[offset:offset + size]
        if len(body) < size:
            raise MeasureError(f"{path}: truncated, {len(body)} of {size} data bytes")
        values = np.frombuffer(body, dtype="<f8").reshape(points, variables * width)
    else:
        values = _read_ascii_values(data[offset:].decode("latin-1"), points, variables, complex_data, path)

    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    _check_values(values, names, path)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def _check_values(values, names, path):
    """Refuse what a flipped byte or a broken run leaves: non-finite values, a scale that does not rise."""
    bad = ~np.isfinite(values)
    if np.any(bad):
        point, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: non-finite value of {names[column]} at point {point}")
    if names[0] in ("time", "frequency") and len(values) > 1:
        scale = np.real(values[:, 0])
        falls = np.nonzero(np.diff(scale) <= 0)[0]
        if len(falls):
            raise MeasureError(f"{path}: {names[0]} does not increase strictly at point {falls[0] + 1}")


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no valid '{key}'") from None


def _read_ascii_values(text, points, variables, complex_data, path):
    tokens = text.split()
    width = 2 if complex_data else 1
    values = np.zeros((points, variables * width))
    position = 0
    try:
        for point in range(points):
            if int(tokens[position]) != point:
                raise MeasureError(f"{path}: point {point} out of order")
            position += 1
            for variable in range(variables):
                field = tokens[position]
                position += 1
                if complex_data:
                    real, imag = field.split(",")
                    values[point, 2 * variable] = float(real)
                    values[point, 2 * variable + 1] = float(imag)
                else:
                    values[point, variable] = float(field)
    except IndexError:
        raise MeasureError(f"{path}: truncated ascii data") from None
    except ValueError as error:
        raise MeasureError(f"{path}: garbled ascii data ({error})") from None
    return values


def trace(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"no trace {name} in the raw file")
    return np.real(waves[key])


# edges and periods

def crossings(time, signal, level, direction):
    """Interpolated times where signal crosses level; direction +1 rising, -1 falling."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = signal[index]
    v1 = signal[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def carrier_instants(time, vctl, threshold, start, stop):
    """Instants of one carrier phase between start and stop: half the median high stretch of vctl
    after each rising edge, where the ring runs fast and steady."""
    rising = crossings(time, vctl, threshold, +1)
    falling = crossings(time, vctl, threshold, -1)
    following = np.searchsorted(falling, rising, side="right")
    whole = following < len(falling)
    if not np.any(whole):
        raise MeasureError("no whole high stretch of vctl")
    instants = rising + np.median(falling[following[whole]] - rising[whole]) / 2
    return instants[(instants >= start) & (instants <= stop)]


def duty_cycles(rising, falling):
    """Duty of each whole period, from rising edge to rising edge.

    Every period must hold exactly one falling edge; anything else means the edges
    are swapped, missing or doubled, and is refused.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if len(rising) < 2:
        raise MeasureError(f"too few rising edges for a period ({len(rising)})")
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise MeasureError("edge times are not increasing")
    starts = rising[:-1]
    ends = rising[1:]
    slot = np.searchsorted(falling, starts, side="right")
    if np.any(slot >= len(falling)):
        raise MeasureError("a period has no falling edge")
    fall = falling[slot]
    if np.any(fall >= ends):
        raise MeasureError("a period has no falling edge between its rising edges")
    following = np.searchsorted(falling, ends, side="left")
    if np.any(following - slot != 1):
        raise MeasureError("a period holds more than one falling edge")
    return (fall - starts) / (ends - starts), ends - starts


def frequency(rising, first=0, count=None):
    """Mean frequency over whole periods between rising edges."""
    rising = np.asarray(rising, dtype=float)[first:]
    if count is not None:
        rising = rising[:count + 1]
    if len(rising) < 2:
        raise MeasureError("too few edges for a frequency")
    return (len(rising) - 1) / (rising[-1] - rising[0])


# static linearity

def best_fit_inl(x, y):
    """Largest deviation from the least-squares line, with the line's gain and offset."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("INL needs three or more paired points")
    gain, offset = np.polyfit(x, y, 1)
    residual = y - (gain * x + offset)
    return float(np.max(np.abs(residual))), float(gain), float(offset)


def worst(values, key=abs):
    """The value of largest magnitude (or largest key), whatever the order."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    return max(values, key=key)


# converter codes

def popcount_codes(bits):
    """Codes from a (clocks x 31) array of sampled XOR outputs."""
    return np.asarray(bits, dtype=int).sum(axis=1)


def ideal_pwm_code(u, code_low, code_high):
    return code_low + (code_high - code_low) * (1 + u) / 2


def code_error_pct_fs(u, code, code_low, code_high):
    span = code_high - code_low
    if span <= 0:
        raise MeasureError(f"forced high code {code_high} is not above forced low {code_low}")
    return 100 * abs(code - ideal_pwm_code(u, code_low, code_high)) / span


# spectra

def blackman_harris(n):
    k = np.arange(n) * 2 * np.pi / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def tone_metrics(samples, fs, f_tone, band, harmonics=9, leak_bins=4):
    """SNDR and SFDR (dB) of a tone in [0, band], and the tone's amplitude.

    A Blackman-Harris window spreads each line over a few bins; each line's power
    is summed over +-leak_bins. DC (and its leakage) is excluded.
    """
    samples = np.asarray(samples, dtype=float)
    n = len(samples)
    if n < 64:
        raise MeasureError(f"too few samples for a spectrum ({n})")
    if not 0 < f_tone < band <= fs / 2:
        raise MeasureError("tone must lie inside the band")
    window = blackman_harris(n)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    power = np.abs(spectrum) ** 2
    gain = np.sum(window) ** 2 / 2
    bin_width = fs / n
    last = int(band / bin_width)

    def line(center):
        low = max(center - leak_bins, 0)
        high = min(center + leak_bins, last)
        return low, high

    tone_bin = int(round(f_tone / bin_width))
    low, high = line(tone_bin)
    signal = power[low:high + 1].sum()
    amplitude = math.sqrt(signal / gain)

    rest = power[:last + 1].copy()
    rest[low:high + 1] = 0
    rest[:leak_bins + 1] = 0
    noise_and_distortion = rest.sum()
    if noise_and_distortion <= 0:
        raise MeasureError("no noise or distortion in the band: signal is not a sampled record")

    spur = 0.0
    for index in range(leak_bins + 1, last + 1):
        lo, hi = line(index)
        spur = max(spur, rest[lo:hi + 1].sum())
    sndr = 10 * math.log10(signal / noise_and_distortion)
    sfdr = 10 * math.log10(signal / spur)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "amplitude": amplitude}
