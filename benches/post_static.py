# ============================================================================
# post_static.py  phase and amplitude of the static-state benches
# ============================================================================
# python3 benches/post_static.py flat | supply

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE / "lib"))
from cometshift.measure import read_waveforms, tone_phasor, peak_to_peak_db, wrap_degrees
from make_steps import FLAT_CODES, FLAT_CYCLES, FLAT_WINDOW_END, QUADRANTS, SUPPLY_CODES
from check_op import check_run

CARRIER = 7.5e9


def state_gain(path):
    """Output phasor against the input over the reading window, the output and the limiter input phasors."""
    time, waves = read_waveforms(path, ["vin", "vout", "vcomb"])
    start = FLAT_WINDOW_END - FLAT_CYCLES / CARRIER
    output = tone_phasor(time, waves["vout"], CARRIER, start, FLAT_CYCLES)
    combiner = tone_phasor(time, waves["vcomb"], CARRIER, start, FLAT_CYCLES)
    return output / tone_phasor(time, waves["vin"], CARRIER, start, FLAT_CYCLES), output, combiner


def flat(folder):
    codes = len(FLAT_CODES)
    count = 4 * codes
    check_run(count)
    gains, outputs, combiner = zip(*(state_gain(folder / f"flat_{state}.txt") for state in range(count)))
    gains, outputs, combiner = np.array(gains), np.array(outputs), np.array(combiner)
    magnitude = np.abs(gains)
    for index, gain in enumerate(gains):
        print(f"state{index}_db = {20 * np.log10(abs(gain)):.4f}")
        print(f"state{index}_deg = {np.angle(gain, deg=True):.3f}")
    path_b = np.array([QUADRANTS[index // codes][0] for index in range(len(gains))]) == 1
    step = 20 * np.log10(magnitude[path_b].mean() / magnitude[~path_b].mean())
    print(f"ab_step_db = {step:.4f}")
    print(f"pp_db = {peak_to_peak_db(magnitude):.4f}")
    print(f"out_mv = {1e3 * np.abs(outputs).min():.2f}")
    print(f"lim_in_mv = {1e3 * np.abs(combiner).min():.2f}")
    print(f"lim_in_pp_db = {peak_to_peak_db(np.abs(combiner)):.4f}")


def supply(folder):
    count = 4 * len(SUPPLY_CODES)
    check_run(2 * count)
    base = np.array([state_gain(folder / f"supply_{state}_base.txt")[0] for state in range(count)])
    stepped = np.array([state_gain(folder / f"supply_{state}_step.txt")[0] for state in range(count)])
    phase = wrap_degrees(np.angle(stepped / base, deg=True))
    gain = 20 * np.log10(np.abs(stepped) / np.abs(base))
    print(f"phase_deg = {np.max(np.abs(phase)):.4f}")
    print(f"gain_db = {np.max(np.abs(gain)):.5f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    {"flat": flat, "supply": supply}[sys.argv[1]](folder)


if __name__ == "__main__":
    main()
