# ============================================================================
# plots.py  datasheet curves from one sign-off run
# ============================================================================
# python3 doc/plots.py build/signoff/comet_shift doc
# Writes path_law.png, gain_states.png, serrodyne_spectrum.png and
# model_spur.png from the run folders of one `signoff run`.

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from cometshift.measure import read_waveforms, period_spectrum, tone_levels
import model as bench_model

CORNERS = ["tt", "slow_cold", "fast_hot"]
FIGURE = re.compile(r"(?m)^([\w.]+)\s*=\s*(\S+)\s*$")
SIZE = (5.0, 3.2)


def figures(log):
    if not log.is_file():
        raise SystemExit(f"{log}: missing")
    return {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}


def finish(figure, axes, folder, name, xlabel, ylabel, legend=7):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    if legend:
        axes.legend(fontsize=legend)
    save(figure, folder, name)


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(folder / name, dpi=110)
    plt.close(figure)


# ============================================================================
# Curves
# ============================================================================

def path_law(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, style in zip(CORNERS, ["-", "--", ":"]):
        place = {"folder": run / "spec/model" / corner, "vdig": 1.2}
        _, names = bench_model.law_deck({**place, "header": place["folder"] / "header.spice",
                                         "netlist": place["folder"] / "cells.spice"})
        law, _ = bench_model.read_law(place, names, range(len(bench_model.FIT_CODES)))
        for path, colour in (("a", "C0"), ("b", "C1")):
            phase = np.degrees(np.unwrap(np.angle(law["o" + path] / law["vin"])))
            axes.plot(bench_model.FIT_CODES, phase - phase[0], style, color=colour,
                      label=f"path {path.upper()}, {corner}")
    finish(figure, axes, folder, "path_law.png", "tune code (V differential)", "phase from code -0.3 V (deg)")


def gain_states(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(run / "spec/gain_flat" / corner / "post.log")
        gains = np.array([values[f"state{index}_db"] for index in range(16)])
        axes.plot(range(16), gains - gains.mean(), "o-", label=corner)
    finish(figure, axes, folder, "gain_states.png", "state (four a quadrant, A, B inverted, A inverted, B)",
           "gain from its mean (dB)")


def serrodyne_spectrum(run, folder):
    place = run / "spec/serrodyne/tt"
    time, waves = read_waveforms(place / "period.txt", ["vout"])
    start = time[-1] - 100e-9
    frequencies, amplitudes = period_spectrum(time, waves["vout"], start, 100e-9, 64, 8e9)
    orders = range(-20, 21)
    levels = tone_levels(frequencies, amplitudes, 7.5e9, 10e6, orders)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines([10 * order for order in orders], -80, [levels[order] for order in orders])
    axes.set_ylim(-80, 5)
    axes.set_xlabel("offset from 7.5 GHz (MHz)")
    axes.set_ylabel("tone (dBc)")
    axes.set_title("+10 MHz shift at tt, transistors, one period", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, folder, "serrodyne_spectrum.png")


def model_spur(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = figures(run / "spec/model" / corner / "command.log")
        for sign, marker in (("p", "o"), ("m", "s")):
            offsets = [value for value in bench_model.OFFSETS]
            levels = [values[f"spur_{sign}{offset / 1e3:g}k_dbc"] for offset in offsets]
            axes.semilogx(offsets, levels, marker + "-", label=f"{corner}, {'+' if sign == 'p' else '-'}")
    axes.axhline(-33, color="k", linewidth=0.8)
    axes.set_xlabel("offset magnitude (Hz)")
    axes.set_ylabel("worst spur (dBc)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, folder, "model_spur.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER OUTPUT_FOLDER")
    run, folder = Path(sys.argv[1]), Path(sys.argv[2])
    path_law(run, folder)
    gain_states(run, folder)
    serrodyne_spectrum(run, folder)
    model_spur(run, folder)


if __name__ == "__main__":
    main()
