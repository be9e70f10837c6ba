# ============================================================================
# test_table.py  known-answer tests of the tune logic's calibration table
# ============================================================================

import numpy as np
import pytest

from cometshift.model import Calibration
from cometshift.table import (STATES, TOP_CODE, accumulator_positions, calibration_table_error, counts, interpolate,
                              table_codes, table_error, volts)

LSB = 0.6 / TOP_CODE
CODES = np.linspace(-0.3, 0.3, 9)
# Every 256th accumulator value, which still holds each half-LSB point of the linear law
POSITIONS = accumulator_positions(2 ** 8)

# Linear law: 90 deg over the DAC's whole span
SLOPE = 150.0


def linear_law(code):
    return SLOPE * np.asarray(code)


def linear_inverse(phase):
    return np.asarray(phase) / SLOPE


# Inverse law -0.3 + a phi + b phi^2 over 0 to 90 deg, convex
LINEAR, SQUARE = 0.004, 2e-5


def curved_inverse(phase):
    phase = np.asarray(phase)
    return -0.3 + LINEAR * phase + SQUARE * phase ** 2


def curved_law(code):
    return (np.sqrt(LINEAR ** 2 + 4 * SQUARE * (np.asarray(code) + 0.3)) - LINEAR) / (2 * SQUARE)


# ============================================================================
# Codes and interpolation
# ============================================================================

def test_codes_span_the_dac():
    assert counts([-0.3, 0.0, 0.3]) == pytest.approx([0, 511.5, 1023])
    assert volts([0, 1023]) == pytest.approx([-0.3, 0.3])


def test_switch_states_follow_the_octant_table():
    assert STATES == [("a", 0), ("b", 1), ("a", 1), ("b", 0)]


def test_interpolation_meets_the_entries_and_halves_between():
    table = np.array([0, 100, 300, 600, 1000])
    assert interpolate(table, np.arange(5) / 4) == pytest.approx(table)
    assert interpolate(table, [0.125, 0.625]) == pytest.approx([50, 450])


def test_entries_round_to_ten_or_more_bits():
    entries = table_codes(linear_inverse, -45.0, 5)
    assert entries == pytest.approx([0, 256, 512, 767, 1023])
    assert table_codes(linear_inverse, -45.0, 5, bits=12) == pytest.approx([0, 255.75, 511.5, 767.25, 1023])


def test_table_needs_two_entries():
    with pytest.raises(ValueError):
        table_error(linear_law, linear_inverse, -45.0, 1)


# ============================================================================
# Errors against the exact inverse
# ============================================================================

def test_linear_law_adds_only_the_rounding_of_its_entries():
    # Entries at 255.75, 511.5 and 767.25 LSB: the middle one rounds by half an LSB
    error = table_error(linear_law, linear_inverse, -45.0, 5, positions=POSITIONS)
    assert error.added == pytest.approx(0.5 * LSB * SLOPE, rel=1e-9)
    assert error.rounding == pytest.approx(0.5 * LSB * SLOPE, rel=1e-9)
    assert table_error(linear_law, linear_inverse, -45.0, 5, positions=POSITIONS, bits=40).added < 1e-9


@pytest.mark.parametrize("entries", [5, 9, 17])
def test_curved_law_adds_the_chord_error(entries):
    # The chord of b phi^2 over an interval of h lies b (phi - phi0) (phi1 - phi) above it
    spacing = 90.0 / (entries - 1)
    offset = np.linspace(0, spacing, 20001)
    expected = 0.0
    for first in spacing * np.arange(entries - 1):
        phase = first + offset
        chord = curved_inverse(phase) + SQUARE * offset * (spacing - offset)
        expected = max(expected, np.max(np.abs(curved_law(chord) - phase)))
    error = table_error(curved_law, curved_inverse, 0.0, entries, bits=40,
                        positions=accumulator_positions(2 ** 4))
    assert error.added == pytest.approx(expected, rel=1e-4)


def test_exact_entries_leave_only_the_output_rounding():
    # Twelve bits hold the linear law's entries exactly
    error = table_error(linear_law, linear_inverse, -45.0, 5, positions=POSITIONS, bits=12)
    assert error.added < 1e-9
    assert error.output == pytest.approx(error.rounding, rel=1e-9)
    assert error.rounding == pytest.approx(0.5 * LSB * SLOPE, rel=1e-9)


# ============================================================================
# Calibration
# ============================================================================

def test_calibration_tables_of_a_linear_law():
    # Each state's law is 150 deg/V about its own centre, so each 90 deg table
    # spans the DAC from code 0 to 1023, as the linear case above
    centres = {("a", 0): 0.0, ("b", 1): 90.0, ("a", 1): 180.0, ("b", 0): -90.0}
    law = {key: (lambda code, centre=centre: centre + SLOPE * code) for key, centre in centres.items()}
    calibration = Calibration(law, CODES)
    error = calibration_table_error(calibration, 5, -45.0, POSITIONS)
    assert error.added == pytest.approx(0.5 * LSB * SLOPE, rel=1e-6)
    assert calibration_table_error(calibration, 5, -45.0, POSITIONS, bits=40).added < 1e-6
