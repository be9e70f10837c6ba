# ============================================================================
# model.py  error-and-noise model of the serrodyne shifter
# ============================================================================
# The equations follow the Sawtooth phase shifter paper, Sections II and III:
# a first-order gm-C all-pass whose emitter-node conductance is set by the
# tune current, two sections to a path, two paths handed over each quadrant.

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from cometshift.measure import tone_margin, wrap_degrees

CARRIER = 7.5e9
# Log-gain and phase (rad) within which the last two settling readings must agree
SETTLED = 2e-3
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Octant table of the sequencer, counting up: sel_b, inv_a, inv_b
OCTANTS = [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 0, 0)]


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def emitter_resistance(unit, scale, celsius, exponent=-0.42, units=1):
    """The kit's VBIC emitter resistance of parallel units at a temperature, (T / Tnom)^xre."""
    return unit * scale * ((celsius + 273.15) / 300.15) ** exponent / units


# ============================================================================
# Tune V-to-I
# ============================================================================

def injected_fraction(code, degeneration_ratio, thermal):
    """Fraction x of the V-to-I tail on the injecting side of a degenerated pair.

    It solves code = Vt ln(x / (1 - x)) + R It (2x - 1), with the
    degeneration given as R It (volts). Neither side reaches zero, which is
    the V-to-I floor.
    """
    code = np.atleast_1d(np.asarray(code, dtype=float))
    low, high = np.full(code.shape, 1e-12), np.full(code.shape, 1 - 1e-12)
    for _ in range(80):
        middle = 0.5 * (low + high)
        value = thermal * np.log(middle / (1 - middle)) + degeneration_ratio * (2 * middle - 1)
        above = value > code
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def node_current(code, base, tail, degeneration_ratio, offset, thermal):
    """Emitter-node current: the big pair's half plus one injecting half of the V-to-I.

    offset is the V-to-I's input offset, the code at which both sides carry
    half the tail.
    """
    return base + 0.5 * tail * injected_fraction(np.asarray(code, dtype=float) - offset, degeneration_ratio, thermal)


def fit_node_current(codes, currents, thermal):
    """Base, tail, degeneration (R It, volts) and offset of the V-to-I from measured node currents."""
    codes, currents = np.asarray(codes, float), np.asarray(currents, float)
    span = currents.max() - currents.min()

    # In milliamperes, so that the values have like scales
    def residual(values):
        base, tail, ratio, offset = values
        return (node_current(codes, 1e-3 * base, 1e-3 * tail, ratio, offset, thermal) - currents) / span

    best = None
    for ratio in (0.05, 0.2, 0.5):
        for offset in (-0.05, 0.0, 0.05):
            start = [1e3 * (currents.min() - 0.05 * span), 2e3 * span, ratio, offset]
            fit = least_squares(residual, start, bounds=([0, 0, 0, -0.3], [10, 10, 5, 0.3]), x_scale="jac")
            if best is None or fit.cost < best.cost:
                best = fit
    if not best.success:
        raise ValueError(f"the V-to-I fit failed: {best.message}")
    base, tail, ratio, offset = best.x
    return 1e-3 * base, 1e-3 * tail, ratio, offset


# ============================================================================
# All-pass section
# ============================================================================

def node_time_constant(current, capacitance, thermal, resistance):
    """omega C (Vt / I + re): the carrier frequency times the emitter node's time constant."""
    return 2 * np.pi * CARRIER * capacitance * (thermal / np.asarray(current, dtype=float) + resistance)


class Section:
    """One all-pass section at the carrier, against its emitter-node current.

    The big pair's current reaches the output through the emitter node, a
    pole at g / C, and the small pair's directly and inverted. With a gm
    ratio of exactly 2 this is an all-pass, -2 atan(x). What the first-order
    law leaves out (the output pole moving with the output level, the
    compression of the pairs) is a complex slope in the node current about
    its reference, fitted with it: without it the law misses the transistor
    sweep by about 3 degrees rms, with it by about 0.2.
    """

    def __init__(self, reference, capacitance, ratio, gain, phase, residual=(0.0, 0.0),
                 thermal=0.02585, resistance=0.0):
        self.reference = reference
        self.capacitance, self.ratio, self.gain, self.phase = capacitance, ratio, gain, phase
        self.residual = residual
        self.thermal, self.resistance = thermal, resistance

    def all_pass(self, current):
        x = node_time_constant(current, self.capacitance, self.thermal, self.resistance)
        return self.gain * np.exp(1j * self.phase) * (self.ratio / (1 + 1j * x) - 1)

    def law_residual(self, current):
        u = np.asarray(current, dtype=float) / self.reference - 1
        return np.exp((self.residual[0] + 1j * self.residual[1]) * u)

    def response(self, current):
        return self.all_pass(current) * self.law_residual(current)


def fit_section(currents, responses, thermal, resistance):
    """Section fitted to measured complex gains at measured node currents.

    Vt and the emitter resistance come from the corner; the node
    capacitance (in units of 100 fF while fitting), the gm ratio, the gain,
    the phase and the residual are fitted.
    """
    currents = np.asarray(currents, float)
    responses = np.asarray(responses, complex)
    reference = float(np.sqrt(currents.min() * currents.max()))

    def section(values):
        return Section(reference, 1e-13 * values[0], *values[1:4], tuple(values[4:]), thermal, resistance)

    def residual(values):
        error = np.log(section(values).response(currents) / responses)
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    lower = [0.1, 1.2, 0, -4 * np.pi, -2, -2]
    upper = [20, 4, np.inf, 4 * np.pi, 2, 2]
    best = None
    for phase in np.radians(np.arange(-180, 180, 30)):
        for capacitance in (1.0, 2.5, 5.0):
            start = [capacitance, 2.0, float(np.mean(np.abs(responses))), phase, 0, 0]
            fit = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
            if best is None or fit.cost < best.cost:
                best = fit
    if not best.success:
        raise ValueError(f"the section fit failed: {best.message}")
    return section(best.x)


def section_response(current, capacitance, ratio, gain, phase, thermal, resistance=0.0):
    """First-order all-pass alone, without the law residual."""
    return Section(1.0, capacitance, ratio, gain, phase, thermal=thermal, resistance=resistance).all_pass(current)


# ============================================================================
# Path and quadrant laws
# ============================================================================

class Rest:
    """Gain of the filter, followers and couplings of a path, interpolated over code.

    It moves by less than a degree over the tune (the followers see the
    section output level move), so a monotone cubic through the measured
    codes serves.
    """

    def __init__(self, codes, gains):
        gains = np.asarray(gains, dtype=complex)
        self.magnitude = PchipInterpolator(codes, np.log(np.abs(gains)))
        self.phase = PchipInterpolator(codes, np.unwrap(np.angle(gains)))
        self.codes = np.asarray(codes, dtype=float)

    def __call__(self, code):
        code = np.clip(np.asarray(code, dtype=float), self.codes[0], self.codes[-1])
        return np.exp(self.magnitude(code) + 1j * self.phase(code))


class PathModel:
    """One path: its two V-to-I converters and sections, and the fixed rest."""

    def __init__(self, vtoi, sections, rest, thermal):
        self.vtoi = vtoi            # two (base, tail, degeneration, offset) tuples
        self.sections = sections    # two Section objects
        self.rest = rest            # complex gain of filter, followers and couplings, against code
        self.thermal = thermal

    def section_responses(self, code):
        return [section.response(node_current(code, *vtoi, self.thermal))
                for vtoi, section in zip(self.vtoi, self.sections)]

    def response(self, code):
        first, second = self.section_responses(code)
        return self.rest(code) * first * second


class Macro:
    """Both paths, the inversion of each path and the combiner route of each switch state."""

    def __init__(self, paths, inversion, route, settling=None):
        self.paths = paths          # {"a": PathModel, "b": PathModel}
        self.inversion = inversion  # {"a": complex, "b": complex}, inverted over straight
        self.route = route          # {(path, inverted): complex}, rf_out over the path output
        self.settling = settling    # {"a": StepSettling, "b": StepSettling} or None

    def output(self, path, inverted, code):
        """Output phasor over input phasor with one path selected."""
        gain = self.paths[path].response(code) * self.route[(path, inverted)]
        return gain * (self.inversion[path] if inverted else 1.0)


# ============================================================================
# One-pass calibration
# ============================================================================

class Calibration:
    """Tune codes for a wanted output phase, from a law measured at a few codes.

    law maps (path, inverted) to a function of code that gives the phase in
    degrees as the production test reads it: at the output through the
    combiner, or at the path output alone, where the inversion is taken as
    exactly 180 degrees.
    """

    def __init__(self, law, codes):
        self.codes = np.asarray(codes, dtype=float)
        self.curves, self.inverse = {}, {}
        dense = np.linspace(self.codes[0], self.codes[-1], 4001)
        for key, function in law.items():
            phases = np.degrees(np.unwrap(np.radians(function(self.codes))))
            if not (np.all(np.diff(phases) > 0) or np.all(np.diff(phases) < 0)):
                raise ValueError(f"the law of {key} is not monotonic: {np.round(phases, 2)}")
            self.curves[key] = phases
            curve = PchipInterpolator(self.codes, phases)(dense)
            order = np.argsort(curve)
            self.inverse[key] = (curve[order], dense[order])

    def centre(self, key):
        phases = self.curves[key]
        return 0.5 * (phases.min() + phases.max())

    def code(self, key, wanted):
        """Code of the staircase for a wanted phase, mapped into and clipped to the key's range."""
        phases = self.curves[key]
        centre = self.centre(key)
        wanted = centre + wrap_degrees(np.asarray(wanted, dtype=float) - centre)
        wanted = np.clip(wanted, phases.min(), phases.max())
        return np.interp(wanted, *self.inverse[key])


def output_law(macro):
    return {(path, inverted): (lambda code, p=path, i=inverted: np.angle(macro.output(p, i, code), deg=True))
            for path in ("a", "b") for inverted in (0, 1)}


def path_law(macro):
    return {(path, inverted): (lambda code, p=path, i=inverted:
                               np.angle(macro.paths[p].response(code), deg=True) + 180.0 * i)
            for path in ("a", "b") for inverted in (0, 1)}


# ============================================================================
# Serrodyne period
# ============================================================================

EFFECTS = ("law", "am", "gain_step", "handover", "settling")


def raised_cosine_step(time, length):
    """0 before -length/2, 1 after length/2, a raised cosine between."""
    ramp = np.clip(np.asarray(time) / length + 0.5, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * ramp)


def tune_settling(codes, sample, time_constant):
    """Periodic codes after the tune path's first-order lag, sampled every sample seconds."""
    if time_constant <= 0:
        return codes.copy()
    decay = math.exp(-sample / time_constant)
    settled = np.empty_like(codes)
    level = codes[-1]
    # The second pass starts from the end of the first: the periodic state
    for _ in range(2):
        for index, code in enumerate(codes):
            level = code + (level - code) * decay
            settled[index] = level
    return settled


class StepSettling:
    """The tail of a path's response to a tune step, read from the transistors.

    After a step of the code, the path's phase and gain reach their static
    law through the tune edge, the interstage couplings and the HBTs'
    self-heating. The path's error after any code sequence is the sum of
    the errors that each step leaves, each scaled by its size: a
    convolution of the code's steps with the measured error per volt.
    Before the first reading the error is held at that reading's value,
    and after the last one it is zero.
    """

    def __init__(self, times, per_volt):
        self.times = np.asarray(times, dtype=float)
        self.per_volt = np.asarray(per_volt, dtype=complex)   # log gain + j phase (rad) per volt

    def kernel(self, sample, count):
        moments = (np.arange(count) + 0.5) * sample
        real = np.interp(moments, self.times, self.per_volt.real, left=self.per_volt[0].real, right=0.0)
        imaginary = np.interp(moments, self.times, self.per_volt.imag, left=self.per_volt[0].imag, right=0.0)
        return real + 1j * imaginary

    def error(self, codes, sample):
        """Complex gain error of a periodic code sequence sampled every sample seconds."""
        codes = np.asarray(codes, dtype=float)
        steps = codes - np.roll(codes, 1)
        total = np.fft.ifft(np.fft.fft(steps) * np.fft.fft(self.kernel(sample, codes.size)))
        return np.exp(total)


def fit_step_settling(times, responses, step):
    """StepSettling from a path's complex response read at times after a code step of step volts.

    The last reading is taken as settled.
    """
    responses = np.asarray(responses, dtype=complex)
    if responses.size < 3 or not np.all(np.isfinite(responses)) or np.any(responses == 0):
        raise ValueError("the settling needs at least three finite, non-zero readings")
    error = np.log(responses / responses[-1])
    error = error.real + 1j * np.angle(responses / responses[-1])
    if abs(error[-2]) > SETTLED:
        raise ValueError(f"the step has not settled by its last readings ({abs(error[-2]):.2g} apart)")
    return StepSettling(times, error / step)


def serrodyne_period(macro, calibration, offset, steps=256, oversample=8,
                     handover=1e-9, settling=0.0, effects=EFFECTS):
    """Output phasor over one sawtooth period of the calibrated staircase.

    The staircase holds steps codes a period. Each path follows the phase
    ramp in its own law, tracks past its quadrant while idle, holds the end
    of its range and drops to the other end when it inverts. The sel_b
    edges fall on octant boundaries, and the combiner blends the paths over
    a raised-cosine edge of length handover. effects names the errors that
    are kept; the others are replaced by their ideal: 'law' the phase of the
    calibrated staircase, 'am' each quadrant's gain over its tune,
    'gain_step' the mean gain of one quadrant state against another,
    'handover' the soft edge, 'settling' the tune path's lag.
    """
    effects = set(effects)
    if unknown := effects - set(EFFECTS):
        raise ValueError(f"unknown effects {sorted(unknown)}")
    period = 1.0 / abs(offset)
    octant = period / 8
    count = steps * oversample
    time = (np.arange(count) + 0.5) * period / count
    held = np.floor(time / (period / steps)) * (period / steps)

    # Position in octants of the table. Counting down walks it backwards
    # from the top of octant 0, so the phase falls.
    up = offset > 0
    position = held / octant if up else 1.0 - held / octant
    octants = np.floor(position).astype(int) % 8
    wanted = calibration.centre(("a", 0)) - 45.0 + 45.0 * position

    # Each path in its own law
    outputs = {}
    for path, column in (("a", 1), ("b", 2)):
        inverted = np.array([OCTANTS[o][column] for o in octants])
        code = np.where(inverted == 1, calibration.code((path, 1), wanted), calibration.code((path, 0), wanted))
        lag = np.ones(count, dtype=complex)
        if "settling" in effects:
            code = tune_settling(code, period / count, settling)
            if macro.settling:
                lag = macro.settling[path].error(code, period / count)
        response = np.where(inverted == 1, macro.output(path, 1, code), macro.output(path, 0, code))
        magnitude, phase = np.abs(response), np.angle(response)
        # Means over the samples in which the path is selected
        live = np.array([OCTANTS[o][0] for o in octants]) == (1 if path == "b" else 0)
        means = {state: magnitude[live & (inverted == state)].mean()
                 for state in (0, 1) if np.any(live & (inverted == state))}
        mean = np.array([means.get(state, np.nan) for state in inverted])
        mean = np.where(np.isnan(mean), magnitude.mean(), mean)
        if "am" not in effects:
            magnitude = mean
        if "gain_step" not in effects:
            magnitude = magnitude / mean
        if "law" not in effects:
            phase = np.radians(wanted)
        magnitude, phase = magnitude * np.abs(lag), phase + np.angle(lag)
        outputs[path] = magnitude * np.exp(1j * phase)
    if "gain_step" not in effects:
        scale = np.mean([np.abs(macro.output(path, 0, 0.0)) for path in ("a", "b")])
        outputs = {path: value * scale for path, value in outputs.items()}

    # Share of path B: the instant switch, softened within half an edge of
    # each sel_b change, and periodic across the ends of the period
    def selected(moment):
        place = moment / octant if up else 1.0 - moment / octant
        return np.array([OCTANTS[o][0] for o in np.floor(place).astype(int) % 8], dtype=float)

    share = selected(time)
    if "handover" in effects:
        for boundary in range(1, 9):
            edge = boundary * octant
            before, after = selected(np.array([edge - 0.5 * octant, edge + 0.5 * octant]))
            if before == after:
                continue
            for copy in (edge - period, edge, edge + period):
                soft = raised_cosine_step(time - copy, handover) - (time >= copy)
                share += (after - before) * soft
    output = (1 - share) * outputs["a"] + share * outputs["b"]
    return time, output


def envelope_spectrum(output, offset, span=np.inf, carrier=7.5e9):
    """Tone frequencies and complex amplitudes of one period of an output phasor.

    The phasor multiplies the carrier, so its k-th harmonic lies at
    carrier + k |offset|. Only tones within span of the carrier are kept.
    """
    output = np.asarray(output)
    if output.ndim != 1 or output.size < 8:
        raise ValueError("the phasor must be one period of at least eight samples")
    if not np.all(np.isfinite(output)):
        raise ValueError("the phasor holds a value that is not finite")
    count = output.size
    harmonics = np.fft.fft(output) / count
    orders = np.fft.fftfreq(count, 1.0 / count).astype(int)
    keep = np.abs(orders * abs(offset)) <= span + 1e-9
    order = np.argsort(orders[keep])
    frequencies = carrier + orders[keep][order] * abs(offset)
    return frequencies, harmonics[keep][order]


def worst_spur(output, offset, span=np.inf, carrier=7.5e9):
    """Largest tone other than the wanted one, in dBc, and its frequency offset from the carrier.

    By default every tone of the period's spectrum counts.
    """
    frequencies, amplitudes = envelope_spectrum(output, offset, span, carrier)
    reach = min(span, (frequencies[-1] - carrier))
    margin, frequency = tone_margin(frequencies, amplitudes, carrier, offset, reach)
    return -margin, frequency - carrier


# ============================================================================
# Noise floor estimate
# ============================================================================

def noise_floor_dbc(noise_density, amplitude):
    """Output noise density (V/rtHz) over the carrier power of a peak amplitude, in dBc/Hz."""
    if amplitude <= 0 or noise_density <= 0:
        raise ValueError("noise density and amplitude must be positive")
    return 10.0 * math.log10(noise_density ** 2 / (amplitude ** 2 / 2))
