# ============================================================================
# test_model.py  short tests of the error-and-noise model
# ============================================================================

import numpy as np
import pytest

from cometshift.model import (Calibration, Handover, Limiter, Macro, PathModel, Rest, Section, calibrated_miss, device_noise,
                              emitter_resistance, envelope_spectrum, fit_node_current, fit_section,
                              fit_step_settling, handover_share, injected_fraction, node_current,
                              noise_floor_dbc, noise_groups, output_law, raised_cosine_step, section_response,
                              serrodyne_period, thermal_voltage, worst_spur)

THERMAL = thermal_voltage(27.0)
VTOI = (0.225e-3, 0.9e-3, 0.16, 0.0)

CODES = np.linspace(-0.3, 0.3, 9)


# Limiter input sweep, 8 to 220 mV
LEVELS = np.geomspace(0.008, 0.22, 13)


def ideal_limiter(output=0.4):
    return Limiter(LEVELS, output / LEVELS * np.exp(0.3j))


def ideal_macro(gain_b=1.0, ratio=2.0):
    # x = 1 at 0.4 mA: omega C (Vt / I + re) with re = 2 ohm
    capacitance = 0.4e-3 / (2 * np.pi * 7.5e9 * (THERMAL + 0.4e-3 * 2.0))
    section = Section(0.4e-3, capacitance, ratio, 1.0, 0.0, thermal=THERMAL, resistance=2.0)
    paths = {"a": PathModel([VTOI, VTOI], [section, section], lambda code: 1.0, THERMAL),
             "b": PathModel([VTOI, VTOI], [section, section], lambda code: gain_b * np.exp(-0.5j * np.pi), THERMAL)}
    routes = {(path, inverted): 1.0 for path in "ab" for inverted in (0, 1)}
    return Macro(paths, {"a": -1.0, "b": -1.0}, routes)


# ============================================================================
# Laws
# ============================================================================

def test_injected_fraction_without_degeneration():
    code = np.array([-0.05, 0.0, 0.02])
    assert np.allclose(injected_fraction(code, 0.0, THERMAL), 1 / (1 + np.exp(-code / THERMAL)), atol=1e-9)


def test_injected_fraction_floor_and_symmetry():
    low, high = injected_fraction(np.array([-0.3, 0.3]), 0.16, THERMAL)
    assert 0 < low < 0.05 and high == pytest.approx(1 - low, abs=1e-9)


def test_all_pass_at_ratio_two():
    current = np.array([0.25e-3, 0.4e-3, 0.65e-3])
    response = section_response(current, 300e-15, 2.0, 1.3, 0.2, THERMAL, 3.0)
    x = 2 * np.pi * 7.5e9 * 300e-15 * (THERMAL / current + 3.0)
    assert np.allclose(np.abs(response), 1.3)
    assert np.allclose(np.angle(response), 0.2 - 2 * np.arctan(x))


def test_ratio_off_two_moves_the_gain():
    # x = 1: |2.1 / (1 + j) - 1| = |1.1 - j| / |1 + j|
    capacitance = 1e-3 / (2 * np.pi * 7.5e9 * THERMAL)
    response = section_response(np.array([1e-3]), capacitance, 2.1, 1.0, 0.0, THERMAL)
    assert abs(response[0]) == pytest.approx(abs(1.1 - 1j) / abs(1 + 1j), rel=1e-9)


def test_emitter_resistance_corner_and_temperature():
    assert emitter_resistance(14.26, 1.0, 27.0, units=4) == pytest.approx(3.565)
    assert emitter_resistance(14.26, 1.27, -20.0, units=4) / 3.565 == pytest.approx(1.27 * 1.0742, rel=1e-3)


def test_fit_node_current_recovers_parameters():
    currents = node_current(CODES, *VTOI, THERMAL)
    fitted = node_current(CODES, *fit_node_current(CODES, currents, THERMAL), THERMAL)
    assert np.allclose(fitted, currents, rtol=1e-4)


def test_fit_section_recovers_parameters():
    currents = node_current(CODES, *VTOI, THERMAL)
    truth = Section(0.4e-3, 250e-15, 2.05, 0.7, -2.5, (0.02, -0.03), THERMAL, 3.5)
    fitted = fit_section(currents, truth.response(currents), THERMAL, 3.5)
    between = node_current(0.5 * (CODES[1:] + CODES[:-1]), *VTOI, THERMAL)
    assert np.allclose(fitted.response(between), truth.response(between), rtol=1e-3)


def test_rest_interpolates_between_codes():
    rest = Rest(CODES, np.exp(1j * 0.01 * CODES) * (1 + 0.1 * CODES))
    assert rest(0.0) == pytest.approx(1.0)
    assert abs(rest(0.1)) == pytest.approx(1.01, rel=1e-3)


def test_calibration_exact_at_its_codes():
    macro = ideal_macro()
    calibration = Calibration(output_law(macro), CODES)
    phases = np.angle(macro.output("a", 0, CODES), deg=True)
    assert np.allclose(calibration.code(("a", 0), phases), CODES, atol=1e-3)


def test_calibration_refuses_a_folded_law():
    with pytest.raises(ValueError):
        Calibration({("a", 0): lambda code: 100 * code ** 2}, CODES)


# ============================================================================
# Spur measurement
# ============================================================================

def test_am_tone_known_sideband():
    # (1 + m cos(2 w t)) e^(j w t): tones at k = -1 and 3 of m / 2 each
    time = np.arange(1024) / 1024
    output = (1 + 0.1 * np.cos(4 * np.pi * time)) * np.exp(2j * np.pi * time)
    level, tone = worst_spur(output, 1e6)
    assert level == pytest.approx(20 * np.log10(0.05), abs=1e-6)
    assert tone in (-1e6, 3e6)


def test_offset_sign_reversed():
    time = np.arange(1024) / 1024
    output = np.exp(-2j * np.pi * time) + 0.01 * np.exp(2j * np.pi * time)
    level, tone = worst_spur(output, -1e6)
    assert level == pytest.approx(-40.0, abs=1e-6) and tone == pytest.approx(1e6)
    level, tone = worst_spur(output, 1e6)
    assert level == pytest.approx(40.0, abs=1e-6) and tone == pytest.approx(-1e6)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_worst_of_two_spurs_both_orders(first, second):
    time = np.arange(1024) / 1024
    output = np.exp(2j * np.pi * time) + first * np.exp(-6j * np.pi * time) + second * np.exp(10j * np.pi * time)
    level, tone = worst_spur(output, 1e6)
    assert level == pytest.approx(20 * np.log10(max(first, second)), abs=1e-6)
    assert tone == pytest.approx(-3e6 if first > second else 5e6)


@pytest.mark.parametrize("output", [np.array([1.0, np.nan] * 8), np.ones((4, 4)), np.ones(3)])
def test_garbled_phasor_fails(output):
    with pytest.raises(ValueError):
        envelope_spectrum(output, 1e6)


# ============================================================================
# Serrodyne period
# ============================================================================

@pytest.mark.parametrize("offset", [10e6, -10e6, 5.5e3, -5.5e3])
def test_ideal_macro_leaves_the_staircase(offset):
    macro = ideal_macro()
    calibration = Calibration(output_law(macro), CODES)
    _, output = serrodyne_period(macro, calibration, offset, handover=1e-9)
    frequencies, amplitudes = envelope_spectrum(output, offset)
    assert frequencies[np.argmax(np.abs(amplitudes))] - 7.5e9 == pytest.approx(offset)
    level, tone = worst_spur(output, offset)
    # Interpolation residual and the 256-step staircase (k = 1 - 256 near -48 dBc)
    assert level < -40


def test_gain_step_between_paths():
    # A square-wave AM of 0.2 dB at twice the offset: about delta / pi, -42.6 dBc
    macro = ideal_macro(gain_b=10 ** (0.2 / 20))
    calibration = Calibration(output_law(macro), CODES)
    _, output = serrodyne_period(macro, calibration, 1e6, effects=("gain_step",))
    level, _ = worst_spur(output, 1e6)
    assert level == pytest.approx(-42.6, abs=0.5)


def test_ratio_off_two_raises_the_spur_of_ideal_sections():
    calibration = Calibration(output_law(ideal_macro()), CODES)
    levels = []
    for ratio in (2.0, 2.1):
        macro = ideal_macro(ratio=ratio)
        calibration = Calibration(output_law(macro), CODES)
        levels.append(worst_spur(serrodyne_period(macro, calibration, 1e6)[1], 1e6)[0])
    assert levels[1] > levels[0] + 6


def test_noise_floor():
    # 10 nV/rtHz against 0.1 V peak: 1e-16 / 5e-3
    assert noise_floor_dbc(10e-9, 0.1) == pytest.approx(10 * np.log10(1e-16 / 5e-3))
    with pytest.raises(ValueError):
        noise_floor_dbc(0.0, 0.1)


def test_step_settling_reproduces_its_step():
    # A -0.3 V step leaves 2 deg and -0.1 dB that decay with 1 ns
    times = np.linspace(1.5e-9, 6e-9, 10)
    decay = np.exp(-times / 1e-9)
    responses = 0.05 * np.exp(1j * 1.0) * 10 ** (-0.1 * decay / 20) * np.exp(1j * np.radians(2.0 * decay))
    settling = fit_step_settling(times, responses, -0.3)
    # The same step in a periodic code, read at 2.5 ns after it
    sample = 0.05e-9
    codes = np.where(np.arange(400) < 200, 0.0, -0.3)
    error = settling.error(codes, sample)
    index = 200 + int(2.5e-9 / sample)
    expected = np.exp(-2.5e-9 / 1e-9) - decay[-1]
    assert np.degrees(np.angle(error[index])) == pytest.approx(2.0 * expected, rel=0.05)
    assert 20 * np.log10(abs(error[index])) == pytest.approx(-0.1 * expected, rel=0.05)
    # A held code leaves no error, and a garbled reading fails
    assert np.allclose(settling.error(np.full(64, 0.1), 1e-10), 1.0)
    with pytest.raises(ValueError):
        fit_step_settling(times, np.append(responses[:-1], np.nan), -0.3)


# ============================================================================
# Output limiter
# ============================================================================

def test_ideal_limiter_removes_an_am_tone_and_a_linear_one_keeps_it():
    time = np.arange(1024) / 1024
    carrier = 0.03 * (1 + 0.1 * np.cos(4 * np.pi * time)) * np.exp(2j * np.pi * time)
    assert worst_spur(ideal_limiter()(carrier), 1e6)[0] < -100
    linear = Limiter(LEVELS, np.full(LEVELS.size, 8.0))
    assert worst_spur(linear(carrier), 1e6)[0] == pytest.approx(20 * np.log10(0.05), abs=1e-6)


def test_limiter_am_to_pm_and_ends():
    # 2 deg of phase per neper of input, output held at 0.4 V
    gains = 0.4 / LEVELS * np.exp(1j * np.radians(2.0) * np.log(LEVELS / LEVELS[0]))
    curve = Limiter(LEVELS[::-1], gains[::-1])
    assert np.angle(curve.gain(0.05), deg=True) == pytest.approx(2.0 * np.log(0.05 / 0.008), abs=1e-6)
    # Below the sweep the output falls in proportion, above it the output is held
    assert abs(curve(0.004)) == pytest.approx(0.2, rel=1e-6)
    assert abs(curve(0.5)) == pytest.approx(0.4, rel=1e-6)
    assert curve.covers([0.01, 0.2]) and not curve.covers([0.005, 0.1]) and not curve.covers([0.1, 0.3])


@pytest.mark.parametrize("amplitudes, gains", [
    (LEVELS, np.append(np.ones(12), np.nan)),
    (np.append(LEVELS[:-1], LEVELS[0]), np.ones(13)),
    (LEVELS, np.append(np.ones(12), 0.0)),
    (LEVELS[:2], np.ones(2)),
    (LEVELS, np.ones(12)),
    (-LEVELS, np.ones(13)),
])
def test_garbled_limiter_curve_fails(amplitudes, gains):
    with pytest.raises(ValueError):
        Limiter(amplitudes, gains)


def test_limiter_removes_the_gain_step_between_paths():
    # 0.2 dB between the paths: -42.6 dBc through a linear output, only the
    # staircase through the limiter
    levels = []
    for curve in (None, ideal_limiter()):
        macro = ideal_macro(gain_b=10 ** (0.2 / 20))
        macro.limiter, macro.drive = curve, 0.1
        calibration = Calibration(output_law(macro), CODES)
        for effects in (("gain_step",), ()):
            levels.append(worst_spur(serrodyne_period(macro, calibration, 1e6, effects=effects)[1], 1e6)[0])
    assert levels[0] == pytest.approx(-42.6, abs=0.5)
    assert levels[2] == pytest.approx(levels[3], abs=0.05) and levels[2] < levels[0] - 5


def test_macro_output_through_the_limiter():
    macro = ideal_macro()
    macro.limiter, macro.drive = ideal_limiter(), 0.1
    combined = macro.combined("a", 0, CODES)
    assert np.allclose(np.abs(macro.output("a", 0, CODES)), 4.0)
    assert np.allclose(np.angle(macro.output("a", 0, CODES) / combined), 0.3)


# ============================================================================
# Law residual
# ============================================================================

def test_residual_moves_the_law_between_fit_codes_only():
    between = 0.5 * (CODES[1:] + CODES[:-1])
    every = np.sort(np.concatenate((CODES, between)))
    bump = np.where(np.isclose(every, between[2]), np.exp(1j * np.radians(1.0)), 1.0)
    macro = ideal_macro()
    plain = macro.combined("a", 0, every)
    macro.residual = {path: Rest(every, bump) for path in "ab"}
    moved = np.angle(macro.combined("a", 0, every) / plain, deg=True)
    assert moved[np.isclose(every, between[2])][0] == pytest.approx(1.0, abs=1e-9)
    assert np.allclose(moved[np.isin(every, CODES)], 0.0, atol=1e-9)


@pytest.mark.parametrize("first, second", [(0.5, 0.2), (0.2, 0.5)])
def test_calibrated_miss_both_orders(first, second):
    between = 0.5 * (CODES[1:] + CODES[:-1])
    every = np.concatenate((CODES, between))
    phases = 200 * every
    phases[len(CODES) + 1] += first
    phases[len(CODES) + 5] -= second
    assert calibrated_miss(every, phases, CODES) == pytest.approx(max(first, second), abs=1e-9)


def test_calibrated_miss_needs_the_fit_codes():
    with pytest.raises(ValueError):
        calibrated_miss(CODES[1:], 200 * CODES[1:], CODES)
    with pytest.raises(ValueError):
        calibrated_miss(CODES, 200 * CODES, CODES)


# ============================================================================
# Handover
# ============================================================================

def test_handover_share_known():
    share = np.array([0.0, 0.1, 0.5, 0.9, 1.0])
    outgoing, incoming = np.full(5, 0.02 + 0.0j), np.full(5, 0.02j)
    combined = (1 - share) * outgoing + share * incoming
    assert np.allclose(handover_share(combined, outgoing, incoming), share)
    # A tail at right angles to the blend does not move the share
    assert np.allclose(handover_share(combined + 1e-4 * (1 + 1j), outgoing, incoming), share)


@pytest.mark.parametrize("combined, incoming", [
    (np.array([0.02, np.nan, 0.02j]), np.full(3, 0.02j)),
    (np.full(3, 0.02 + 0j), np.full(3, 0.02 + 0j)),
    (np.full(2, 0.02 + 0j), np.full(3, 0.02j)),
])
def test_garbled_handover_readings_fail(combined, incoming):
    with pytest.raises(ValueError):
        handover_share(combined, np.full(3, 0.02 + 0j), incoming)


def test_handover_crossings_and_incomplete_edge():
    times = np.linspace(-1e-9, 3e-9, 41)
    handover = Handover(times, np.clip(times / 2e-9, 0, 1))
    assert handover.crossing(0.1) == pytest.approx(0.2e-9) and handover.crossing(0.9) == pytest.approx(1.8e-9)
    with pytest.raises(ValueError):
        Handover(times, np.clip(times / 4e-9, 0, 1))
    with pytest.raises(ValueError):
        Handover(times[::-1], np.clip(times / 2e-9, 0, 1))


def test_measured_handover_matches_the_raised_cosine():
    macro = ideal_macro()
    calibration = Calibration(output_law(macro), CODES)
    times = np.linspace(-1e-9, 1e-9, 401)
    measured = Handover(times, raised_cosine_step(times, 1e-9))
    first = serrodyne_period(macro, calibration, 10e6, handover=1e-9)[1]
    second = serrodyne_period(macro, calibration, 10e6, handover=measured)[1]
    assert np.allclose(first, second, atol=1e-4 * np.abs(first).max())


def test_late_handover_raises_the_spur():
    # Past the end of a path's range the blend mixes two phases
    macro = ideal_macro()
    calibration = Calibration(output_law(macro), CODES)
    levels = []
    for delay in (0.0, 8e-9):
        times = np.linspace(-1e-9, 1e-9, 201) + delay
        handover = Handover(times, raised_cosine_step(times - delay, 1e-9))
        levels.append(worst_spur(serrodyne_period(macro, calibration, 10e6, handover=handover)[1], 10e6)[0])
    assert levels[1] > levels[0] + 10


def test_handover_tail_turns_the_output():
    macro = ideal_macro()
    calibration = Calibration(output_law(macro), CODES)
    times = np.linspace(-1e-9, 5e-9, 61)
    share = raised_cosine_step(times, 1e-9)
    plain = Handover(times, share)
    turned = Handover(times, share, np.where(times > 1e-9, np.exp(1j * np.radians(2.0)), 1.0))
    time, first = serrodyne_period(macro, calibration, 10e6, handover=plain)
    _, second = serrodyne_period(macro, calibration, 10e6, handover=turned)
    # 3 ns after the first handover, at 25 ns, and halfway to the next
    after = np.argmin(np.abs(time - 28e-9))
    later = np.argmin(np.abs(time - 37.5e-9))
    assert np.angle(second[after] / first[after], deg=True) == pytest.approx(2.0, abs=1e-6)
    assert np.angle(second[later] / first[later], deg=True) == pytest.approx(0.0, abs=1e-9)


# ============================================================================
# Noise contributions
# ============================================================================

def noise_rows():
    """Two devices with parts and one without, as ngspice lists them."""
    return {"q.xdut.xpa.xs1.xq1": 3e-9, "q.xdut.xpa.xs1.xq1_ib": 1e-9, "q.xdut.xpa.xs1.xq1_ic": 2.8e-9,
            "n.xdut.xcomb.xrl1.nr1": 4e-9,
            "n.xdut.xbias.xn1": 1e-9, "n.xdut.xbias.xn1_flicker": 0.2e-9, "n.xdut.xbias.xn1_idid": 0.98e-9}


def test_device_noise_takes_totals_not_parts():
    total = np.sqrt(3e-9 ** 2 + 4e-9 ** 2 + 1e-9 ** 2)
    totals = device_noise(noise_rows(), total)
    assert sorted(totals) == ["n.xdut.xbias.xn1", "n.xdut.xcomb.xrl1.nr1", "q.xdut.xpa.xs1.xq1"]
    assert totals["n.xdut.xcomb.xrl1.nr1"] == 4e-9


def test_device_noise_fails_when_totals_miss_the_spectrum():
    with pytest.raises(ValueError, match="add up"):
        device_noise(noise_rows(), 2 * np.sqrt(26) * 1e-9)
    with pytest.raises(ValueError, match="no finite"):
        device_noise({}, 1e-9)
    rows = noise_rows()
    rows["n.xdut.xcomb.xrl1.nr1"] = float("nan")
    with pytest.raises(ValueError):
        device_noise(rows, np.sqrt(26) * 1e-9)


def test_noise_groups_share_by_block_in_both_orders():
    totals = {"q.xdut.xpa.xs1.xq1": 3e-9, "n.xdut.xcomb.xrl1.nr1": 4e-9, "n.xdut.xbias.xn1": 1e-9}
    groups = noise_groups(totals)
    assert list(groups) == ["xcomb", "xpa.xs1", "xbias"]
    assert groups["xcomb"] == pytest.approx(16 / 26)
    reversed_totals = dict(reversed(list(totals.items())))
    assert noise_groups(reversed_totals) == pytest.approx(groups)
    assert list(noise_groups(reversed_totals)) == list(groups)
