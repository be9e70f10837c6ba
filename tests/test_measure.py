# ============================================================================
# test_measure.py  known-answer tests of the measurement helpers
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from cometshift.measure import (
    am_slopes,
    handover_error,
    quadrant_spur,
    handover_steps,
    peak_to_peak_db,
    period_spectrum,
    phase_advances,
    read_waveforms,
    tone_levels,
    tone_margin,
    tone_phasor,
    turns,
    wrap_degrees,
)

CASES = Path(__file__).parent / "cases"

CARRIER = 7.5e9
OFFSET = 10e6
PERIOD = 1.0 / OFFSET
START = 1e-9
POINTS_PER_NS = 64
SPAN = 50e6


def uneven_grid(duration, seed=1):
    """Return a time grid with random steps of 0.5 to 2 ps, starting at zero."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2e-12, int(duration / 1.25e-12 * 1.05) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[:np.searchsorted(time, duration) + 2]


def tone(time, frequency, amplitude=1.0, phase_degrees=0.0):
    """Return a cosine tone sampled at the given times."""
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_degrees))


def db(ratio):
    """Return an amplitude ratio in dB."""
    return 20.0 * np.log10(ratio)


@pytest.fixture(scope="module")
def grid():
    """Uneven grid covering the settling time and one offset period."""
    return uneven_grid(START + PERIOD + 1e-9)


def margin_of(time, signal, offset):
    """Return the tone margin of a signal over one offset period."""
    frequencies, amplitudes = period_spectrum(time, signal, START, PERIOD, POINTS_PER_NS)
    return tone_margin(frequencies, amplitudes, CARRIER, offset, SPAN)


# ============================================================================
# Spectra and margins
# ============================================================================

def test_am_sidebands(grid):
    index = 0.1
    signal = (1 + index * np.cos(2 * np.pi * OFFSET * grid)) * tone(grid, CARRIER)
    frequencies, amplitudes = period_spectrum(grid, signal, START, PERIOD, POINTS_PER_NS)

    spacing = frequencies[1] - frequencies[0]
    assert spacing == pytest.approx(OFFSET)
    carrier_bin = int(round(CARRIER / spacing))
    carrier = amplitudes[carrier_bin]
    assert abs(carrier) == pytest.approx(1.0, rel=1e-3)
    assert np.degrees(np.angle(carrier)) == pytest.approx(0.0, abs=0.05)
    for sideband in (carrier_bin - 1, carrier_bin + 1):
        assert db(abs(amplitudes[sideband]) / abs(carrier)) == pytest.approx(-26.02, abs=0.05)


def test_shifted_tone_margin(grid):
    signal = tone(grid, CARRIER + OFFSET) + tone(grid, CARRIER - 3 * OFFSET, 0.01)
    margin, worst = margin_of(grid, signal, OFFSET)
    assert margin == pytest.approx(40.0, abs=0.1)
    assert worst == pytest.approx(CARRIER - 3 * OFFSET)


def test_shifted_tone_margin_sign(grid):
    signal = tone(grid, CARRIER - OFFSET) + tone(grid, CARRIER + 3 * OFFSET, 0.01)

    margin, _ = margin_of(grid, signal, OFFSET)
    assert margin < -60.0

    margin, worst = margin_of(grid, signal, -OFFSET)
    assert margin == pytest.approx(40.0, abs=0.1)
    assert worst == pytest.approx(CARRIER + 3 * OFFSET)


@pytest.mark.parametrize("larger, smaller", [
    (CARRIER - OFFSET, CARRIER + 2 * OFFSET),
    (CARRIER + 2 * OFFSET, CARRIER - OFFSET),
])
def test_worst_of_two_spurs(grid, larger, smaller):
    signal = (tone(grid, CARRIER + OFFSET)
              + tone(grid, larger, 10 ** (-30 / 20))
              + tone(grid, smaller, 10 ** (-35 / 20)))
    margin, worst = margin_of(grid, signal, OFFSET)
    assert margin == pytest.approx(30.0, abs=0.1)
    assert worst == pytest.approx(larger)


def test_carrier_leak_counts(grid):
    signal = tone(grid, CARRIER + OFFSET) + tone(grid, CARRIER, 10 ** (-25 / 20))
    margin, worst = margin_of(grid, signal, OFFSET)
    assert margin == pytest.approx(25.0, abs=0.1)
    assert worst == pytest.approx(CARRIER)


def test_tone_off_bin_fails():
    frequencies = np.arange(1000) * OFFSET
    amplitudes = np.ones(1000)
    with pytest.raises(ValueError, match="not on a bin"):
        tone_margin(frequencies, amplitudes, CARRIER + 0.3 * OFFSET, OFFSET, SPAN)


def test_spectrum_window_past_data(grid):
    with pytest.raises(ValueError, match="runs past the data"):
        period_spectrum(grid, tone(grid, CARRIER), START + 2e-9, PERIOD, POINTS_PER_NS)


def test_spectrum_sparse_data():
    time = np.arange(0.0, 120e-9, 10e-12)
    with pytest.raises(ValueError, match="too sparse"):
        period_spectrum(time, tone(time, CARRIER), START, PERIOD, POINTS_PER_NS)


# ============================================================================
# Tone phasor
# ============================================================================

@pytest.mark.parametrize("phase_degrees", [37.0, -37.0])
def test_tone_phasor(phase_degrees):
    time = uneven_grid(12e-9, seed=2)
    signal = tone(time, CARRIER, 0.7, phase_degrees)
    phasor = tone_phasor(time, signal, CARRIER, 2e-9, 60)
    assert db(abs(phasor) / 0.7) == pytest.approx(0.0, abs=0.01)
    assert np.degrees(np.angle(phasor)) == pytest.approx(phase_degrees, abs=0.05)


def test_tone_phasor_window_past_data():
    time = uneven_grid(5e-9)
    with pytest.raises(ValueError, match="runs past the data"):
        tone_phasor(time, tone(time, CARRIER), CARRIER, 2e-9, 30)


# ============================================================================
# Phases and gains
# ============================================================================

def test_wrap_degrees():
    assert wrap_degrees([180, -180, 190, -190, 540, 0]) == pytest.approx(
        [180, 180, -170, 170, 180, 0])


def test_phase_advances_forward_and_reverse():
    states = np.arange(8) * 45.0
    advances = phase_advances(states)
    assert advances == pytest.approx(np.full(8, 45.0))
    assert turns(advances) == pytest.approx(1.0)

    advances = phase_advances(states[::-1])
    assert advances == pytest.approx(np.full(8, -45.0))
    assert turns(advances) == pytest.approx(-1.0)


def test_phase_advances_backward_step():
    advances = phase_advances([0, 45, 90, 80, 180, 225, 270, 315])
    assert advances.min() == pytest.approx(-10.0)
    assert int(advances.argmin()) == 2
    assert turns(advances) == pytest.approx(1.0)


def test_peak_to_peak_db():
    assert peak_to_peak_db([1.0, 1.5, 2.0]) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(ValueError, match="no amplitudes"):
        peak_to_peak_db([])
    with pytest.raises(ValueError, match="positive"):
        peak_to_peak_db([1.0, 0.0])


# ============================================================================
# Waveform files
# ============================================================================

def test_read_ngspice_file():
    time, vectors = read_waveforms(CASES / "rc_sine.txt", ["v(a)", "V(B)"])
    assert time.size == 59
    assert np.all(np.diff(time) > 0)
    assert vectors["v(a)"] == pytest.approx(np.sin(2 * np.pi * 1e9 * time), abs=1e-6)
    assert vectors["V(B)"].shape == time.shape


def test_read_short_row_case():
    with pytest.raises(ValueError, match="line 10 has 2 columns"):
        read_waveforms(CASES / "rc_sine_short_row.txt", ["v(a)"])


HEADER = " time  v(out)  v(ctl)\n"
GARBLED = {
    "empty": ("", "empty file"),
    "word": (HEADER + " 0 1 2\n 1e-12 one 2\n", "line 3 is not all numbers"),
    "column": (HEADER + " 0 1 2\n 1e-12 1\n", "line 3 has 2 columns"),
    "vector": (" time  v(ctl)\n 0 1\n", "vector 'v(out)' missing"),
    "nan": (HEADER + " 0 1 2\n 1e-12 nan 2\n", "line 3 holds a value that is not finite"),
    "backwards": (HEADER + " 0 1 2\n 2e-12 1 2\n 1e-12 1 2\n", "time does not increase at line 4"),
    "rows": (HEADER, "no data rows"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, case):
    text, problem = GARBLED[case]
    path = tmp_path / f"{case}.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=re.escape(problem)) as error:
        read_waveforms(path, ["v(out)"])
    assert str(path) in str(error.value)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(ValueError, match="file not found") as error:
        read_waveforms(path, ["v(out)"])
    assert str(path) in str(error.value)


# ============================================================================
# Tone levels and handover steps
# ============================================================================

def test_tone_levels_both_sides(grid):
    signal = (tone(grid, CARRIER + OFFSET) + tone(grid, CARRIER - 3 * OFFSET, 10 ** (-30 / 20))
              + tone(grid, CARRIER + 5 * OFFSET, 10 ** (-45 / 20)))
    frequencies, amplitudes = period_spectrum(grid, signal, START, PERIOD, POINTS_PER_NS)
    levels = tone_levels(frequencies, amplitudes, CARRIER, OFFSET, [-3, 5, -1])
    assert levels[-3] == pytest.approx(-30.0, abs=0.1)
    assert levels[5] == pytest.approx(-45.0, abs=0.1)
    assert levels[-1] < -80.0


def test_tone_levels_reversed_offset(grid):
    signal = tone(grid, CARRIER - OFFSET) + tone(grid, CARRIER + 3 * OFFSET, 10 ** (-30 / 20))
    frequencies, amplitudes = period_spectrum(grid, signal, START, PERIOD, POINTS_PER_NS)
    levels = tone_levels(frequencies, amplitudes, CARRIER, -OFFSET, [3, -3])
    assert levels[3] == pytest.approx(-30.0, abs=0.1)
    assert levels[-3] < -80.0


def stepped_carrier(time, edge, gain_db, phase_degrees):
    """A carrier shifted by OFFSET that steps in gain and phase at edge."""
    after = time >= edge
    amplitude = np.where(after, 10 ** (gain_db / 20), 1.0)
    phase = 2 * np.pi * (CARRIER + OFFSET) * time + np.where(after, np.radians(phase_degrees), 0.0)
    return amplitude * np.cos(phase)


@pytest.mark.parametrize("gain_db, phase_degrees", [(0.5, 4.0), (-0.5, -4.0), (0.0, 0.0)])
def test_handover_steps(gain_db, phase_degrees):
    time = np.arange(0, 20e-9, 1e-12)
    edges = [6e-9, 12e-9]
    signal = stepped_carrier(time, edges[0], gain_db, phase_degrees)
    gains, phases = handover_steps(time, signal, CARRIER, edges, 0.3e-9, 1.5e-9, 15, OFFSET)
    assert gains[0] == pytest.approx(gain_db, abs=0.01)
    assert phases[0] == pytest.approx(phase_degrees, abs=0.05)
    assert gains[1] == pytest.approx(0.0, abs=0.01)
    assert phases[1] == pytest.approx(0.0, abs=0.05)


def test_handover_steps_sign_of_offset():
    time = np.arange(0, 20e-9, 1e-12)
    signal = stepped_carrier(time, 6e-9, 0.0, 0.0)
    _, phases = handover_steps(time, signal, CARRIER, [6e-9], 0.3e-9, 1.5e-9, 15, -OFFSET)
    assert abs(phases[0]) == pytest.approx(360.0 * 2 * OFFSET * (1.8e-9 + 15 / CARRIER), abs=0.05)


def test_handover_steps_outside_waveform_fails():
    time = np.arange(0, 5e-9, 1e-12)
    signal = stepped_carrier(time, 2e-9, 0.0, 0.0)
    with pytest.raises(ValueError):
        handover_steps(time, signal, CARRIER, [4.5e-9], 0.3e-9, 1.5e-9, 15, OFFSET)


# ============================================================================
# Limiter slopes
# ============================================================================

def power_law(exponent, pm_deg_per_db, amplitudes):
    """Outputs of a limiter whose output goes as in**exponent and turns by a fixed deg/dB."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    decibels = 20 * np.log10(amplitudes)
    return amplitudes ** exponent * np.exp(1j * np.radians(pm_deg_per_db * decibels))


def test_am_slopes_known_answer():
    amplitudes = [0.005, 0.008, 0.012, 0.02, 0.04]
    am, pm = am_slopes(amplitudes, power_law(0.05, -0.3, amplitudes), 0.01)
    assert am == pytest.approx(0.05, abs=1e-9)
    assert pm == pytest.approx(-0.3, abs=1e-9)
    linear, _ = am_slopes(amplitudes, power_law(1.0, 0.0, amplitudes), 0.01)
    assert linear == pytest.approx(1.0, abs=1e-9)


def test_am_slopes_in_either_order():
    amplitudes = np.array([0.005, 0.008, 0.012, 0.02, 0.04])
    outputs = np.tanh(amplitudes / 0.01) + 0j
    forward = am_slopes(amplitudes, outputs, 0.01)
    backward = am_slopes(amplitudes[::-1], outputs[::-1], 0.01)
    assert forward == pytest.approx(backward)
    assert 0 < forward[0] < 1


def test_am_slopes_garbled():
    amplitudes = [0.005, 0.008, 0.012]
    with pytest.raises(ValueError, match="outside"):
        am_slopes(amplitudes, power_law(0.1, 0, amplitudes), 0.002)
    with pytest.raises(ValueError, match="three"):
        am_slopes(amplitudes[:2], power_law(0.1, 0, amplitudes[:2]), 0.006)
    with pytest.raises(ValueError, match="finite"):
        am_slopes(amplitudes, [1, 0, 1], 0.006)
    with pytest.raises(ValueError, match="share"):
        am_slopes([0.005, 0.005, 0.012], [1, 1, 1], 0.006)


# ============================================================================
# Handover error and its tone
# ============================================================================

THERMAL = 0.0259


def handover_record(dip=0.0, dip_phase_deg=0.0, step_deg=0.0):
    """A select line swinging 0.5 V at 3 ns, the states 'step_deg' apart, and a
    1 ns dip of the given depth and phase centred on the switch."""
    times = np.arange(0, 7e-9, 0.02e-9)
    select = 0.25 * np.tanh((times - 3e-9) / 0.1e-9)
    share = 1 / (1 + np.exp(-select / THERMAL))
    blend = (1 - share) + share * np.exp(1j * np.radians(step_deg))
    window = np.abs(times - 3e-9) < 0.5e-9
    error = np.where(window, (1 - dip) * np.exp(1j * np.radians(dip_phase_deg)), 1.0)
    return times, blend * error, select


def test_handover_error_removes_the_blend():
    times, gains, select = handover_record(step_deg=10.0)
    error = handover_error(times, gains, select, 2e-9, 5e-9, THERMAL)
    assert np.max(np.abs(error - 1)) < 1e-3


def test_quadrant_spur_known_answer():
    times, gains, select = handover_record(dip=0.1)
    error = handover_error(times, gains, select, 2e-9, 5e-9, THERMAL)
    # A dip of 0.1 for 1 ns in a 25 ns quadrant: a mean of 0.004
    assert quadrant_spur(times, error, 25e-9) == pytest.approx(20 * np.log10(0.004), abs=0.2)
    deeper = handover_error(*handover_record(dip=0.2)[:2], handover_record(dip=0.2)[2], 2e-9, 5e-9, THERMAL)
    assert quadrant_spur(times, deeper, 25e-9) == pytest.approx(20 * np.log10(0.008), abs=0.2)


def test_handover_garbled():
    times, gains, select = handover_record()
    with pytest.raises(ValueError, match="select line moved"):
        handover_error(times, gains, np.zeros_like(select), 2e-9, 5e-9, THERMAL)
    with pytest.raises(ValueError, match="before the handover"):
        handover_error(times, gains, select, 0.0, 5e-9, THERMAL)
    with pytest.raises(ValueError, match="equal in length"):
        handover_error(times[:-1], gains, select, 2e-9, 5e-9, THERMAL)
    with pytest.raises(ValueError, match="longer than a quadrant"):
        quadrant_spur(times, np.ones_like(gains), 5e-9)
    with pytest.raises(ValueError, match="rise"):
        quadrant_spur(times[::-1], np.ones_like(gains), 25e-9)
