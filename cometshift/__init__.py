# ============================================================================
# __init__.py  measurement helpers for the COMET-SHIFT benches
# ============================================================================

from cometshift.measure import (
    bin_index,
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

__all__ = [
    "bin_index",
    "handover_steps",
    "peak_to_peak_db",
    "period_spectrum",
    "phase_advances",
    "read_waveforms",
    "tone_levels",
    "tone_margin",
    "tone_phasor",
    "turns",
    "wrap_degrees",
]
