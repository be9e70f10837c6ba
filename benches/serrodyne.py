# ============================================================================
# serrodyne.py  full-period serrodyne run and its tone margin
# ============================================================================

import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

import macro
sys.path.insert(0, str(macro.ROOT))
from cometshift.measure import (read_waveforms, tone_phasor, period_spectrum, tone_margin, tone_levels,
                                handover_steps)

CARRIER = 7.5e9
OFFSET = 10e6
PERIOD = 1 / OFFSET
OCTANT = PERIOD / 8
# The staircase inverts the nine-point law
CODES = np.linspace(-0.3, 0.3, 9)
RESET_EDGE = 0.5e-9
RELEASE = 1e-9
FIRST_EDGE = 1.5e-9
STAIRCASE = 256
SPAN = 0.5e9

# Each law code starts from its own operating point, as a production test
# reads settled codes. Read in one stepped run, 0.75 ns after each edge, the
# law came out 1.7 deg short and set the worst tone (design notes 10.2).
LAW_RUN = 2.2e-9
LAW_WINDOW_END = 2.15e-9
LAW_CYCLES = 4

# Step and integration of both runs
# Gear at 8 ps damps the 7.5 GHz tone by 0.9 dB and turns it by 8 deg, and
# trapezoidal integration at 8 ps stays within 0.06 dB and 0.3 deg of gear
# at 4 ps. With reltol=1e-3 the step then stays at 8 ps.
MAX_STEP = 8e-12
OPTIONS = ".option method=trap reltol=1e-3\n"

# Octant table of the sequencer: sel_b, inv_a, inv_b
TABLE = [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 0, 0)]

# Run mode, path A selected, nothing inverted
LOGIC_LEVELS = """vlog lg0 0 0
xlogic lg0 lg0 lg0 lg0 lg0 lg0 inv_a inv_b sel_b test_en mux_sel0 mux_sel1 logic_inputs
"""


# ============================================================================
# Tune sources
# ============================================================================

def tune_sources(path, times, codes):
    """Differential tune from a 1 kohm source, common mode VCC - 1.0 V."""
    text = macro.pwl(f"vt{path}p", f"vt{path}p_s", "vcc", times, -1.0 + codes / 2)
    text += macro.pwl(f"vt{path}n", f"vt{path}n_s", "vcc", times, -1.0 - codes / 2)
    text += f"rt{path}p vt{path}p_s vt{path}_p 1k\nrt{path}n vt{path}n_s vt{path}_n 1k\n"
    return text


# ============================================================================
# Law: phase of each path against its tune, measured in this run
# ============================================================================

def measure_law(run):
    """Phase of both paths at each law code, each code from its own operating point."""
    deck = macro.deck_head("serrodyne law", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + OPTIONS + LOGIC_LEVELS
    deck += ".param code=0\n"
    for path in ("a", "b"):
        deck += (f"vt{path}p vt{path}p_s vcc {{-1.0 + code/2}}\nvt{path}n vt{path}n_s vcc {{-1.0 - code/2}}\n"
                 f"rt{path}p vt{path}p_s vt{path}_p 1k\nrt{path}n vt{path}n_s vt{path}_n 1k\n")
    deck += ".save v(rf_in_p) v(rf_in_n) v(xdut.a_p) v(xdut.a_n) v(xdut.b_p) v(xdut.b_n)\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for index, code in enumerate(CODES):
        deck += (f"alterparam code = {code:.6f}\nreset\ntran 1p {LAW_RUN:.4e} 0 {MAX_STEP:.3e}\nrusage all\n"
                 "let vin = v(rf_in_p) - v(rf_in_n)\nlet va = v(xdut.a_p) - v(xdut.a_n)\n"
                 f"let vb = v(xdut.b_p) - v(xdut.b_n)\nwrdata law_{index}.txt vin va vb\n")
    deck += ".endc\n.end\n"
    macro.run_deck(run, "law", deck, runs=len(CODES))
    phases = {"a": [], "b": []}
    start = LAW_WINDOW_END - LAW_CYCLES / CARRIER
    for index in range(len(CODES)):
        time, waves = read_waveforms(run["folder"] / f"law_{index}.txt", ["vin", "va", "vb"])
        reference = tone_phasor(time, waves["vin"], CARRIER, start, LAW_CYCLES)
        for path in phases:
            phasor = tone_phasor(time, waves["v" + path], CARRIER, start, LAW_CYCLES)
            phases[path].append(np.angle(phasor / reference, deg=True))
    return {path: np.unwrap(np.array(values), period=360) for path, values in phases.items()}


# ============================================================================
# Compressed staircase
# ============================================================================

def inverse_law(phases):
    """Tune code for a phase, through a monotone cubic of the measured law."""
    if not (np.all(np.diff(phases) > 0) or np.all(np.diff(phases) < 0)):
        raise SystemExit(f"the phase law is not monotonic: {np.round(phases, 2)}")
    dense = np.linspace(CODES[0], CODES[-1], 2001)
    curve = PchipInterpolator(CODES, phases)(dense)
    order = np.argsort(curve)
    return lambda phase: np.interp(phase, curve[order], dense[order])


def staircase(law, first_edge, delay, stop):
    """Tune codes of both paths for one sawtooth period and the settling before it.

    Each path follows the phase ramp, less 180 degrees while inverted, mapped
    into its own range and clipped there. An idle path so keeps tracking past
    its quadrant through the handover edge, then waits at the end of its range
    and drops to the start of the next quadrant when it inverts.
    """
    centre = {path: (law[path].min() + law[path].max()) / 2 for path in law}
    boundary = first_edge + delay
    start_phase = centre["a"] - 45.0
    step = PERIOD / STAIRCASE
    times = boundary + np.arange(np.ceil((RESET_EDGE - boundary) / step), np.ceil((stop - boundary) / step) + 1) * step
    octant = np.floor((times - boundary) / OCTANT).astype(int) + 1
    target = start_phase + 360.0 * (times - boundary + OCTANT) / PERIOD
    codes = {}
    for path, column in (("a", 1), ("b", 2)):
        inverted = np.array([TABLE[o % 8][column] for o in octant]) * 180.0
        wanted = target - inverted
        wanted = centre[path] + (wanted - centre[path] + 180.0) % 360.0 - 180.0
        clipped = np.clip(wanted, law[path].min(), law[path].max())
        codes[path] = inverse_law(law[path])(clipped)
    times = np.concatenate(([0.0], times))
    return times, {path: np.concatenate(([value[0]], value)) for path, value in codes.items()}


# ============================================================================
# Full-period run
# ============================================================================

def serrodyne(run, law):
    first_edge = FIRST_EDGE
    delay = 0.6e-9
    window = first_edge + 0.5e-9
    stop = window + PERIOD
    times, codes = staircase(law, first_edge, delay, stop)
    vdig = run["vdig"]
    deck = macro.deck_head("serrodyne period", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + OPTIONS
    deck += macro.sequencer(run)
    deck += "xseq clk rst_n test down inv_a inv_b sel_b test_en mux_sel0 mux_sel1 vdig 0 sequencer_io\n"
    # One clock edge falls inside reset: the co-simulated RTL ignores every
    # edge after the first when its clock starts after reset is released.
    edges = [RESET_EDGE] + [first_edge + octant * OCTANT for octant in range(int(np.ceil((stop - first_edge) / OCTANT)))]
    deck += macro.clock("vclk", "clk", vdig, edges)
    deck += f"vrst rst_n 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {vdig})\nvtest test 0 0\nvdown down 0 0\n"
    deck += tune_sources("a", times, codes["a"]) + tune_sources("b", times, codes["b"])
    deck += ".save v(rf_out_p) v(rf_out_n)\n"
    deck += f""".control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.5e} 0 {MAX_STEP:.3e}
rusage all
let vout = v(rf_out_p) - v(rf_out_n)
wrdata period.txt vout
.endc
.end
"""
    macro.run_deck(run, "period", deck)
    time, waves = read_waveforms(run["folder"] / "period.txt", ["vout"])
    frequencies, amplitudes = period_spectrum(time, waves["vout"], window, PERIOD, 64, CARRIER + SPAN)

    # Handovers: sel_b moves on the clock edges that start octants 2, 4, 6 and 0
    handovers = [first_edge + octant * OCTANT for octant in (1, 3, 5, 7)]
    steps = handover_steps(time, waves["vout"], CARRIER, handovers, 0.1e-9, 2.5e-9, 15, OFFSET)
    return frequencies, amplitudes, steps


def main():
    run = macro.corner()
    law = measure_law(run)
    for path in law:
        print(f"law_range_{path}_deg = {law[path].max() - law[path].min():.3f}")
    frequencies, amplitudes, (gains, phases) = serrodyne(run, law)
    margin, worst = tone_margin(frequencies, amplitudes, CARRIER, OFFSET, SPAN)
    print(f"tone_margin_db = {margin:.3f}")
    print(f"worst_tone_offset_mhz = {(worst - CARRIER) / 1e6:.3f}")
    names = {-3: "m3", -1: "m1", 0: "0", 2: "p2", 3: "p3", 5: "p5"}
    for order, level in tone_levels(frequencies, amplitudes, CARRIER, OFFSET, names).items():
        print(f"tone_{names[order]}_dbc = {level:.2f}")
    print(f"handover_gain_db = {np.max(np.abs(gains)):.4f}")
    print(f"handover_phase_deg = {np.max(np.abs(phases)):.3f}")


if __name__ == "__main__":
    main()
