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
    lines = [line.split() for line in read_lines(path) if line.strip()]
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


def read_lines(path):
    """The lines of a text file, or a FitError that says why it cannot be read."""
    try:
        return open(path).read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise FitError(f"cannot read {path}: it is not text")


def read_records(path, tag, fields):
    """Read 'tag key value...' lines written by echo; return {key: tuple of floats}."""
    lines = read_lines(path)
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


# swept curves of the Gm stage and the output stage

def swept_curve(x, y, name):
    """Sort a swept curve by x and give each point its slope; return (x, y, slope)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 4 or x.size != y.size:
        raise FitError(f"the curve {name} has too few points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"the curve {name} holds a value that is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise FitError(f"the curve {name} takes one x twice, so it is not a function of x")
    return x, y, np.gradient(y, x)


def odd_part(x, y, name):
    """The odd part of a curve about x = 0, kept at its value there; the sweep must be symmetric."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.size != y.size or x.size % 2 == 0:
        raise FitError(f"the curve {name} is not an odd number of points about zero")
    order = np.argsort(x)
    x, y = x[order], y[order]
    middle = x.size // 2
    if abs(x[middle]) > 1e-9 * np.max(np.abs(x)) or not np.allclose(x, -x[::-1], rtol=0, atol=1e-9 * np.max(np.abs(x))):
        raise FitError(f"the sweep of {name} is not symmetric about zero")
    return x, 0.5 * (y - y[::-1]) + y[middle]


def value_at(x, y, at):
    """Linear value of a sorted curve at one point inside it."""
    if not x[0] <= at <= x[-1]:
        raise FitError(f"{at:.4g} lies outside the curve's range {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(at, x, y))


def write_curves(path, curves, heading):
    """Write the model's curves file: comment lines, then 'name x y slope' for every point."""
    with open(path, "w") as handle:
        for line in heading:
            handle.write(f"# {line}\n")
        for name, (x, y, slope) in curves.items():
            for row in zip(x, y, slope):
                handle.write(f"{name} {row[0]:.9e} {row[1]:.9e} {row[2]:.9e}\n")


# output gates

def gate_capacitance(records, freq):
    """Capacitance of the output gates from 'gates HZ CAP CONDUCTANCE' records, at freq."""
    if freq not in records:
        raise FitError(f"no gate admittance at {freq:g} Hz")
    cap = records[freq][0]
    if not 0 < cap < 1e-9:
        raise FitError(f"the gates' capacitance {cap:.4g} F is not a plausible positive value")
    return cap


def lag_pole(freq, response, at_hz):
    """Pole of one lag that matches a response's phase at at_hz; the lowest frequency gives the sign."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 2 or freq.size != response.size or not np.all(np.isfinite(response)):
        raise FitError("the port response is empty, uneven or not finite")
    if not freq[0] < at_hz <= freq[-1]:
        raise FitError(f"{at_hz:.4g} Hz lies outside the port response")
    lag = -np.unwrap(np.angle(response * math.copysign(1.0, response[0].real)))
    # tan(lag) of one pole rises linearly with f, so it is interpolated in f
    index = int(np.searchsorted(freq, at_hz))
    near = lag[index - 1:index + 1]
    if not np.all((near > 0) & (near < math.pi / 2)):
        raise FitError(f"the port response lags {math.degrees(lag[index]):.3g} deg near {at_hz:.4g} Hz, "
                       "not one pole's")
    slope = float(np.interp(at_hz, freq[index - 1:index + 1], np.tan(near)))
    return at_hz / slope


# responses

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

def fit_rejection(f1, h1, f2, h2):
    """Fit h(f) = gain + s1 s + s2 s^2, s = j 2 pi f, to two complex responses; return (gain, s1, s2).

    The real parts at both frequencies give gain and s2 exactly; s1 is the least-squares slope of the
    imaginary parts against 2 pi f, which both frequencies share.
    """
    if not 0 < f1 < f2:
        raise FitError("the two frequencies must be positive and rising")
    h1, h2 = complex(h1), complex(h2)
    for value in (h1, h2):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise FitError("a rejection response is not finite")
    w1, w2 = 2 * math.pi * f1, 2 * math.pi * f2
    s2 = (h1.real - h2.real) / (w2 * w2 - w1 * w1)
    gain = h1.real + s2 * w1 * w1
    s1 = (h1.imag * w1 + h2.imag * w2) / (w1 * w1 + w2 * w2)
    return gain, s1, s2


def rejection_response(gain, s1, s2, freq):
    """gain + s1 s + s2 s^2 at freq."""
    s = 2j * math.pi * freq
    return gain + s1 * s + s2 * s * s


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


def band_noise(samples, sample_s, segment_s, low_hz, high_hz):
    """rms of a record in a band, from its Welch spectrum.

    Each sample is the mean over its interval, so the spectrum is divided by that average's sinc^2.
    Segments of segment_s overlap by half, each with its mean and slope removed and a Hann window. The
    band is integrated by the trapezoid rule over the lines from low_hz to high_hz inclusive, which
    must fall on lines of the segment.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise FitError("the noise record is not a finite list of samples")
    if not (0 < sample_s and 0 < low_hz < high_hz < 0.5 / sample_s):
        raise FitError("the band must lie between zero and half the sample rate")
    size = round(segment_s / sample_s)
    line_hz = 1.0 / (size * sample_s)
    if samples.size < 2 * size:
        raise FitError(f"the noise record of {samples.size} samples holds fewer than two {segment_s:g} s segments")
    first, last = low_hz / line_hz, high_hz / line_hz
    if abs(first - round(first)) > 1e-6 or abs(last - round(last)) > 1e-6:
        raise FitError(f"the band edges do not fall on the {line_hz:g} Hz lines")
    window = np.hanning(size)
    ramp = np.arange(size) - (size - 1) / 2.0
    power = np.zeros(size // 2 + 1)
    starts = range(0, samples.size - size + 1, size // 2)
    for start in starts:
        segment = samples[start:start + size]
        segment = segment - segment.mean() - ramp * np.dot(segment, ramp) / np.dot(ramp, ramp)
        power += np.abs(np.fft.rfft(segment * window)) ** 2
    freq = np.arange(power.size) * line_hz
    density = 2.0 * sample_s * power / (len(starts) * np.sum(window ** 2))
    density /= np.sinc(freq * sample_s) ** 2
    band = slice(round(first), round(last) + 1)
    return math.sqrt(np.trapezoid(density[band], freq[band]))


def read_printed(path, name, count):
    """The values printed as 'name = number' in a log, in order; there must be exactly count of them."""
    lines = read_lines(path)
    values = []
    for line in lines:
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            if not re.fullmatch(NUMBER, fields[1].strip()):
                raise FitError(f"{path}: garbled line {line!r}")
            values.append(float(fields[1]))
    if len(values) != count:
        raise FitError(f"{path} prints {name} {len(values)} times, not {count}")
    return values


def worst(values, lowest=True):
    """The lowest (or highest) of named values, as (name, value)."""
    if not values:
        raise FitError("no values to pick a worst from")
    pick = min if lowest else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
