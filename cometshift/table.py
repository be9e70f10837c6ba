# ============================================================================
# table.py  calibration table of the on-chip tune logic
# ============================================================================

from dataclasses import dataclass

import numpy as np

from cometshift.model import OCTANTS

DAC_BITS = 10
TOP_CODE = 2 ** DAC_BITS - 1
# Differential tune (V) at codes 0 and TOP_CODE
FULL_SCALE = 0.3

ACCUMULATOR_BITS = 24
# Accumulator steps in one switch state's two octants
STATE_STEPS = 2 ** (ACCUMULATOR_BITS - 2)
STATE_SPAN = 90.0

# Entries a switch state. 17 add 0.11 deg at tt and slow_cold, over the
# 0.1 deg budget.
ENTRIES = 33
CANDIDATES = (5, 9, 17, 33, 65)

# Switch state (path, inverted) of octants 0-1, 2-3, 4-5 and 6-7
STATES = [("b", OCTANTS[octant][2]) if OCTANTS[octant][0] else ("a", OCTANTS[octant][1])
          for octant in range(0, 8, 2)]


def counts(tune):
    """DAC code, with its fraction, of a differential tune voltage."""
    return (np.asarray(tune, dtype=float) + FULL_SCALE) / (2 * FULL_SCALE) * TOP_CODE


def volts(code):
    return np.asarray(code, dtype=float) / TOP_CODE * 2 * FULL_SCALE - FULL_SCALE


def rounded(code, bits=DAC_BITS):
    """Code rounded to bits, those beyond the DAC's ten being a fraction of its LSB."""
    scale = 2.0 ** (bits - DAC_BITS)
    return np.clip(np.rint(np.asarray(code, dtype=float) * scale) / scale, 0, TOP_CODE)


def table_codes(inverse, start, entries, span=STATE_SPAN, bits=DAC_BITS):
    """Codes of the inverse law at entries phases evenly over span degrees from start."""
    phases = start + span * np.arange(entries) / (entries - 1)
    return rounded(counts(inverse(phases)), bits)


def interpolate(table, position):
    """Code of a table, with its fraction, at positions from 0 up to 1 of its span.

    The interval is the position's leading bits and the fraction the
    rest, as the accumulator's bits below the switch state address them.
    """
    table = np.asarray(table, dtype=float)
    intervals = table.size - 1
    place = np.asarray(position, dtype=float) * intervals
    index = np.clip(np.floor(place).astype(int), 0, intervals - 1)
    fraction = place - index
    return table[index] + fraction * (table[index + 1] - table[index])


def accumulator_positions(stride=1):
    """Positions in a switch state at every stride-th accumulator value, by default at every one."""
    return np.arange(0, STATE_STEPS, stride) / STATE_STEPS


# ============================================================================
# Table error
# ============================================================================

@dataclass
class TableError:
    """Largest phase errors (deg) against the exact inverse law.

    added is the table's own, with the interpolated code kept to its
    fraction. rounding is the exact inverse rounded to 10 bits, and output
    the table with its interpolated code rounded to 10 bits, as the DAC
    takes it.
    """

    added: float
    rounding: float
    output: float

    def worst(self, other):
        return TableError(max(self.added, other.added), max(self.rounding, other.rounding),
                          max(self.output, other.output))


def table_error(law, inverse, start, entries, span=STATE_SPAN, positions=None, bits=DAC_BITS):
    """Errors of one switch state's table over its span.

    law gives the phase (deg) of a tune voltage and inverse the tune
    voltage of a phase, both as arrays. bits is the width of an entry.
    """
    if entries < 2:
        raise ValueError("a table needs at least two entries")
    positions = accumulator_positions() if positions is None else np.asarray(positions, dtype=float)
    exact = np.asarray(inverse(start + span * positions), dtype=float)
    reference = law(exact)
    interpolated = interpolate(table_codes(inverse, start, entries, span, bits), positions)

    def miss(code):
        return float(np.max(np.abs(law(volts(code)) - reference)))

    return TableError(miss(interpolated), miss(rounded(counts(exact))), miss(rounded(interpolated)))


def calibration_table_error(calibration, entries, origin, positions=None, bits=DAC_BITS):
    """Worst errors over the four switch states' tables of a calibration.

    origin is the wanted phase (deg) at accumulator zero. Each state spans
    its two octants from there, in the order of STATES.
    """
    worst = TableError(0.0, 0.0, 0.0)
    for number, key in enumerate(STATES):
        found = table_error(lambda code, key=key: calibration.phase(key, code),
                            lambda wanted, key=key: calibration.code(key, wanted),
                            origin + STATE_SPAN * number, entries, positions=positions, bits=bits)
        worst = worst.worst(found)
    return worst

