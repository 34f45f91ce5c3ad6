"""Measurements shared by the Wescaf benches."""

import math
import pathlib

import numpy


class MeasureError(Exception):
    pass


def read_columns(path, columns=2):
    """Read an ngspice wrdata file of real vectors, one row a point."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data.T


def ac_peak(frequency, magnitude):
    """Centre frequency, peak and Q of a band-pass magnitude response.

    The peak is refined by a parabola through the three points around the
    largest sample on log frequency, and the -3 dB points are interpolated
    linearly in log frequency.
    """
    frequency = numpy.asarray(frequency, float)
    magnitude = numpy.asarray(magnitude, float)
    if frequency.shape != magnitude.shape or frequency.size < 5:
        raise MeasureError("ac_peak needs equal vectors of five points or more")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("ac_peak needs rising positive frequencies")
    top = int(numpy.argmax(magnitude))
    if top == 0 or top == frequency.size - 1:
        raise MeasureError("the peak lies at the edge of the sweep")
    x = numpy.log(frequency[top - 1:top + 2])
    y = numpy.log(magnitude[top - 1:top + 2])
    curve = numpy.polyfit(x, y, 2)
    if curve[0] >= 0:
        centre, peak = frequency[top], magnitude[top]
    else:
        vertex = -curve[1] / (2 * curve[0])
        centre, peak = math.exp(vertex), math.exp(numpy.polyval(curve, vertex))
    level = peak / math.sqrt(2)
    low = _crossing_log(frequency[:top + 1][::-1], magnitude[:top + 1][::-1], level)
    high = _crossing_log(frequency[top:], magnitude[top:], level)
    if low is None or high is None:
        raise MeasureError("a -3 dB point lies outside the sweep")
    return centre, peak, centre / (high - low)


def _crossing_log(frequency, magnitude, level):
    for index in range(1, frequency.size):
        if magnitude[index] <= level < magnitude[index - 1] or magnitude[index] < level <= magnitude[index - 1]:
            share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
            return math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    return None


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time = numpy.asarray(time, float)
    value = numpy.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings needs equal vectors of two points or more")
    if rising:
        index = numpy.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = numpy.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def period(time, value, level, cycles=8):
    """Mean period over the last whole cycles of a waveform."""
    edges = crossings(time, value, level)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings, {cycles + 1} needed")
    return (edges[-1] - edges[-1 - cycles]) / cycles


def period_after(time, value, level, start, cycles=8, skip=0):
    """Mean period over whole cycles after start, once skip cycles have gone by."""
    if skip < 0 or cycles < 1:
        raise MeasureError("period_after needs one cycle or more and no negative skip")
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if edges.size < skip + cycles + 1:
        raise MeasureError(f"{edges.size} rising crossings after {start:g} s, {skip + cycles + 1} needed")
    return (edges[skip + cycles] - edges[skip]) / cycles


def thd(time, value, frequency, cycles=4, harmonics=5, points=1024):
    """Total harmonic distortion of the last whole cycles of a tone, in percent.

    The waveform is resampled on a uniform grid spanning exactly the given
    number of cycles, so every harmonic falls on one FFT bin.
    """
    time = numpy.asarray(time, float)
    value = numpy.asarray(value, float)
    span = cycles / frequency
    if time.size < 2 or time[-1] - time[0] < span:
        raise MeasureError("the waveform is shorter than the cycles asked for")
    grid = time[-1] - span + numpy.arange(points) * (span / points)
    sampled = numpy.interp(grid, time, value)
    spectrum = numpy.abs(numpy.fft.rfft(sampled - sampled.mean()))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    overtones = [spectrum[cycles * order] for order in range(2, harmonics + 1) if cycles * order < spectrum.size]
    return 100.0 * math.sqrt(sum(tone * tone for tone in overtones)) / fundamental


def amplitude(time, value, start, stop):
    """Half the peak-to-peak swing of value between start and stop."""
    time = numpy.asarray(time, float)
    value = numpy.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples between {start} and {stop}")
    return 0.5 * (value[inside].max() - value[inside].min())


def toggle_time(edges, switch, end, nominal_period, never=1000.0):
    """Time from switch-over to the first edge of an unbroken run of edges lasting to the end.

    A gap longer than 1.5 nominal periods breaks a run. When the edges stop
    before the end, the result is never, so a damped ring does not pass.
    """
    if nominal_period <= 0 or end <= switch:
        raise MeasureError("toggle_time needs a positive period and a window")
    edges = sorted(edge for edge in edges if switch <= edge <= end)
    gap = 1.5 * nominal_period
    if not edges or end - edges[-1] > gap:
        return never
    start = edges[-1]
    for earlier in reversed(edges[:-1]):
        if start - earlier > gap:
            break
        start = earlier
    return start - switch


def step_max_pct(frequencies):
    """Largest change of f0 between neighbouring codes, in percent of the lower code's f0."""
    values = [float(value) for value in frequencies]
    if len(values) < 2 or any(value <= 0 or not math.isfinite(value) for value in values):
        raise MeasureError("step_max_pct needs two or more positive frequencies")
    return max(100.0 * abs(values[index + 1] - values[index]) / values[index] for index in range(len(values) - 1))


def edge_count(frequency, window):
    """Edges of both polarities that a counter sees from an oscillator in one window."""
    if frequency < 0 or window <= 0:
        raise MeasureError("edge_count needs a non-negative frequency and a window")
    return int(math.floor(2.0 * frequency * window))


def reciprocal_count(frequency, clock, periods):
    """Clock cycles that a counter sees over whole periods of an oscillator."""
    if not (frequency > 0 and math.isfinite(frequency)) or clock <= 0 or periods < 1:
        raise MeasureError("reciprocal_count needs a positive frequency, clock and period count")
    return int(math.floor(periods * clock / frequency))


def sar_search(count_at, target, bits=6, rising=True):
    """Successive approximation of a code.

    Where the count rises with code, a trial bit is kept when its count is at
    most the target; where it falls (rising=False), when its count exceeds it.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if _kept(count_at(trial), target, rising):
            code = trial
    return code


def _kept(count, target, rising):
    return count <= target if rising else count > target


def bracket_search(count_at, target, rate_at, offset, exponent=0.75, bits=6, limit=16, rising=True):
    """The code a successive approximation ends on, from the few codes next to the target.

    The search ends on the largest code from 1 up whose trial bit it keeps, or
    on 0. The first trial is the search's own, the next ones are predicted from
    a power law of the unrounded count (rate_at, for a code already tried)
    against offset plus code through the nearest codes tried, until two
    neighbouring codes straddle the target. The count rises with code as that
    power, or falls as its inverse when rising is false; exponent is the law's
    size either way. A kept code above a cleared one, from counts going the
    other way, hands the decision back to the search itself.
    """
    top = (1 << bits) - 1
    counts = {}

    def look(code):
        if code not in counts:
            counts[code] = count_at(code)
        return counts[code]

    look(1 << (bits - 1))
    for _ in range(limit):
        kept = [code for code, count in counts.items() if _kept(count, target, rising)]
        cleared = [code for code, count in counts.items() if not _kept(count, target, rising)]
        if kept and cleared and max(kept) > min(cleared):
            return sar_search(look, target, bits, rising)
        low = max(kept, default=0)
        high = min(cleared, default=top + 1)
        if low == top or high == 1 or high == low + 1:
            return low
        look(_predict(counts, target, rate_at, offset, exponent, low, high, rising))
    raise MeasureError(f"no two neighbouring codes straddle the target after {limit} trials")


def _predict(counts, target, rate_at, offset, exponent, low, high, rising):
    sign = 1 if rising else -1
    near = sorted(counts, key=lambda code: abs(code - (low + high) / 2))[:2]
    k = sign * exponent
    if len(near) == 2:
        rates = [rate_at(code) for code in near]
        if all(rate > 0 and math.isfinite(rate) for rate in rates) and rates[0] != rates[1]:
            fitted = math.log(rates[0] / rates[1]) / math.log((offset + near[0]) / (offset + near[1]))
            if 0.1 < sign * fitted < 3:
                k = fitted
    reference = near[0]
    rate = rate_at(reference)
    if not (rate > 0 and math.isfinite(rate)):
        raise MeasureError(f"code {reference} has no positive count to predict from")
    # target + 1 is the lowest count cleared when rising and the lowest kept when
    # falling, so the codes below that boundary are the kept ones either way
    ratio = (target + 1) / rate
    boundary = (offset + reference) * ratio ** (1 / k) - offset
    code = math.floor(boundary)
    if code in counts:
        code = code + 1 if _kept(counts[code], target, rising) else code - 1
    return min(max(code, low + 1), high - 1)


def phasor(time, value, frequency, start, cycles):
    """Complex amplitude of one tone over a whole number of its cycles from start."""
    time = numpy.asarray(time, float)
    value = numpy.asarray(value, float)
    stop = start + cycles / frequency
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise MeasureError("the waveform does not span the cycles asked for")
    grid = start + numpy.arange(64 * cycles) * ((stop - start) / (64 * cycles))
    sampled = numpy.interp(grid, time, value)
    return 2.0 * numpy.mean(sampled * numpy.exp(-2j * math.pi * frequency * (grid - start)))



def three_tone_centre(tones):
    """Centre frequency and Q of a second-order band-pass from its gain at three frequencies.

    For |H|^2 = A^2 / (1 + Q^2 (f/f0 - f0/f)^2), 1/|H|^2 = c0 + c1 f^2 + c2 / f^2,
    which three tones solve exactly. Then f0 = (c2/c1)^(1/4).
    """
    if len(tones) != 3:
        raise MeasureError("three_tone_centre needs three (frequency, gain) pairs")
    frequencies = [float(frequency) for frequency, _ in tones]
    gains = [abs(complex(gain)) for _, gain in tones]
    if len(set(frequencies)) != 3 or min(frequencies) <= 0 or min(gains) <= 0:
        raise MeasureError("three_tone_centre needs three distinct positive frequencies and gains")
    matrix = numpy.array([[1.0, frequency ** 2, frequency ** -2] for frequency in frequencies])
    c0, c1, c2 = numpy.linalg.solve(matrix, numpy.array([gain ** -2 for gain in gains]))
    beta = math.sqrt(c1 * c2) if c1 > 0 and c2 > 0 else 0.0
    alpha = c0 + 2 * beta
    if beta <= 0 or alpha <= 0:
        raise MeasureError("the gains are not those of a band-pass")
    centre = (c2 / c1) ** 0.25
    if not min(frequencies) < centre < max(frequencies):
        raise MeasureError("the tones do not bracket the centre frequency")
    return centre, math.sqrt(beta / alpha)


def device_table(path):
    """Read an ngspice 'show m : id vgs vds vdsat' listing into {device: {quantity: value}}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    devices, names = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
        elif words[0] in ("id", "vgs", "vds", "vdsat"):
            if len(words) - 1 != len(names):
                raise MeasureError(f"{path}: {words[0]} has {len(words) - 1} values for {len(names)} devices")
            for name, word in zip(names, words[1:]):
                try:
                    devices.setdefault(name, {})[words[0]] = float(word)
                except ValueError:
                    raise MeasureError(f"{path}: not a number for {name}: {word}") from None
    if not devices or any(len(values) != 4 for values in devices.values()):
        raise MeasureError(f"{path}: no complete device table")
    return devices


def fit_power(codes, frequencies, offset, centre=32):
    """Least-squares fit of f = fc ((offset + code) / (offset + centre))^k on log axes."""
    if len(codes) != len(frequencies) or len(codes) < 2 or len(set(codes)) < 2:
        raise MeasureError("fit_power needs two or more distinct codes with frequencies")
    if any(value <= 0 or not math.isfinite(value) for value in frequencies):
        raise MeasureError("fit_power needs positive frequencies")
    x = numpy.log((offset + numpy.asarray(codes, float)) / (offset + centre))
    y = numpy.log(numpy.asarray(frequencies, float))
    k, intercept = numpy.polyfit(x, y, 1)
    return math.exp(intercept), k


def power_law(code, fc, k, offset, centre=32):
    return fc * ((offset + code) / (offset + centre)) ** k


def range_value(text):
    """The range that SIGNOFF_RANGE names: 0 for 2.00 MHz, 1 for 200 kHz."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_RANGE is not a number: {text}") from None
    if value not in (0, 1):
        raise MeasureError(f"SIGNOFF_RANGE is {text}, not 0 or 1")
    return int(value)
