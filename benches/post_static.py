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
from make_steps import SETTLE, STEP, FLAT_CODES, FLAT_CYCLES, FLAT_WINDOW_END, QUADRANTS, SUPPLY_MEASURED
from check_op import check_run

CARRIER = 7.5e9
WINDOW = 0.8e-9


def states(path, count, output=False):
    """Output phasor of each static state against the input, from one run,
    and with output set, the output phasor itself."""
    time, waves = read_waveforms(path, ["vin", "vout"])
    cycles = int(WINDOW * CARRIER)
    ratios, outputs = [], []
    for state in range(count):
        end = SETTLE + state * STEP - 0.1e-9
        start = end - cycles / CARRIER
        outputs.append(tone_phasor(time, waves["vout"], CARRIER, start, cycles))
        ratios.append(outputs[-1] / tone_phasor(time, waves["vin"], CARRIER, start, cycles))
    return (np.array(ratios), np.array(outputs)) if output else np.array(ratios)


def flat(folder):
    codes = len(FLAT_CODES)
    count = 4 * codes
    check_run(count)
    cycles = FLAT_CYCLES
    start = FLAT_WINDOW_END - cycles / CARRIER
    gains, outputs = [], []
    for state in range(count):
        time, waves = read_waveforms(folder / f"flat_{state}.txt", ["vin", "vout"])
        outputs.append(tone_phasor(time, waves["vout"], CARRIER, start, cycles))
        gains.append(outputs[-1] / tone_phasor(time, waves["vin"], CARRIER, start, cycles))
    gains, outputs = np.array(gains), np.array(outputs)
    magnitude = np.abs(gains)
    for index, gain in enumerate(gains):
        print(f"state{index}_db = {20 * np.log10(abs(gain)):.4f}")
        print(f"state{index}_deg = {np.angle(gain, deg=True):.3f}")
    path_b = np.array([QUADRANTS[index // codes][0] for index in range(len(gains))]) == 1
    step = 20 * np.log10(magnitude[path_b].mean() / magnitude[~path_b].mean())
    print(f"ab_step_db = {step:.4f}")
    print(f"pp_db = {peak_to_peak_db(magnitude):.4f}")
    print(f"out_mv = {1e3 * np.abs(outputs).min():.2f}")


def supply(folder):
    check_run(2)
    measured = list(SUPPLY_MEASURED)
    base = states(folder / "supply_base.txt", measured[-1] + 1)[measured]
    stepped = states(folder / "supply_step.txt", measured[-1] + 1)[measured]
    phase = wrap_degrees(np.angle(stepped / base, deg=True))
    gain = 20 * np.log10(np.abs(stepped) / np.abs(base))
    print(f"phase_deg = {np.max(np.abs(phase)):.4f}")
    print(f"gain_db = {np.max(np.abs(gain)):.5f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    {"flat": flat, "supply": supply}[sys.argv[1]](folder)


if __name__ == "__main__":
    main()
