# ============================================================================
# measure.py  waveform reading, tone phasors, spectra and margins
# ============================================================================

import math
from pathlib import Path

import numpy as np


# ============================================================================
# Waveform files
# ============================================================================

def read_waveforms(path, names):
    """Read the named vectors of an ngspice wrdata file (single scale, vector names)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    lines = path.read_text().rstrip().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    if not header:
        raise ValueError(f"{path}: empty header line")
    if header[0] != "time":
        raise ValueError(f"{path}: first column is '{header[0]}', not time")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: vector '{name}' missing from header {header}")
        columns[name] = header.index(name.lower())

    rows = [_parse_row(path, number, line, len(header))
            for number, line in enumerate(lines[1:], start=2)]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        line_number = int(np.argmax(steps <= 0)) + 3
        raise ValueError(f"{path}: time does not increase at line {line_number}")
    return time, {name: table[:, column] for name, column in columns.items()}


def _parse_row(path, number, line, width):
    """Parse one data line into floats, checking its width and finiteness."""
    fields = line.split()
    if len(fields) != width:
        raise ValueError(
            f"{path}: line {number} has {len(fields)} columns, header has {width}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(
            f"{path}: line {number} is not all numbers: {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: line {number} holds a value that is not finite")
    return values


# ============================================================================
# Resampling
# ============================================================================

def _resample(time, signal, start, duration, count, largest_step):
    """Sample the linear interpolant of the data at count uniform points over one window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional and of equal length")

    interval = duration / count
    stop = start + duration
    # A window that ends at the last sample may overshoot it by rounding alone.
    slack = 1e-6 * interval
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start:.6g} s to {stop:.6g} s runs past the data "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    step = np.max(np.diff(time[first:last + 1]))
    if step > largest_step:
        raise ValueError(
            f"data too sparse: time step {step:.3g} s exceeds {largest_step:.3g} s")

    samples = start + interval * np.arange(count)
    return samples, np.interp(samples, time, signal)


# ============================================================================
# Tones and spectra
# ============================================================================

def tone_phasor(time, signal, frequency, start, cycles,
                points_per_period=64, steps_per_period=8):
    """Return the complex peak amplitude of one tone over whole cycles from start."""
    if cycles < 1 or cycles != int(cycles):
        raise ValueError(f"cycles must be a whole number of at least one, not {cycles}")
    period = 1.0 / frequency
    count = int(cycles) * points_per_period
    samples, values = _resample(time, signal, start, cycles * period, count,
                                period / steps_per_period)
    rotation = np.exp(-2j * np.pi * frequency * samples)
    return 2.0 * np.mean(values * rotation)


def period_spectrum(time, signal, start, period, points_per_ns,
                    highest_frequency=None, steps_per_period=8):
    """Return bin frequencies and complex peak amplitudes over one period from start."""
    count = int(round(period * points_per_ns * 1e9))
    if count < 2:
        raise ValueError(
            f"{points_per_ns} points per ns give fewer than two points a period")

    # Sparse data: the input step must not exceed 1/steps_per_period of the
    # period of the highest frequency of interest, by default the Nyquist
    # frequency of the resampled grid.
    if highest_frequency is None:
        highest_frequency = 0.5 * count / period
    samples, values = _resample(time, signal, start, period, count,
                                1.0 / (steps_per_period * highest_frequency))

    spectrum = np.fft.rfft(values) / count
    spectrum[1:(count + 1) // 2] *= 2.0
    frequencies = np.arange(spectrum.size) / period

    # Phases refer to t = 0, as in tone_phasor
    spectrum *= np.exp(-2j * np.pi * frequencies * start)
    return frequencies, spectrum


def bin_index(frequencies, frequency):
    """Return the index of the DFT bin that holds frequency, within 1% of the spacing."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2:
        raise ValueError("a spectrum needs at least two bins")
    spacing = frequencies[1] - frequencies[0]
    index = int(round((frequency - frequencies[0]) / spacing))
    if not 0 <= index < frequencies.size:
        raise ValueError(f"{frequency:.9g} Hz lies outside the spectrum")
    if abs(frequencies[index] - frequency) > 0.01 * spacing:
        raise ValueError(
            f"{frequency:.9g} Hz is not on a bin (nearest {frequencies[index]:.9g} Hz)")
    return index


def tone_margin(frequencies, amplitudes, carrier, offset, span):
    """Return the wanted tone over the largest other tone in dB, and that tone's frequency."""
    if offset == 0:
        raise ValueError("offset must not be zero")
    magnitudes = np.abs(np.asarray(amplitudes))
    spacing = abs(offset)
    wanted_order = 1 if offset > 0 else -1
    wanted = magnitudes[bin_index(frequencies, carrier + offset)]

    # Guard the span against rounding when it is a whole multiple of the offset
    largest_order = int(math.floor(span / spacing + 1e-9))
    others = [carrier + order * spacing
              for order in range(-largest_order, largest_order + 1)
              if order != wanted_order]
    if not others:
        raise ValueError(f"span {span:.6g} Hz holds no tone other than the wanted one")
    levels = [magnitudes[bin_index(frequencies, other)] for other in others]
    worst = int(np.argmax(levels))

    with np.errstate(divide="ignore"):
        margin = 20.0 * np.log10(wanted / levels[worst])
    return float(margin), others[worst]


def tone_levels(frequencies, amplitudes, carrier, offset, orders):
    """Return the level in dBc of each tone carrier + order * |offset|, against the wanted tone."""
    magnitudes = np.abs(np.asarray(amplitudes))
    wanted = magnitudes[bin_index(frequencies, carrier + offset)]
    if wanted == 0:
        raise ValueError("the wanted tone is zero")
    spacing = abs(offset)
    with np.errstate(divide="ignore"):
        return {order: float(20.0 * np.log10(magnitudes[bin_index(frequencies, carrier + order * spacing)] / wanted))
                for order in orders}


def handover_steps(time, signal, carrier, edges, before, after, cycles, offset):
    """Return the gain steps in dB and phase steps in degrees of a carrier across each edge.

    The carrier is read over whole cycles in a window that ends before an edge
    and in one that starts after it. The phase that a shift by offset adds
    between the two windows is taken off, so an ideal serrodyne output shows
    no step.
    """
    time = np.asarray(time, dtype=float)
    length = cycles / carrier
    gains, phases = [], []
    for edge in edges:
        early, late = edge - before - length, edge + after
        if early < time[0] or late + length > time[-1]:
            raise ValueError(f"the windows around {edge:.4g} s lie outside the waveform")
        first = tone_phasor(time, signal, carrier, early, cycles)
        second = tone_phasor(time, signal, carrier, late, cycles)
        if first == 0 or second == 0:
            raise ValueError(f"no carrier around {edge:.4g} s")
        ramp = 360.0 * offset * (late - early)
        gains.append(20.0 * np.log10(abs(second) / abs(first)))
        phases.append(float(wrap_degrees(np.angle(second / first, deg=True) - ramp)))
    return np.array(gains), np.array(phases)


# ============================================================================
# Phases and gains
# ============================================================================

def wrap_degrees(angle):
    """Wrap angles in degrees into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def phase_advances(phases):
    """Return the wrapped advance from each state to the next, the last back to the first."""
    phases = np.asarray(phases, dtype=float)
    return wrap_degrees(np.roll(phases, -1) - phases)


def turns(advances):
    """Return the number of turns that a sequence of advances makes."""
    return float(np.sum(advances)) / 360.0


def peak_to_peak_db(amplitudes):
    """Return the ratio of the largest to the smallest amplitude in dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size == 0:
        raise ValueError("no amplitudes given")
    if np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise ValueError("amplitudes must be positive and finite")
    return float(20.0 * np.log10(amplitudes.max() / amplitudes.min()))


# ============================================================================
# Limiter and handover
# ============================================================================

def am_slopes(amplitudes, outputs, at):
    """Return d ln|out| / d ln|in| and the AM-to-PM in deg/dB at one input amplitude.

    amplitudes are the input levels, outputs the complex outputs, in any
    order. The slopes of neighbouring points are interpolated at their
    midpoints in ln|in|.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=complex)
    if amplitudes.size < 3 or amplitudes.shape != outputs.shape:
        raise ValueError("at least three inputs, each with its output, are needed")
    if np.any(amplitudes <= 0) or np.any(outputs == 0) or not np.all(np.isfinite(outputs)):
        raise ValueError("inputs must be positive and outputs finite and non-zero")
    order = np.argsort(amplitudes)
    log_in = np.log(amplitudes[order])
    if np.any(np.diff(log_in) <= 0):
        raise ValueError("two runs share one input level")
    if not log_in[0] <= math.log(at) <= log_in[-1]:
        raise ValueError(f"{at:.4g} lies outside the inputs ({amplitudes.min():.4g} to {amplitudes.max():.4g})")
    log_out = np.log(np.abs(outputs[order]))
    phase = np.unwrap(np.angle(outputs[order]))
    middle = log_in[:-1] + np.diff(log_in) / 2
    am = np.interp(math.log(at), middle, np.diff(log_out) / np.diff(log_in))
    pm = np.interp(math.log(at), middle, np.diff(phase) / np.diff(log_in))
    return float(am), float(np.degrees(pm) * math.log(10) / 20)


def handover_error(times, gains, select, before_end, after_start, thermal):
    """Return the output over the blend of its settled states that the select line asks for.

    gains are complex output-over-input readings at times, select the
    steering quads' differential control at the same times. The quads share
    their current as a logistic function of that control, so the blend
    follows it. What is left is the handover's own error.
    """
    times = np.asarray(times, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    select = np.asarray(select, dtype=float)
    if not (times.shape == gains.shape == select.shape) or times.size < 4:
        raise ValueError("times, gains and select must be equal in length, at least four")
    early, late = times < before_end, times > after_start
    if not early.any() or not late.any():
        raise ValueError("no reading before the handover or none after it")
    if not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise ValueError("gains must be finite and non-zero")
    before, after = gains[early].mean(), gains[late].mean()
    low, high = select[early].mean(), select[late].mean()
    if abs(high - low) < 4 * thermal:
        raise ValueError(f"the select line moved only {abs(high - low):.3g} V")
    centred = (select - 0.5 * (low + high)) * np.sign(high - low)
    share = 1 / (1 + np.exp(-np.clip(centred / thermal, -50, 50)))
    return gains / (before * (1 - share) + after * share)


def quadrant_spur(times, error, quadrant):
    """Return the tone in dBc that an error repeated every quadrant makes: its mean over one quadrant.

    The error is the complex output over its ideal, 1 where there is none,
    and the record must be shorter than a quadrant.
    """
    times = np.asarray(times, dtype=float)
    error = np.asarray(error, dtype=complex)
    if times.size < 2 or times.shape != error.shape or np.any(np.diff(times) <= 0):
        raise ValueError("times must rise, one for each error reading")
    if times[-1] - times[0] > quadrant:
        raise ValueError("the record is longer than a quadrant")
    mean = np.trapezoid(error - 1, times) / quadrant
    return float(20 * np.log10(max(abs(mean), 1e-12)))
