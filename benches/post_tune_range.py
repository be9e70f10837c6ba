# ============================================================================
# post_tune_range.py  tune range of each path from the stepped runs
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cometshift.measure import read_waveforms, tone_phasor
from check_op import check_run

LOW_END, HIGH_END = 2.6e-9, 6.6e-9
WINDOW = 1e-9


def phase(time, waves, name, frequency, end):
    cycles = int(WINDOW * frequency)
    start = end - cycles / frequency - 0.02e-9
    reference = tone_phasor(time, waves["vin"], frequency, start, cycles)
    return np.angle(tone_phasor(time, waves[name], frequency, start, cycles) / reference, deg=True)


def main():
    check_run(2)
    folder = Path(os.environ["SIGNOFF_DIR"])
    ranges = []
    for frequency, label in ((7e9, "7e9"), (8e9, "8e9")):
        time, waves = read_waveforms(folder / f"range_{label}.txt", ["vin", "va", "vb"])
        for path in ("a", "b"):
            low = phase(time, waves, "v" + path, frequency, LOW_END)
            high = phase(time, waves, "v" + path, frequency, HIGH_END)
            span = (high - low) % 360.0
            ranges.append(span)
            print(f"range_{path}_{label[0]}ghz_deg = {span:.3f}")
    print(f"min_deg = {min(ranges):.3f}")


if __name__ == "__main__":
    main()
