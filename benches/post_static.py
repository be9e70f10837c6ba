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
from make_steps import SETTLE, STEP, FLAT_CODES, SUPPLY_CODES, QUADRANTS
from check_op import check_run

CARRIER = 7.5e9
WINDOW = 0.8e-9


def states(path, count):
    """Output phasor of each static state against the input, from one run."""
    time, waves = read_waveforms(path, ["vin", "vout"])
    cycles = int(WINDOW * CARRIER)
    result = []
    for state in range(count):
        end = SETTLE + state * STEP - 0.1e-9
        start = end - cycles / CARRIER
        result.append(tone_phasor(time, waves["vout"], CARRIER, start, cycles) /
                      tone_phasor(time, waves["vin"], CARRIER, start, cycles))
    return np.array(result)


def flat(folder):
    check_run(1)
    codes = len(FLAT_CODES)
    gains = states(folder / "flat.txt", len(QUADRANTS) * codes)
    magnitude = np.abs(gains)
    for index, gain in enumerate(gains):
        print(f"state{index}_db = {20 * np.log10(abs(gain)):.4f}")
        print(f"state{index}_deg = {np.angle(gain, deg=True):.3f}")
    path_b = np.array([QUADRANTS[index // codes][0] for index in range(len(gains))]) == 1
    step = 20 * np.log10(magnitude[path_b].mean() / magnitude[~path_b].mean())
    print(f"ab_step_db = {step:.4f}")
    print(f"pp_db = {peak_to_peak_db(magnitude):.4f}")


def supply(folder):
    check_run(2)
    count = len(QUADRANTS) * len(SUPPLY_CODES)
    base = states(folder / "supply_base.txt", count)
    stepped = states(folder / "supply_step.txt", count)
    phase = wrap_degrees(np.angle(stepped / base, deg=True))
    gain = 20 * np.log10(np.abs(stepped) / np.abs(base))
    print(f"phase_deg = {np.max(np.abs(phase)):.4f}")
    print(f"gain_db = {np.max(np.abs(gain)):.5f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    {"flat": flat, "supply": supply}[sys.argv[1]](folder)


if __name__ == "__main__":
    main()
