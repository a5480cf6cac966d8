"""Fits and measurements that turn THEDA's block simulations into model parameters."""

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


# wrdata tables

def read_table(path, columns):
    """Read an ngspice wrdata table with a header line; return {name: array}."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise FitError(f"cannot read {path}: it is not text")
    if len(lines) < 3:
        raise FitError(f"{path} has {len(lines)} lines, too few for a table")
    header = lines[0]
    for name in columns:
        if name not in header:
            raise FitError(f"{path} has no column {name} (header: {' '.join(header)})")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise FitError(f"{path} line {number} is not a row of {len(header)} numbers")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in header}


def read_records(path, tag, fields):
    """Read 'tag key value...' lines written by echo; return {key: tuple of floats}."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise FitError(f"cannot read {path}: it is not text")
    records = {}
    for line in lines:
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != fields + 2 or not all(re.fullmatch(NUMBER, part) for part in parts[1:]):
            raise FitError(f"{path}: garbled line {line!r}")
        records[float(parts[1])] = tuple(float(part) for part in parts[2:])
    if not records:
        raise FitError(f"{path} has no '{tag}' line")
    return records


# port transfer curve

def fit_tanh(voltage, current):
    """Fit current = amp tanh((voltage - offset) / scale) + base; return (amp, scale, offset, base).

    The amplitude is half the swing between the ends, the base its middle, and scale and offset
    follow from a straight-line fit of atanh over the part of the curve that is not saturated.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 8 or voltage.size != current.size:
        raise FitError("the transfer curve has too few points")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    low, high = np.mean(current[:3]), np.mean(current[-3:])
    amp = 0.5 * (high - low)
    base = 0.5 * (high + low)
    if amp <= 0:
        raise FitError("the port's current does not rise with its input")
    slope = np.gradient(current, voltage)
    if np.max(np.abs(slope[:3])) > 0.1 * np.max(slope) or np.max(np.abs(slope[-3:])) > 0.1 * np.max(slope):
        raise FitError("the sweep does not reach the port's saturation at both ends")
    normalised = (current - base) / amp
    inner = np.abs(normalised) < 0.8
    if np.count_nonzero(inner) < 4:
        raise FitError("too few points in the port's linear range")
    x = np.arctanh(normalised[inner])
    gain, intercept = np.polyfit(voltage[inner], x, 1)
    if gain <= 0:
        raise FitError("the port's fitted slope is not positive")
    scale = 1.0 / gain
    offset = -intercept * scale
    return amp, scale, offset, base


# open loop

def unwrap_degrees(values):
    return np.degrees(np.unwrap(np.radians(values)))


def fit_two_poles(freq, response, at_gain):
    """Fit response = a0 / ((1 + j f/f1)(1 + j f/f2)) to an open-loop sweep.

    a0 is the lowest-frequency magnitude, f1 the -3 dB point, and f2 is set by the phase in excess
    of the first pole where the magnitude falls to at_gain, the loop's crossover at that gain.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    a0 = magnitude[0]
    if a0 <= at_gain:
        raise FitError(f"the open-loop gain {a0:.4g} does not exceed {at_gain:.4g}")
    f1 = crossing(freq, magnitude, a0 / math.sqrt(2))
    if f1 <= freq[0] * 1.5:
        raise FitError("the sweep starts too close to the first pole")
    fc = crossing(freq, magnitude, at_gain)
    phase = unwrap_degrees(np.degrees(np.angle(response)))
    phase = phase - phase[0]
    phase_at = float(np.interp(math.log(fc), np.log(freq), phase))
    excess = -phase_at - math.degrees(math.atan(fc / f1))
    if excess <= 0.05:
        f2 = fc * 1e4
    else:
        f2 = fc / math.tan(math.radians(min(excess, 89.0)))
    return a0, f1, f2


def crossing(freq, magnitude, level):
    """First frequency where the magnitude falls through level, interpolated in dB over log f."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise FitError(f"the magnitude never falls below {level:.4g}")
    index = below[0]
    if index == 0:
        raise FitError(f"the magnitude starts below {level:.4g}")
    x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
    y0, y1 = 20 * math.log10(magnitude[index - 1]), 20 * math.log10(magnitude[index])
    target = 20 * math.log10(level)
    return math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def bandwidth(freq, magnitude, reference_hz):
    """-3 dB bandwidth of a closed-loop response, against its magnitude at reference_hz."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if not freq[0] <= reference_hz <= freq[-1]:
        raise FitError(f"the reference {reference_hz} Hz is outside the sweep")
    reference = float(np.exp(np.interp(math.log(reference_hz), np.log(freq), np.log(magnitude))))
    above = freq >= reference_hz
    return crossing(freq[above], magnitude[above], reference / math.sqrt(2))


# rejection

def fit_zero(f1, h1, f2, h2):
    """Fit h(f) = gain (1 + j f / zero) to two complex responses; return (gain, zero_hz).

    gain is the real part at f1 and keeps its sign. The zero is placed so that the magnitude at f2
    comes out right, and takes the sign of the imaginary part over gain at f1, so a negative zero
    is one in the right half plane. A response that does not rise above gain at f2 has its zero at
    infinity.
    """
    if not 0 < f1 < f2:
        raise FitError("the two frequencies must be positive and rising")
    h1, h2 = complex(h1), complex(h2)
    for value in (h1, h2):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise FitError("a rejection response is not finite")
    gain = h1.real
    if gain == 0:
        raise FitError("a rejection response has no real part at the lower frequency")
    excess = abs(h2) ** 2 - gain * gain
    if excess <= 0:
        return gain, math.inf
    zero = f2 * abs(gain) / math.sqrt(excess)
    return gain, math.copysign(zero, h1.imag / gain)


def zero_response(gain, zero_hz, freq):
    """gain (1 + j f / zero) at freq."""
    return complex(gain, gain * freq / zero_hz if math.isfinite(zero_hz) else 0.0)


# noise

def fit_noise(freq, density, top_hz):
    """Fit density^2 = white^2 + flicker^2 / f up to top_hz; return (white, flicker) in V/sqrt(Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    band = freq <= top_hz
    if np.count_nonzero(band) < 4:
        raise FitError("too few noise points in the band")
    if np.any(density[band] <= 0):
        raise FitError("a noise density is not positive")
    power = density[band] ** 2
    weight = 1.0 / power
    design = np.column_stack([np.ones(np.count_nonzero(band)), 1.0 / freq[band]]) * weight[:, None]
    (white_power, flicker_power), *_ = np.linalg.lstsq(design, power * weight, rcond=None)
    if flicker_power <= 0:
        raise FitError("the noise shows no flicker part")
    return math.sqrt(max(white_power, 0.0)), math.sqrt(flicker_power)


# records of the model

def tone(time, value, freq, cycles):
    """Complex amplitude of value at freq over the last whole cycles of the record.

    The samples stand for the interval up to the next one (the last for one median spacing), so an
    evenly sampled record of whole cycles gives the exact Fourier coefficient.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise FitError("the record is empty or its columns differ in length")
    spacing = float(np.median(np.diff(time)))
    if spacing <= 0:
        raise FitError("the record's time does not rise")
    start = time[-1] + spacing - cycles / freq
    if start < time[0] - spacing / 2:
        raise FitError(f"the record is shorter than {cycles} cycles of {freq} Hz")
    keep = time >= start - spacing / 2
    t, v = time[keep], value[keep]
    if t.size < 8 * cycles:
        raise FitError("too few samples a cycle")
    weights = np.append(np.diff(t), spacing)
    phasor = np.exp(-2j * math.pi * freq * t)
    return 2.0 * np.sum(v * phasor * weights) / np.sum(weights)


def thd(samples, cycles, harmonics=10):
    """THD in dB of a record that holds exactly cycles periods of its fundamental, evenly sampled."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 * cycles * (harmonics + 1):
        raise FitError("the record is too short for the harmonics asked")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise FitError("the record has no fundamental")
    bins = [cycles * k for k in range(2, harmonics + 1) if cycles * k < spectrum.size]
    distortion = math.sqrt(sum(spectrum[b] ** 2 for b in bins))
    return 20 * math.log10(max(distortion, 1e-300) / fundamental)


def worst(values, lowest=True):
    """The lowest (or highest) of named values, as (name, value)."""
    if not values:
        raise FitError("no values to pick a worst from")
    pick = min if lowest else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
