"""Measurements on simulated waveforms and responses"""

import numpy as np


class MeasureError(ValueError):
    pass


def _vectors(*arrays, minimum=2):
    """Return finite float arrays of one length, or fail."""
    result = []
    for array in arrays:
        if array is None:
            raise MeasureError("missing input")
        values = np.asarray(array, dtype=float).ravel()
        result.append(values)
    length = len(result[0])
    if any(len(values) != length for values in result):
        raise MeasureError("inputs differ in length")
    if length < minimum:
        raise MeasureError(f"{length} points, at least {minimum} needed")
    if not all(np.all(np.isfinite(values)) for values in result):
        raise MeasureError("input holds NaN or infinity")
    return result


def _ascending(values, name):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} is not strictly ascending")


def f3db_hz(freq, magnitude):
    """First frequency where |H| falls 3.01 dB below its value at the lowest frequency."""
    freq, magnitude = _vectors(freq, magnitude)
    _ascending(freq, "frequency")
    if freq[0] <= 0 or np.any(magnitude <= 0):
        raise MeasureError("frequency and magnitude must be positive")
    level = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("response never falls 3 dB")
    index = below[0]

    # interpolate on log axes between the bracketing points
    x0, x1 = np.log(freq[index - 1]), np.log(freq[index])
    y0, y1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    x = x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)
    return float(np.exp(x))


def uniform(time, signal, points):
    """Resample a transient onto an even time grid."""
    time, signal = _vectors(time, signal)
    _ascending(time, "time")
    grid = np.linspace(time[0], time[-1], points, endpoint=False)
    return grid, np.interp(grid, time, signal)


def thd_db(time, signal, fundamental_hz, harmonics=9):
    """THD over the whole number of periods at the end of the record, harmonics 2 to 1 + harmonics."""
    time, signal = _vectors(time, signal, minimum=16)
    _ascending(time, "time")
    if fundamental_hz <= 0:
        raise MeasureError("fundamental must be positive")
    period = 1.0 / fundamental_hz
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods < 1:
        raise MeasureError("record shorter than one period")

    # take whole periods from the end, 256 points a period
    start = time[-1] - periods * period
    points = 256 * periods
    grid = start + np.arange(points) * (periods * period / points)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) * 2.0 / points

    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    orders = [order * periods for order in range(2, 2 + harmonics) if order * periods < len(spectrum)]
    distortion = np.sqrt(np.sum(spectrum[orders] ** 2))
    return float(20.0 * np.log10(max(distortion, 1e-300) / fundamental))


def overshoot_pct(time, signal, step_time):
    """Overshoot of a step response after STEP_TIME, in percent of the step, either direction."""
    time, signal = _vectors(time, signal, minimum=4)
    _ascending(time, "time")
    if not time[0] < step_time < time[-1]:
        raise MeasureError("step time outside the record")
    before = signal[time <= step_time]
    after_mask = time > step_time
    after = signal[after_mask]
    if len(before) < 1 or len(after) < 4:
        raise MeasureError("too few points around the step")
    initial = before[-1]

    # final value from the last tenth of the record
    tail = after[int(0.9 * len(after)):]
    final = float(np.mean(tail))
    step = final - initial
    if abs(step) < 1e-12:
        raise MeasureError("no step in the record")
    excursion = (after - final) / step
    return float(max(0.0, 100.0 * excursion.max()))


def phase_margin_deg(freq, loop_real, loop_imag):
    """Phase margin at the first unity crossing of the loop gain L (closed loop L/(1+L))."""
    freq, loop_real, loop_imag = _vectors(freq, loop_real, loop_imag)
    _ascending(freq, "frequency")
    loop = loop_real + 1j * loop_imag
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1")
    index = below[0]

    # unwrapped phase, starting near 0 for a negative-feedback loop
    phase = np.unwrap(np.angle(loop))
    x0, x1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = (0.0 - x0) / (x1 - x0)
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    margin = 180.0 + np.degrees(crossing)
    return float(margin - 360.0 * np.floor((margin + 180.0) / 360.0))


def unity_frequency_hz(freq, loop_real, loop_imag):
    """Frequency of the first unity crossing of |L|."""
    freq, loop_real, loop_imag = _vectors(freq, loop_real, loop_imag)
    magnitude = np.abs(loop_real + 1j * loop_imag)
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no unity crossing")
    index = below[0]
    x0, x1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = -x0 / (x1 - x0)
    return float(np.exp(np.log(freq[index - 1]) + share * np.log(freq[index] / freq[index - 1])))


def integrated_noise_vrms(freq, density, f_low, f_high):
    """RMS noise from a spectral density in V/sqrt(Hz), integrated from F_LOW to F_HIGH."""
    freq, density = _vectors(freq, density)
    _ascending(freq, "frequency")
    if not (0 < f_low < f_high):
        raise MeasureError("band limits must satisfy 0 < f_low < f_high")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError("band reaches outside the simulated frequencies")
    if np.any(density < 0):
        raise MeasureError("negative noise density")

    # trapezoids on the power density, band edges interpolated
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.interp(grid, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def crossing_time(time, signal, level, rising=True, after=0.0):
    """First time after AFTER at which SIGNAL crosses LEVEL in the given direction."""
    time, signal = _vectors(time, signal)
    _ascending(time, "time")
    relative = signal - level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = relative[index - 1], relative[index]
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            share = before / (before - now)
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def settle_time(time, signal, tolerance, final=None):
    """Last time at which SIGNAL lies outside FINAL +- TOLERANCE (final: mean of the last tenth)."""
    time, signal = _vectors(time, signal, minimum=4)
    _ascending(time, "time")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if final is None:
        final = float(np.mean(signal[int(0.9 * len(signal)):]))
    outside = np.nonzero(np.abs(signal - final) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("signal has not settled by the end of the record")
    return float(time[last + 1])


def worst(values, sense):
    """The worst of several figures: the least for sense 'min', the greatest for 'max'."""
    if values is None:
        raise MeasureError("missing input")
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if any(not np.isfinite(value) for value in values):
        raise MeasureError("value is NaN or infinite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense!r}")


def crossings(time, signal, level, rising=True):
    """Every time at which SIGNAL crosses LEVEL in the given direction."""
    time, signal = _vectors(time, signal)
    _ascending(time, "time")
    relative = signal - level
    before, now = relative[:-1], relative[1:]
    if rising:
        found = np.nonzero((before < 0) & (now >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (now <= 0))[0]
    share = before[found] / (before[found] - now[found])
    return time[found] + share * (time[found + 1] - time[found])


def logic_level(time, signal, edge, supply):
    """Level of SIGNAL at EDGE: its logic value and its distance from that rail as a fraction of SUPPLY."""
    time, signal = _vectors(time, signal)
    _ascending(time, "time")
    if supply <= 0:
        raise MeasureError("supply must be positive")
    if not time[0] <= edge <= time[-1]:
        raise MeasureError("edge outside the record")
    value = float(np.interp(edge, time, signal))
    high = value > 0.5 * supply
    error = (supply - value if high else value) / supply
    return high, max(0.0, error)


def settled_for(time, signal, edge, supply, band=0.1):
    """Time before EDGE since SIGNAL last entered BAND (a fraction of SUPPLY) of the rail it holds at EDGE."""
    high, error = logic_level(time, signal, edge, supply)
    if error > band:
        raise MeasureError(f"signal is {error * 100:.0f} % of the supply from its rail at the edge")
    time, signal = _vectors(time, signal)
    target = supply if high else 0.0
    outside = np.nonzero((time <= edge) & (np.abs(signal - target) > band * supply))[0]
    if len(outside) == 0:
        return float(edge - time[0])
    last = outside[-1]
    return float(edge - time[last + 1])


def excursion(time, signal, reference, start, stop):
    """Deviation of SIGNAL from REFERENCE of largest magnitude between START and STOP, with its sign."""
    time, signal, reference = _vectors(time, signal, reference)
    _ascending(time, "time")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("window outside the record")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    deviation = (signal - reference)[inside]
    return float(deviation[np.argmax(np.abs(deviation))])


def settle_after(time, signal, event, end, tolerance):
    """Time from EVENT until SIGNAL stays within TOLERANCE of its mean over the last tenth before END."""
    time, signal = _vectors(time, signal)
    _ascending(time, "time")
    if not (time[0] <= event < end <= time[-1]):
        raise MeasureError("window outside the record")
    inside = (time >= event) & (time <= end)
    settled = settle_time(time[inside], signal[inside], tolerance)
    return max(0.0, settled - event)


def period_mean(time, signal, period):
    """Mean of SIGNAL over one PERIOD centred on each point that lies half a period inside the record."""
    time, signal = _vectors(time, signal)
    _ascending(time, "time")
    if period <= 0:
        raise MeasureError("period must be positive")
    if time[-1] - time[0] <= period:
        raise MeasureError("record no longer than one period")

    # differences of the running integral, trapezoids between the points
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    centre = time[(time >= time[0] + 0.5 * period) & (time <= time[-1] - 0.5 * period)]
    if len(centre) < 2:
        raise MeasureError("fewer than two points half a period inside the record")
    upper = np.interp(centre + 0.5 * period, time, integral)
    lower = np.interp(centre - 0.5 * period, time, integral)
    return centre, (upper - lower) / period
