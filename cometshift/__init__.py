# ============================================================================
# __init__.py  measurement helpers for the COMET-SHIFT benches
# ============================================================================

from cometshift.measure import (
    am_slopes,
    bin_index,
    handover_error,
    handover_steps,
    peak_to_peak_db,
    period_spectrum,
    phase_advances,
    quadrant_spur,
    read_waveforms,
    tone_levels,
    tone_margin,
    tone_phasor,
    turns,
    wrap_degrees,
)

__all__ = [
    "am_slopes",
    "bin_index",
    "handover_error",
    "handover_steps",
    "peak_to_peak_db",
    "period_spectrum",
    "phase_advances",
    "quadrant_spur",
    "read_waveforms",
    "tone_levels",
    "tone_margin",
    "tone_phasor",
    "turns",
    "wrap_degrees",
]
