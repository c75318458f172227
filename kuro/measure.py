import math
import warnings

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0  # IEEE reference temperature of the source


class MeasureError(ValueError):
    """The input cannot give the figure."""


# NGSPICE TABLES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The header must name the scale and then exactly the vectors in names.
    Returns the scale and a dict of vectors.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"{path}: {error}") from error
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise MeasureError(f"{path}: vectors {header[1:]}, expected {list(names)}")
    if table.shape[0] < 2 or table.shape[1] != 1 + len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {1 + len(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale does not rise")
    return scale, {name: table[:, k + 1] for k, name in enumerate(names)}


# TRANSIENT

def _window(time, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")


def mean_over(time, value, start, stop):
    """Time average of value from start to stop, trapezoidal on the simulator's own points."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(v, t) / (stop - start)


def rms_over(time, value, start, stop):
    """RMS of value from start to stop, with its mean removed."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    mean = np.trapezoid(v, t) / (stop - start)
    return math.sqrt(np.trapezoid((v - mean) ** 2, t) / (stop - start))


def transducer_gain_db(time, source, load, frequency, stop, periods, source_ohm=50.0, load_ohm=50.0):
    """Transducer gain from the generator EMF to the load, from RMS over whole periods ending at stop.

    source is the EMF behind the source resistance, load the voltage across the load.
    """
    if periods < 1 or int(periods) != periods:
        raise MeasureError("periods must be a whole number")
    start = stop - periods / frequency
    emf = rms_over(time, source, start, stop)
    out = rms_over(time, load, start, stop)
    if emf <= 0 or out <= 0:
        raise MeasureError("no signal in the window")
    return 10 * math.log10((out ** 2 / load_ohm) / (emf ** 2 / (4 * source_ohm)))


def gain_envelope_db(time, source, load, frequency, start, stop, source_ohm=50.0, load_ohm=50.0, points=32):
    """Transducer gain of every whole period from start to stop; returns the period ends and gains.

    Both waveforms are resampled on the same uniform grid, so the resampling error cancels in the ratio.
    """
    count = int(math.floor((stop - start) * frequency + 1e-6))
    if count < 1:
        raise MeasureError("window shorter than one period")
    _window(time, start, start + count / frequency)
    grid = start + np.arange(count * points + 1) / (points * frequency)

    def period_rms(value):
        v = np.interp(grid, time, value)
        v = 0.5 * (v[:-1] + v[1:]).reshape(count, points)
        return np.sqrt(np.mean((v - v.mean(axis=1, keepdims=True)) ** 2, axis=1))

    emf, out = period_rms(source), period_rms(load)
    if np.any(emf <= 0) or np.any(out <= 0):
        raise MeasureError("a period with no signal")
    ends = start + np.arange(1, count + 1) / frequency
    return ends, 10 * np.log10((out ** 2 / load_ohm) / (emf ** 2 / (4 * source_ohm)))


def settle_time(ends, gains, final, tolerance, origin):
    """Time from origin until the gain stays within tolerance of final.

    The window that ends at ends[k] is within tolerance from its start, so the
    answer is the end of the last window outside the band, less origin.
    """
    outside = np.nonzero(np.abs(np.asarray(gains) - final) > tolerance)[0]
    if len(outside) == 0:
        raise MeasureError("the gain was inside the band from the first window, so the settling was not seen")
    last = outside[-1]
    if last == len(gains) - 1:
        raise MeasureError("the gain never settled within the run")
    return ends[last] - origin


def crossing_time(time, value, level, rising=True, after=None):
    """First time value crosses level in the given direction, by linear interpolation."""
    v = np.asarray(value) - level
    start = 0 if after is None else np.searchsorted(time, after)
    for k in range(max(start, 1), len(v)):
        if (rising and v[k - 1] < 0 <= v[k]) or (not rising and v[k - 1] > 0 >= v[k]):
            return time[k - 1] + (time[k] - time[k - 1]) * (-v[k - 1]) / (v[k] - v[k - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def logic_word(levels, vdd):
    """Integer from bit voltages, LSB first; a level between 0.3 and 0.7 of vdd is refused."""
    word = 0
    for bit, level in enumerate(levels):
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"bit {bit} at {level:.3f} V is neither 0 nor 1")
        word |= int(level >= 0.5 * vdd) << bit
    return word


# S-PARAMETERS

def mu_factor(s):
    """Edwards-Sinsky mu (load side) of an array of 2x2 S matrices."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def at_frequency(frequency, values, target):
    """Linear interpolation of a real array at target, which must lie inside the sweep."""
    frequency = np.asarray(frequency)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the sweep")
    return float(np.interp(target, frequency, values))


def worst_in_band(frequency, values, low, high):
    """Largest value from low to high, the band edges included by interpolation."""
    frequency = np.asarray(frequency)
    if low >= high or low < frequency[0] or high > frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz is outside the sweep")
    inside = (frequency > low) & (frequency < high)
    points = list(np.asarray(values)[inside]) + [at_frequency(frequency, values, low),
                                                 at_frequency(frequency, values, high)]
    return float(max(points))


def db20(x):
    return 20 * np.log10(np.abs(x))


# NOISE

def noise_figure_db(input_noise, source_ohm=50.0, source_kelvin=None):
    """IEEE noise figure from the input-referred noise density (V/sqrt(Hz)) of a .noise run.

    input_noise includes the source resistor's own noise at source_kelvin, the
    simulation temperature; None means the source was noiseless. The source noise
    of the figure is always taken at 290 K.
    """
    if not np.isfinite(input_noise) or input_noise <= 0:
        raise MeasureError(f"input noise {input_noise!r} is not a positive number")
    reference = 4 * BOLTZMANN * T0 * source_ohm
    own = 0.0 if source_kelvin is None else 4 * BOLTZMANN * source_kelvin * source_ohm
    added = input_noise ** 2 - own
    if added < 0:
        raise MeasureError("input noise below the source's own noise")
    return 10 * math.log10(1 + added / reference)



def band_noise(frequency, density, window=None):
    """RMS of a one-sided noise density (unit per sqrt(Hz)) over a .noise sweep, integrated in log frequency.

    With window in seconds, the density is weighted by sinc^2(pi f window), the response of an average
    over that time, as a comparator sees the noise of its input while it integrates.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or density.shape != frequency.shape:
        raise MeasureError("a noise sweep needs at least two points and one density for each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise sweep with values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise sweep frequencies must be positive and rise")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    power = density ** 2
    if window is not None:
        if not (math.isfinite(window) and window > 0):
            raise MeasureError(f"averaging time {window!r} is not a positive number")
        power = power * np.sinc(frequency * window) ** 2
    return math.sqrt(np.trapezoid(power * frequency, np.log(frequency)))

# INTERCEPT

def tone_amplitude(time, value, frequency, start, stop):
    """Amplitude of one tone by correlation over [start, stop], which should hold whole periods."""
    _window(time, start, stop)
    t = np.linspace(start, stop, max(64, int(40 * frequency * (stop - start))), endpoint=False)
    v = np.interp(t, time, value)
    c = 2 * np.mean(v * np.cos(2 * np.pi * frequency * t))
    s = 2 * np.mean(v * np.sin(2 * np.pi * frequency * t))
    return math.hypot(c, s)


def iip3_dbm(input_dbm, fundamental, intermod):
    """Input intercept from the input tone power and the output amplitudes of a fundamental and its IM3."""
    if fundamental <= 0 or intermod <= 0:
        raise MeasureError("tone amplitudes must be positive")
    if intermod >= fundamental:
        raise MeasureError("third-order product at or above the fundamental")
    return input_dbm + 10 * math.log10(fundamental / intermod)
