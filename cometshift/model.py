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


# ============================================================================
# Output limiter
# ============================================================================

class Limiter:
    """Static AM-to-AM and AM-to-PM of the output limiter against its input amplitude.

    Below the smallest swept input the gain of that input is kept, so the
    output falls in proportion, and above the largest the output is held.
    """

    def __init__(self, amplitudes, gains):
        amplitudes = np.asarray(amplitudes, dtype=float)
        gains = np.asarray(gains, dtype=complex)
        if amplitudes.ndim != 1 or amplitudes.shape != gains.shape or amplitudes.size < 3:
            raise ValueError("the limiter curve needs at least three input amplitudes, each with one gain")
        if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
            raise ValueError("the limiter curve holds a value that is not finite")
        if np.any(amplitudes <= 0) or np.any(gains == 0):
            raise ValueError("the limiter curve holds a zero or negative amplitude or a zero gain")
        order = np.argsort(amplitudes)
        levels = np.log(amplitudes[order])
        if np.any(np.diff(levels) <= 0):
            raise ValueError("the limiter curve repeats an input amplitude")
        self.amplitudes = amplitudes[order]
        self.low, self.high = levels[0], levels[-1]
        self.magnitude = PchipInterpolator(levels, np.log(np.abs(gains[order])))
        self.phase = PchipInterpolator(levels, np.unwrap(np.angle(gains[order])))

    def covers(self, amplitudes):
        amplitudes = np.asarray(amplitudes, dtype=float)
        return bool(np.all(amplitudes >= self.amplitudes[0]) and np.all(amplitudes <= self.amplitudes[-1]))

    def gain(self, amplitude):
        level = np.log(np.maximum(np.asarray(amplitude, dtype=float), 1e-300))
        clipped = np.clip(level, self.low, self.high)
        held = np.minimum(self.high - level, 0.0)
        return np.exp(self.magnitude(clipped) + held + 1j * self.phase(clipped))

    def __call__(self, phasor):
        phasor = np.asarray(phasor, dtype=complex)
        return phasor * self.gain(np.abs(phasor))


class Macro:
    """Both paths, the inversion of each path, the combiner route of each switch state and the limiter.

    Without a limiter the output is the combiner's. drive is the input
    amplitude (V) at which the limiter sees the combiner output, and
    residual, where given, multiplies each path's law by its measured
    departure from the model.
    """

    def __init__(self, paths, inversion, route, settling=None, limiter=None, drive=1.0, residual=None):
        self.paths = paths          # {"a": PathModel, "b": PathModel}
        self.inversion = inversion  # {"a": complex, "b": complex}, inverted over straight
        self.route = route          # {(path, inverted): complex}, combiner output over the path output
        self.settling = settling    # {"a": StepSettling, "b": StepSettling} or None
        self.limiter = limiter      # Limiter or None
        self.drive = drive
        self.residual = residual    # {"a": Rest, "b": Rest} or None

    def combined(self, path, inverted, code):
        """Combiner output phasor over input phasor with one path selected."""
        gain = self.paths[path].response(code) * self.route[(path, inverted)]
        if self.residual:
            gain = gain * self.residual[path](code)
        return gain * (self.inversion[path] if inverted else 1.0)

    def limit(self, combined):
        """Output over input phasor for a combiner output over input phasor."""
        if self.limiter is None:
            return np.asarray(combined, dtype=complex)
        return self.limiter(np.asarray(combined) * self.drive) / self.drive

    def output(self, path, inverted, code):
        """Output phasor over input phasor with one path selected."""
        return self.limit(self.combined(path, inverted, code))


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
        self.curves, self.cubics, self.inverse = {}, {}, {}
        dense = np.linspace(self.codes[0], self.codes[-1], 4001)
        for key, function in law.items():
            phases = np.degrees(np.unwrap(np.radians(function(self.codes))))
            if not (np.all(np.diff(phases) > 0) or np.all(np.diff(phases) < 0)):
                raise ValueError(f"the law of {key} is not monotonic: {np.round(phases, 2)}")
            self.curves[key] = phases
            self.cubics[key] = PchipInterpolator(self.codes, phases)
            curve = self.cubics[key](dense)
            order = np.argsort(curve)
            self.inverse[key] = (curve[order], dense[order])

    def centre(self, key):
        phases = self.curves[key]
        return 0.5 * (phases.min() + phases.max())

    def target(self, key, wanted):
        """Wanted phase mapped into the key's range and clipped there, as the staircase's codes are."""
        phases = self.curves[key]
        centre = self.centre(key)
        return np.clip(centre + wrap_degrees(np.asarray(wanted, dtype=float) - centre), phases.min(), phases.max())

    def code(self, key, wanted):
        """Code of the staircase for a wanted phase, mapped into and clipped to the key's range."""
        return np.interp(self.target(key, wanted), *self.inverse[key])

    def phase(self, key, code):
        """Phase (deg) of the calibrated law at a code, held at the ends of the measured codes."""
        return self.cubics[key](np.clip(np.asarray(code, dtype=float), self.codes[0], self.codes[-1]))


def calibrated_miss(codes, phases, fit_codes):
    """Largest miss (deg) of a monotone cubic through the law at fit_codes, at the other codes."""
    codes, phases = np.asarray(codes, dtype=float), np.asarray(phases, dtype=float)
    if codes.ndim != 1 or codes.shape != phases.shape or not np.all(np.isfinite(phases)):
        raise ValueError("the law needs one finite phase at each code")
    fit = np.isin(codes, fit_codes)
    if fit.sum() != len(fit_codes) or fit.all():
        raise ValueError("the law must hold every fit code and at least one code between them")
    order = np.argsort(codes[fit])
    cubic = PchipInterpolator(codes[fit][order], phases[fit][order])
    return float(np.max(np.abs(cubic(codes[~fit]) - phases[~fit])))


def output_law(macro):
    return {(path, inverted): (lambda code, p=path, i=inverted: np.angle(macro.output(p, i, code), deg=True))
            for path in ("a", "b") for inverted in (0, 1)}


def path_law(macro):
    def law(path, inverted, code):
        response = macro.paths[path].response(code)
        if macro.residual:
            response = response * macro.residual[path](code)
        return np.angle(response, deg=True) + 180.0 * inverted
    return {(path, inverted): (lambda code, p=path, i=inverted: law(p, i, code))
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


def handover_share(combined, outgoing, incoming):
    """Share of the incoming path in combiner output readings.

    outgoing and incoming are what each path alone gives at the same
    moments. The share is the real s that best fits
    combined = (1 - s) outgoing + s incoming.
    """
    combined, outgoing, incoming = (np.asarray(value, dtype=complex) for value in (combined, outgoing, incoming))
    if combined.ndim != 1 or combined.shape != outgoing.shape or combined.shape != incoming.shape:
        raise ValueError("the handover readings must be three arrays of one length")
    if not (np.all(np.isfinite(combined)) and np.all(np.isfinite(outgoing)) and np.all(np.isfinite(incoming))):
        raise ValueError("the handover readings hold a value that is not finite")
    apart = incoming - outgoing
    if np.any(np.abs(apart) < 0.01 * np.maximum(np.abs(incoming), np.abs(outgoing))):
        raise ValueError("the two paths give the same output, so their shares cannot be told apart")
    return np.real((combined - outgoing) * np.conj(apart)) / np.abs(apart) ** 2


class Handover:
    """Share of the incoming path against time from the staircase's octant boundary.

    It is read at one handover of the transistors and holds 0 before its
    first reading and 1 after its last. tail, where given, is the combiner
    output over the blend of the settled paths at the same times, and
    multiplies the output there.
    """

    def __init__(self, times, share, tail=None):
        times, share = np.asarray(times, dtype=float), np.asarray(share, dtype=float)
        tail = np.ones(times.shape, dtype=complex) if tail is None else np.asarray(tail, dtype=complex)
        if times.ndim != 1 or times.shape != share.shape or times.shape != tail.shape or times.size < 3:
            raise ValueError("the handover needs at least three times, each with one share and tail")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(share)) and np.all(np.isfinite(tail))):
            raise ValueError("the handover holds a value that is not finite")
        if np.any(np.diff(times) <= 0):
            raise ValueError("the handover times must increase")
        if abs(share[0]) > 0.05 or abs(share[-1] - 1) > 0.05:
            raise ValueError(f"the handover runs from {share[0]:.3f} to {share[-1]:.3f}, not from 0 to 1")
        self.times, self.share, self.tail = times, np.clip(share, 0.0, 1.0), tail

    def __call__(self, time):
        return np.interp(time, self.times, self.share, left=0.0, right=1.0)

    def error(self, time):
        """The tail at times from the boundary, 1 outside the readings."""
        inside = (time >= self.times[0]) & (time <= self.times[-1])
        real = np.interp(time, self.times, self.tail.real)
        imaginary = np.interp(time, self.times, self.tail.imag)
        return np.where(inside, real + 1j * imaginary, 1.0)

    def crossing(self, level):
        """Time at which the share first reaches level."""
        index = int(np.nonzero(self.share >= level)[0][0])
        if index == 0:
            return self.times[0]
        return float(np.interp(level, self.share[index - 1:index + 1], self.times[index - 1:index + 1]))


def serrodyne_period(macro, calibration, offset, steps=256, oversample=8,
                     handover=1e-9, settling=0.0, effects=EFFECTS):
    """Output phasor over one sawtooth period of the calibrated staircase.

    The staircase holds steps codes a period. Each path follows the phase
    ramp in its own law, tracks past its quadrant while idle, holds the end
    of its range and drops to the other end when it inverts. The sel_b
    edges fall on octant boundaries, and the combiner blends the paths in
    current over the handover: a raised cosine of that length centred on
    the boundary, or a Handover read from the transistors. The limiter
    follows the blend. effects names the errors that are kept; the others
    are replaced by their ideal: 'law' the phase of the calibrated
    staircase within each path's range, 'am' each quadrant's gain over its
    tune, 'gain_step' the mean gain of one quadrant state against another,
    'handover' the soft edge and its tail, 'settling' the tune path's lag.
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

    # Each path in its own law, at the combiner output
    outputs = {}
    for path, column in (("a", 1), ("b", 2)):
        inverted = np.array([OCTANTS[o][column] for o in octants])
        code = np.where(inverted == 1, calibration.code((path, 1), wanted), calibration.code((path, 0), wanted))
        lag = np.ones(count, dtype=complex)
        if "settling" in effects:
            code = tune_settling(code, period / count, settling)
            if macro.settling:
                lag = macro.settling[path].error(code, period / count)
        combined = np.where(inverted == 1, macro.combined(path, 1, code), macro.combined(path, 0, code))
        magnitude, phase = np.abs(combined), np.angle(macro.limit(combined))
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
            magnitude = magnitude * np.mean([np.abs(macro.combined(name, 0, 0.0)) for name in ("a", "b")])
        # The ideal law still ends where the path's range ends
        if "law" not in effects:
            phase = np.radians(np.where(inverted == 1, calibration.target((path, 1), wanted),
                                        calibration.target((path, 0), wanted)))
        # phase is the path's static phase at the output, so the limiter's
        # own phase at this level is taken off before the blend
        phase = phase - np.angle(macro.limit(magnitude))
        outputs[path] = magnitude * np.abs(lag) * np.exp(1j * (phase + np.angle(lag)))

    # Share of path B: the instant switch, softened about each sel_b change,
    # and periodic across the ends of the period
    def selected(moment):
        place = moment / octant if up else 1.0 - moment / octant
        return np.array([OCTANTS[o][0] for o in np.floor(place).astype(int) % 8], dtype=float)

    edge = handover if callable(handover) else (lambda moment: raised_cosine_step(moment, handover))
    share = selected(time)
    tail = np.ones(count, dtype=complex)
    if "handover" in effects:
        for boundary in range(1, 9):
            moment = boundary * octant
            before, after = selected(np.array([moment - 0.5 * octant, moment + 0.5 * octant]))
            if before == after:
                continue
            for copy in (moment - period, moment, moment + period):
                share += (after - before) * (edge(time - copy) - (time >= copy))
                if isinstance(handover, Handover):
                    tail *= handover.error(time - copy)
    share = np.clip(share, 0.0, 1.0)
    output = macro.limit(tail * ((1 - share) * outputs["a"] + share * outputs["b"]))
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

def device_noise(densities, total, tolerance=0.01):
    """Each device's total output noise (V/rtHz) from ngspice's per-device noise output.

    densities maps every onoise name (without the prefix) to its value. A
    device with several sources is listed beside its parts, which carry its
    name and a suffix, so a name that extends another name by '_...' is a
    part. The totals' powers must add up to the whole spectrum.
    """
    names = sorted(densities)
    parts = set()
    for index, name in enumerate(names):
        following = index + 1
        while following < len(names) and names[following].startswith(name + "_"):
            parts.add(names[following])
            following += 1
    totals = {name: densities[name] for name in names if name not in parts}
    if not totals or not all(np.isfinite(value) and value >= 0 for value in totals.values()):
        raise ValueError("no finite device totals in the noise output")
    summed = math.sqrt(sum(value ** 2 for value in totals.values()))
    if total <= 0 or abs(summed / total - 1) > tolerance:
        raise ValueError(f"the device totals add up to {summed:.4g} V/rtHz, not {total:.4g}")
    return totals


def noise_groups(totals, depth=2):
    """Share of the noise power of each block, by the first instance levels under the macro."""
    power = sum(value ** 2 for value in totals.values())
    groups = {}
    for name, value in totals.items():
        levels = name.split(".")
        inside = levels[levels.index("xdut") + 1:] if "xdut" in levels else ["outside"]
        key = ".".join(inside[:depth if inside[0] in ("xpa", "xpb") else 1])
        groups[key] = groups.get(key, 0.0) + value ** 2 / power
    return dict(sorted(groups.items(), key=lambda item: -item[1]))


def noise_floor_dbc(noise_density, amplitude):
    """Output noise density (V/rtHz) over the carrier power of a peak amplitude, in dBc/Hz."""
    if amplitude <= 0 or noise_density <= 0:
        raise ValueError("noise density and amplitude must be positive")
    return 10.0 * math.log10(noise_density ** 2 / (amplitude ** 2 / 2))
