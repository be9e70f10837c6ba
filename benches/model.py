# ============================================================================
# model.py  error-and-noise model from block runs at one corner
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

import limiter
import macro
sys.path.insert(0, str(macro.ROOT))
from cometshift.measure import read_waveforms, tone_levels, tone_phasor, wrap_degrees
from cometshift.model import (EFFECTS, Calibration, Handover, Limiter, Macro, PathModel, Rest, calibrated_miss,
                              device_noise, emitter_resistance, envelope_spectrum, fit_node_current, fit_section,
                              fit_step_settling, handover_share, node_current, noise_floor_dbc, noise_groups,
                              output_law, path_law, serrodyne_period, thermal_voltage, worst_spur)
from cometshift.table import CANDIDATES, ENTRIES, calibration_table_error

CARRIER = 7.5e9

# Fit codes, which are also the production test's calibration codes, and
# the codes between them for the separate path sweep
FIT_CODES = np.linspace(-0.3, 0.3, 9)
CHECK_CODES = 0.5 * (FIT_CODES[1:] + FIT_CODES[:-1])
LAW_CODES = np.concatenate((FIT_CODES, CHECK_CODES))

# Law runs: every code starts from its own operating point in octant 0 and
# is read over four cycles ending 2.15 ns after the RF source starts. Read
# 0.8 ns after each edge of one stepped run, the law lagged the settled one
# by up to 2.4 deg at the top of the range (design notes 14.8).
LAW_RUN = 2.2e-9
LAW_WINDOW_END = 2.15e-9
WINDOW_CYCLES = 4
EDGE = 1e-9
LOGIC_EDGE = 0.1e-9

# Route states: octants 1, 2, 5 and 6 select A straight, B inverted, A
# inverted and B straight. Each starts from its own operating point at
# code 0 and is read as the law codes are, so a slow quad control cannot
# leave a state unsettled.
ROUTE_OCTANTS = [1, 2, 5, 6]
OCTANTS = [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 0, 0)]

# Edge run: octant 1 from the operating point at code 0, the handover to
# octant 2 once the carrier has settled, then a 0.3 V step from code 0 to
# the first fit code. The combiner output is read every carrier cycle
# through the handover, against the settled route states. The step's tail
# was gone by 5.5 ns in a 12.5 ns hold at tt, and its readings start at
# the end of the edge.
HANDOVER_EDGE = 2.2e-9
HANDOVER_HOLD = 20e-9
FIRST_HOLD = 6.4e-9
SETTLE_TIMES = np.array([1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5]) * 1e-9
SETTLE_CYCLES = 2
SHARE_CYCLES = 1
# The serrodyne bench puts the staircase's octant boundary 0.6 ns after the
# clock edge. The model puts it 0.6 ns after the sel_b edge at the pin,
# which leaves out the sequencer's own clock-to-output delay.
LOGIC_LEAD = 0.6e-9

# Emitter resistance of an emitter node: four Nx = 2 quad units conduct, each
# 7.13 ohm x 4 / Nx in the kit's card, scaled by the corner's vbic_re
QUAD_RE = 7.13 * 4 / 2
QUAD_UNITS = 4
HBT_CORNERS = re.compile(r"cornerHBT\.lib\s+(\w+)")

# Serrodyne model
OFFSETS = [5.5e3, 55e3, 550e3, 2.5e6, 5e6, 10e6]
STAIRCASE = 256
INPUT_LEVELS_DBM = [-3, 0, 3]
NOISE = re.compile(r"(?m)^onoise_spectrum\s*=\s*(\S+)")
DEVICE_NOISE = re.compile(r"(?m)^onoise_(\S+)\s*=\s*(\S+)")
LEVEL_RUN = 2.2e-9

# Trapezoidal at 8 ps, as the serrodyne bench
MAX_STEP = 8e-12
OPTIONS = ".option method=trap reltol=1e-3\n"

# The static-state benches' wiring: the deck supplies td_p, td_n, inva_s,
# invb_s and selb_s
TUNE_WIRING = f'.include "{macro.ROOT}/benches/lib/state_io.sp"\n'


# ============================================================================
# Probes
# ============================================================================

def quad_current(path, section):
    """Sum of the big-quad units on one emitter node: that node's current."""
    units = [f"xq1{half}{unit}" for half in "ab" for unit in range(1, 5)]
    return " + ".join(f"@q.xdut.xp{path}.xs{section}.{unit}.qnpn13g2[ic]" for unit in units)


def differential(name, plus, minus):
    return f"let {name} = v({plus}) - v({minus})\n"


# ============================================================================
# Decks
# ============================================================================

def stepped_sources(times, codes, logic):
    """Tune and logic sources over (time, code) and (time, state) points."""
    text = macro.pwl("vtdp", "td_p", "vtac", times, np.array(codes) / 2)
    text += macro.pwl("vtdn", "td_n", "vtac", times, -np.array(codes) / 2)
    logic_times, states = logic
    for column, name, node in ((0, "vselb", "selb_s"), (1, "vinva", "inva_s"), (2, "vinvb", "invb_s")):
        text += macro.pwl(name, node, "0", logic_times, [state[column] * 1.0 for state in states]).replace(
            "pwl(", "pwl(").rstrip("\n") + "\n"
    return text


def fit_nodes():
    nodes = ["rf_in_p", "rf_in_n", "rf_out_p", "rf_out_n", "xdut.comb_p", "xdut.comb_n",
             "xdut.i_p", "xdut.i_n", "xdut.q_p", "xdut.q_n"]
    for path in "ab":
        nodes += [f"xdut.xp{path}.{node}{side}" for node in ("s1_", "k1_", "s2_") for side in "pn"]
        nodes += [f"xdut.{path}_p", f"xdut.{path}_n"]
    return nodes


def fit_vectors():
    """ngspice lines of the fit's differential voltages and node currents, and their names."""
    text = differential("vin", "rf_in_p", "rf_in_n") + differential("vout", "rf_out_p", "rf_out_n")
    text += differential("comb", "xdut.comb_p", "xdut.comb_n")
    text += differential("via", "xdut.i_p", "xdut.i_n") + differential("vib", "xdut.q_p", "xdut.q_n")
    names = ["vin", "vout", "comb", "via", "vib"]
    for path in "ab":
        for node in ("s1", "k1", "s2"):
            text += differential(f"{node}{path}", f"xdut.xp{path}.{node}_p", f"xdut.xp{path}.{node}_n")
            names.append(f"{node}{path}")
        text += differential(f"o{path}", f"xdut.{path}_p", f"xdut.{path}_n")
        names.append(f"o{path}")
        for section in (1, 2):
            text += f"let n{section}{path} = {quad_current(path, section)}\n"
            names.append(f"n{section}{path}")
    return text, names


def save_lines():
    probes = [quad_current(path, section) for path in "ab" for section in (1, 2)]
    return (".save " + " ".join(f"v({node})" for node in fit_nodes()) + "\n"
            + ".save " + " ".join(probe.replace(" + ", " ") for probe in probes) + "\n")


def logic_sources(levels):
    """Switch-state sources held at sel_b, inv_a and inv_b levels given as parameter names or values."""
    return "".join(f"{name} {node} 0 {{{level}}}\n"
                   for name, node, level in zip(("vselb", "vinva", "vinvb"), ("selb_s", "inva_s", "invb_s"), levels))


def state_deck(run):
    """The four route states at code 0, each from its own operating point."""
    deck = macro.deck_head("model route states", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + OPTIONS + TUNE_WIRING
    deck += "vtdp td_p vtac 0\nvtdn td_n vtac 0\n"
    deck += ".param selb=0 inva=0 invb=0\n" + logic_sources(("selb", "inva", "invb"))
    deck += save_lines()
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
    vectors, names = fit_vectors()
    for octant in ROUTE_OCTANTS:
        for name, value in zip(("selb", "inva", "invb"), OCTANTS[octant]):
            deck += f"alterparam {name} = {value * run['vdig']:.4f}\n"
        deck += f"reset\ntran 1p {LAW_RUN:.4e} 0 {MAX_STEP:.3e}\nrusage all\n"
        deck += vectors + f"wrdata state_{octant}.txt {' '.join(names)}\n"
    deck += ".endc\n.end\n"
    return deck


def edge_deck(run):
    """The handover from octant 1 to octant 2 at code 0, then the 0.3 V tune step and its tail."""
    vdig = run["vdig"]
    step_start = HANDOVER_EDGE + HANDOVER_HOLD
    stop = step_start + FIRST_HOLD
    # The sources run on past the end: with their last points on it the
    # step collapsed there
    end = stop + 1e-9
    times, codes = [0.0, step_start, step_start + EDGE, end], [0.0, 0.0, FIT_CODES[0], FIT_CODES[0]]
    logic_times = [0.0, HANDOVER_EDGE, HANDOVER_EDGE + LOGIC_EDGE, end]
    states = [tuple(value * vdig for value in OCTANTS[octant]) for octant in (1, 1, 2, 2)]

    deck = macro.deck_head("model handover and step run", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + OPTIONS + TUNE_WIRING
    deck += stepped_sources(times, codes, (logic_times, states))
    deck += save_lines()
    # Fifteen digits: at a tune edge the step can shrink below what ten
    # digits of time can tell apart
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
    deck += f"tran 1p {stop:.5e} 0 {MAX_STEP:.3e}\nrusage all\n"
    vectors, names = fit_vectors()
    deck += vectors + f"wrdata edge.txt {' '.join(names)}\n.endc\n.end\n"
    cycle = SHARE_CYCLES / CARRIER
    share_windows = list(np.arange(HANDOVER_EDGE - 0.5e-9, stop - cycle - 0.05e-9, cycle))
    return deck, names, (share_windows, list(step_start + SETTLE_TIMES))


def law_deck(run):
    """Both paths at the fit codes, then at the codes between them, each from its own operating point."""
    deck = macro.deck_head("model law runs", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + OPTIONS + TUNE_WIRING
    deck += ".param code=0\nvtdp td_p vtac {code/2}\nvtdn td_n vtac {-code/2}\n"
    deck += "vselb selb_s 0 0\nvinva inva_s 0 0\nvinvb invb_s 0 0\n"
    deck += save_lines()
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"
    vectors, names = fit_vectors()
    for index, code in enumerate(LAW_CODES):
        deck += f"alterparam code = {code:.6f}\nreset\ntran 1p {LAW_RUN:.4e} 0 {MAX_STEP:.3e}\nrusage all\n"
        deck += vectors + f"wrdata law_{index}.txt {' '.join(names)}\n"
    deck += ".endc\n.end\n"
    return deck, names


def noise_deck(run):
    """Noise at the limiter's input at the carrier, and the tune path's bandwidth, from the operating point at code 0."""
    deck = macro.deck_head("model noise and tune bandwidth", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + TUNE_WIRING
    deck += "vtdp td_p vtac dc 0 ac 0.5\nvtdn td_n vtac dc 0 ac 0.5 180\n"
    deck += "vselb selb_s 0 0\nvinva inva_s 0 0\nvinvb invb_s 0 0\n"
    # The injected current is read across the V-to-I's emitter resistor
    deck += f""".control
alter vrfp acmag=1
noise v(xdut.comb_p, xdut.comb_n) vrfp lin 1 {CARRIER:.4e} {CARRIER:.4e} 1
print all > devices.txt
print onoise_spectrum
ac dec 20 1e7 1e11
let injected = xdut.xpa.xv1.eia - xdut.xpa.xv1.tail
wrdata tune_ac.txt mag(injected)
.endc
.end
"""
    return deck


def level_deck(run):
    """The combiner's carrier at each input level, code 0 in octant 0, each from its own operating point."""
    deck = macro.deck_head("model carrier at the input levels", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + OPTIONS + TUNE_WIRING
    deck += "vtdp td_p vtac 0\nvtdn td_n vtac 0\nvselb selb_s 0 0\nvinva inva_s 0 0\nvinvb invb_s 0 0\n"
    deck += ".save v(rf_in_p) v(rf_in_n) v(xdut.comb_p) v(xdut.comb_n)\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for index, level in enumerate(INPUT_LEVELS_DBM):
        deck += (f"alterparam arf = {0.894 * 10 ** (level / 20):.6f}\nreset\n"
                 f"tran 1p {LEVEL_RUN:.4e} 0 {MAX_STEP:.3e}\nrusage all\n"
                 "let vin = v(rf_in_p) - v(rf_in_n)\nlet comb = v(xdut.comb_p) - v(xdut.comb_n)\n"
                 f"wrdata level_{index}.txt vin comb\n")
    return deck + ".endc\n.end\n"


def read_levels(run):
    """Carrier amplitude at the limiter's input at each input level."""
    start = LAW_WINDOW_END - WINDOW_CYCLES / CARRIER
    amplitudes = []
    for index in range(len(INPUT_LEVELS_DBM)):
        time, waves = read_waveforms(run["folder"] / f"level_{index}.txt", ["vin", "comb"])
        amplitudes.append(abs(tone_phasor(time, waves["comb"], CARRIER, start, WINDOW_CYCLES)))
    return np.array(amplitudes)


def read_device_noise(run, density):
    path = run["folder"] / "devices.txt"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    found = {name: float(value) for name, value in DEVICE_NOISE.findall(path.read_text()) if name != "spectrum"}
    try:
        return device_noise(found, density)
    except ValueError as error:
        raise SystemExit(f"{path}: {error}")


def kit_re_scale(header):
    """vbic_re of the HBT corner that the run's header loads."""
    found = HBT_CORNERS.findall(Path(header).read_text())
    if len(found) != 1:
        raise SystemExit(f"{header}: {len(found)} HBT corners, not one")
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib"
    section = re.search(rf"(?ims)^\.lib\s+{found[0]}\s*$(.*?)^\.endl", library.read_text())
    value = section and re.search(r"(?im)^\.param\s+vbic_re\s*=\s*(\S+)", section[1])
    if not value:
        raise SystemExit(f"vbic_re not found in {library} section {found[0]}")
    return float(value[1])


# ============================================================================
# Reading the runs
# ============================================================================

def phasors(time, waves, names, starts, cycles):
    return {name: np.array([tone_phasor(time, waves[name], CARRIER, start, cycles) for start in starts])
            for name in names}


def window_means(time, signal, starts, length):
    return np.array([signal[(time >= start) & (time <= start + length)].mean() for start in starts])


def read_law(run, names, codes):
    """Phasors and node currents over the reading window of each law run."""
    voltages = [name for name in names if not name.startswith("n")]
    start = LAW_WINDOW_END - WINDOW_CYCLES / CARRIER
    law = {name: [] for name in voltages}
    currents = {name: [] for name in names if name.startswith("n")}
    for index in codes:
        time, waves = read_waveforms(run["folder"] / f"law_{index}.txt", names)
        for name in voltages:
            law[name].append(tone_phasor(time, waves[name], CARRIER, start, WINDOW_CYCLES))
        for name in currents:
            currents[name].append(window_means(time, waves[name], [start], WINDOW_CYCLES / CARRIER)[0])
    return ({name: np.array(values) for name, values in law.items()},
            {name: np.array(values) for name, values in currents.items()})


def read_states(run, names):
    """Phasors of each route state over the law runs' reading window."""
    start = LAW_WINDOW_END - WINDOW_CYCLES / CARRIER
    states = {name: [] for name in ("vin", "vout", "comb", "oa", "ob")}
    for octant in ROUTE_OCTANTS:
        time, waves = read_waveforms(run["folder"] / f"state_{octant}.txt", names)
        for name in states:
            states[name].append(tone_phasor(time, waves[name], CARRIER, start, WINDOW_CYCLES))
    return {name: np.array(values) for name, values in states.items()}


def read_edge(run, names, windows):
    time, waves = read_waveforms(run["folder"] / "edge.txt", names)
    share_windows, settle_windows = windows
    edge = phasors(time, waves, ["vin", "comb", "oa", "ob"], share_windows, SHARE_CYCLES)
    settle = phasors(time, waves, ["vin", "oa", "ob"], settle_windows, SETTLE_CYCLES)
    return edge, settle, np.array(share_windows) + 0.5 * SHARE_CYCLES / CARRIER


def read_handover(model, edge, moments):
    """Share of path B and the tail through the handover of the edge run, against the staircase's boundary."""
    outgoing = model.route[("a", 0)] * edge["oa"] / edge["vin"]
    incoming = model.route[("b", 1)] * edge["ob"] / edge["vin"]
    combined = edge["comb"] / edge["vin"]
    share = handover_share(combined, outgoing, incoming)
    # The tail is read only before the tune step, since the route moves a
    # little with the code
    tail = combined / ((1 - share) * outgoing + share * incoming)
    tail = np.where(moments < HANDOVER_EDGE + HANDOVER_HOLD, tail, 1.0)
    times = moments - (HANDOVER_EDGE + 0.5 * LOGIC_EDGE) - LOGIC_LEAD
    handover = Handover(times, share, tail)
    printed = {"handover_start_ns": 1e9 * handover.crossing(0.1),
               "handover_length_ns": 1e9 * (handover.crossing(0.9) - handover.crossing(0.1)),
               "handover_tail_deg": float(np.max(np.abs(np.angle(tail, deg=True))))}
    return handover, printed


def read_noise(run, log):
    found = NOISE.findall(log)
    if len(found) != 1:
        raise SystemExit(f"onoise_spectrum found {len(found)} times in the noise log, not once")
    rows = [line.split() for line in (run["folder"] / "tune_ac.txt").read_text().splitlines() if line.strip()]
    if len(rows) < 10 or any(len(row) != 2 for row in rows):
        raise SystemExit("tune_ac.txt does not hold two columns of the AC sweep")
    table = np.array(rows, dtype=float)
    return float(found[0]), table[:, 0], table[:, 1]


def tune_time_constant(frequencies, magnitude):
    """Time constant of a first-order lag with the tune path's -3 dB frequency."""
    reference = magnitude[0]
    below = np.nonzero(magnitude < reference / np.sqrt(2))[0]
    if below.size == 0:
        raise SystemExit("the tune path shows no -3 dB frequency below 100 GHz")
    index = below[0]
    corner = np.interp(reference / np.sqrt(2), magnitude[index:index - 2:-1], frequencies[index:index - 2:-1])
    return 1 / (2 * np.pi * corner), corner


# ============================================================================
# Model build
# ============================================================================

def build(law, currents, route, thermal, resistance):
    paths, printed = {}, {"re_node_ohm": resistance}
    for path, drive in (("a", "via"), ("b", "vib")):
        vtoi, sections, fit_phase = [], [], []
        for section, (into, out) in enumerate(((drive, "s1" + path), ("k1" + path, "s2" + path)), start=1):
            measured = law[out] / law[into]
            node = currents[f"n{section}{path}"]
            vtoi.append(fit_node_current(FIT_CODES, node, thermal))
            sections.append(fit_section(node, measured, thermal, resistance))
            fitted = sections[-1]
            printed[f"c_node_{path}{section}_ff"] = 1e15 * fitted.capacitance
            printed[f"effective_ratio_{path}{section}"] = fitted.ratio
            printed[f"vtoi_tail_{path}{section}_ma"] = 1e3 * vtoi[-1][1]
            printed[f"vtoi_offset_{path}{section}_mv"] = 1e3 * vtoi[-1][3]
            printed[f"vtoi_floor_{path}{section}_ua"] = 1e6 * float(node_current(FIT_CODES[0], *vtoi[-1], thermal)[0] - vtoi[-1][0])
            modelled = node_current(FIT_CODES, *vtoi[-1], thermal)
            printed[f"vtoi_error_{path}{section}_ua"] = 1e6 * float(np.max(np.abs(modelled - node)))
            error = fitted.response(node) / measured
            printed[f"section_rms_{path}{section}_deg"] = float(np.sqrt(np.mean(np.angle(error, deg=True) ** 2)))
        # Filter, followers and couplings: code-independent, from the same run
        rest = (law[drive] / law["vin"]) * (law["k1" + path] / law["s1" + path]) * (law["o" + path] / law["s2" + path])
        model = PathModel(vtoi, sections, Rest(FIT_CODES, rest), thermal)
        measured_path = law["o" + path] / law["vin"]
        error = wrap_degrees(np.angle(model.response(FIT_CODES) / measured_path, deg=True))
        printed[f"fit_rms_{path}_deg"] = float(np.sqrt(np.mean(error ** 2)))
        paths[path] = model

    # Route states, in the order of ROUTE_OCTANTS
    select = {octant: index for index, octant in enumerate(ROUTE_OCTANTS)}
    nodes = {"a": route["oa"], "b": route["ob"]}
    inversion = {"a": nodes["a"][select[5]] / nodes["a"][select[1]],
                 "b": nodes["b"][select[2]] / nodes["b"][select[6]]}
    # The route divides the combiner output by the path output, which
    # already holds the inversion
    routes = {("a", 0): route["comb"][select[1]] / nodes["a"][select[1]],
              ("b", 1): route["comb"][select[2]] / nodes["b"][select[2]],
              ("a", 1): route["comb"][select[5]] / nodes["a"][select[5]],
              ("b", 0): route["comb"][select[6]] / nodes["b"][select[6]]}
    for path in "ab":
        printed[f"inversion_{path}_db"] = 20 * np.log10(abs(inversion[path]))
        printed[f"inversion_{path}_deg"] = float(wrap_degrees(np.angle(inversion[path], deg=True) - 180))
    return Macro(paths, inversion, routes), printed


def law_residual(model, law):
    """Each path's transistor law over its model law at the fit and check codes, interpolated between."""
    order = np.argsort(LAW_CODES)
    residual, printed = {}, {}
    for path in "ab":
        measured = law["o" + path] / law["vin"]
        ratio = measured / model.paths[path].response(LAW_CODES)
        residual[path] = Rest(LAW_CODES[order], ratio[order])

        # A monotone cubic through the nine transistor codes against the
        # transistor law at the codes between them
        phases = np.degrees(np.unwrap(np.angle(measured[order])))
        printed[f"calibrated_law_max_{path}_deg"] = calibrated_miss(LAW_CODES[order], phases, FIT_CODES)
    return residual, printed


def limiter_curve(run, law):
    """The limiter block's complex gain against its input amplitude, which must cover every law code."""
    amplitudes, outputs, _ = limiter.curve(run, 0)
    curve = Limiter(amplitudes, outputs / amplitudes)
    levels = np.abs(law["comb"])
    if not curve.covers(levels):
        raise SystemExit(f"combiner output {levels.min() * 1e3:.2f} to {levels.max() * 1e3:.2f} mV lies outside "
                         f"the limiter sweep ({amplitudes.min() * 1e3:.2f} to {amplitudes.max() * 1e3:.2f} mV)")
    return curve, {"comb_min_mv": 1e3 * levels.min(), "comb_max_mv": 1e3 * levels.max()}


def check_rms(run, model, names):
    """Phase error of each path's model against the separate sweep (deg rms), and the gain error (dB rms)."""
    values, _ = read_law(run, names, range(len(FIT_CODES), len(LAW_CODES)))
    phases, gains = {}, {}
    for path in "ab":
        ratio = model.paths[path].response(CHECK_CODES) / (values["o" + path] / values["vin"])
        phases[path] = wrap_degrees(np.angle(ratio, deg=True))
        gains[path] = 20 * np.log10(np.abs(ratio))
    return phases, gains


def handover_jumps(model, calibration):
    """Gain and phase of the incoming path over the outgoing one at each handover, counting up."""
    gains, phases = [], []
    centre = calibration.centre(("a", 0))
    for boundary in (2, 4, 6, 8):
        phase = centre - 45.0 + 45.0 * boundary
        before, after = OCTANTS[(boundary - 1) % 8], OCTANTS[boundary % 8]
        values = []
        for state in (before, after):
            path = "b" if state[0] else "a"
            inverted = state[2] if path == "b" else state[1]
            code = float(calibration.code((path, inverted), phase))
            values.append(complex(np.ravel(model.output(path, inverted, code))[0]))
        gains.append(20 * np.log10(abs(values[1] / values[0])))
        phases.append(float(wrap_degrees(np.angle(values[1] / values[0], deg=True))))
    return np.array(gains), np.array(phases)


# ============================================================================
# Main
# ============================================================================

def main():
    run = macro.corner()
    deck, names, windows = edge_deck(run)
    macro.run_deck(run, "edge", deck)
    macro.run_deck(run, "states", state_deck(run), runs=len(ROUTE_OCTANTS))
    deck, _ = law_deck(run)
    macro.run_deck(run, "law", deck, runs=len(LAW_CODES))
    macro.run_deck(run, "limiter", limiter.deck(run, offsets=(0,)), runs=len(limiter.SOURCES))
    noise_log = macro.run_deck(run, "noise", noise_deck(run), runs=0)
    macro.run_deck(run, "levels", level_deck(run), runs=len(INPUT_LEVELS_DBM))
    celsius = float(os.environ["SIGNOFF_TEMP"])
    report(run, names, windows, noise_log, celsius)


def report(run, names, windows, noise_log, celsius):
    law, currents = read_law(run, names, range(len(FIT_CODES)))
    route = read_states(run, names)
    edge, settle, moments = read_edge(run, names, windows)
    resistance = emitter_resistance(QUAD_RE, kit_re_scale(run["header"]), celsius, units=QUAD_UNITS)
    model, printed = build(law, currents, route, thermal_voltage(celsius), resistance)
    every_law, _ = read_law(run, names, range(len(LAW_CODES)))
    model.residual, found = law_residual(model, every_law)
    printed.update(found)
    model.limiter, found = limiter_curve(run, {"comb": np.concatenate((every_law["comb"], route["comb"]))})
    model.drive = float(np.abs(route["vin"][0]))
    printed.update(found)
    handover, found = read_handover(model, edge, moments)
    printed.update(found)
    model.settling = {}
    for path in "ab":
        model.settling[path] = fit_step_settling(SETTLE_TIMES, settle["o" + path] / settle["vin"], FIT_CODES[0])
        first = model.settling[path].per_volt[0] * FIT_CODES[0]
        printed[f"settling_phase_{path}_deg"] = float(np.degrees(first.imag))
        printed[f"settling_gain_{path}_db"] = float(20 * first.real / np.log(10))
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")

    phases, gains = check_rms(run, model, names)
    every = np.concatenate(list(phases.values()))
    for path in "ab":
        print(f"phase_rms_{path}_deg = {np.sqrt(np.mean(phases[path] ** 2)):.4f}")
    print(f"phase_rms_deg = {np.sqrt(np.mean(every ** 2)):.4f}")
    print(f"phase_max_deg = {np.max(np.abs(every)):.4f}")
    print(f"gain_rms_db = {np.sqrt(np.mean(np.concatenate(list(gains.values())) ** 2)):.4f}")

    density, frequencies, magnitude = read_noise(run, noise_log)
    settling, corner = tune_time_constant(frequencies, magnitude)
    print(f"tune_bandwidth_ghz = {corner / 1e9:.3f}")

    production = Calibration(output_law(model), FIT_CODES)
    worst, worst_offset, worst_tone = -np.inf, None, None
    for offset in OFFSETS + [-value for value in OFFSETS]:
        _, output = serrodyne_period(model, production, offset, STAIRCASE, handover=handover, settling=settling)
        level, tone = worst_spur(output, offset)
        print(f"spur_{'p' if offset > 0 else 'm'}{abs(offset) / 1e3:g}k_dbc = {level:.2f}")
        if level > worst:
            worst, worst_offset, worst_tone = level, offset, tone
    print(f"worst_spur_dbc = {worst:.3f}")
    print(f"worst_spur_offset_mhz = {worst_offset / 1e6:.4f}")
    print(f"worst_spur_tone_mhz = {worst_tone / 1e6:.4f}")

    # Share of each effect: its level alone at the worst case
    for effect in EFFECTS:
        _, output = serrodyne_period(model, production, worst_offset, STAIRCASE, handover=handover,
                                     settling=settling, effects=(effect,))
        level, _ = worst_spur(output, worst_offset)
        print(f"share_{effect}_dbc = {level:.2f}")
    _, output = serrodyne_period(model, production, worst_offset, STAIRCASE, effects=())
    print(f"share_staircase_dbc = {worst_spur(output, worst_offset)[0]:.2f}")

    gains, phases = handover_jumps(model, production)
    print(f"handover_gain_db = {np.max(np.abs(gains)):.4f}")
    print(f"handover_phase_deg = {np.max(np.abs(phases)):.4f}")

    # Calibration table of the tune logic, from the staircase's origin
    origin = production.centre(("a", 0)) - 45.0
    tables = {entries: calibration_table_error(production, entries, origin) for entries in CANDIDATES}
    for entries, error in tables.items():
        print(f"table_added_{entries}_deg = {error.added:.4f}")
    print(f"table_entries = {ENTRIES}")
    print(f"table_added_error_deg = {tables[ENTRIES].added:.4f}")
    print(f"table_rounding_error_deg = {tables[ENTRIES].rounding:.4f}")
    print(f"table_output_error_deg = {tables[ENTRIES].output:.4f}")

    # The serrodyne bench's conditions: +10 MHz, the nine-point law at the
    # path outputs, the inversion taken as 180 degrees
    bench = Calibration(path_law(model), FIT_CODES)
    _, output = serrodyne_period(model, bench, 10e6, STAIRCASE, handover=handover, settling=settling)
    level, tone = worst_spur(output, 10e6)
    print(f"tone_margin_db = {-level:.3f}")
    print(f"worst_tone_mhz = {tone / 1e6:.3f}")
    frequencies, amplitudes = envelope_spectrum(output, 10e6)
    names = {-3: "m3", -1: "m1", 0: "0", 2: "p2", 3: "p3", 5: "p5"}
    for order, value in tone_levels(frequencies, amplitudes, 7.5e9, 10e6, names).items():
        print(f"tone_{names[order]}_dbc = {value:.2f}")
    gains, phases = handover_jumps(model, bench)
    print(f"bench_handover_gain_db = {np.max(np.abs(gains)):.4f}")
    print(f"bench_handover_phase_deg = {np.max(np.abs(phases)):.4f}")

    # Noise floor estimate
    # At the limiter's input, against the combiner's carrier read at each
    # input level. The limiter removes the amplitude half of that noise,
    # so the phase half is printed.
    carriers = read_levels(run)
    totals = read_device_noise(run, density)
    print(f"noise_nv_rthz = {1e9 * density:.3f}")
    for level, carrier in zip(INPUT_LEVELS_DBM, carriers):
        tag = f"{'m' if level < 0 else 'p'}{abs(level)}dbm"
        print(f"carrier_{tag}_mv = {1e3 * carrier:.3f}")
        floor = noise_floor_dbc(density, carrier) - 10 * np.log10(2)
        print(f"noise_floor_{tag}_dbc_hz = {floor:.2f}")
    for name, value in sorted(totals.items(), key=lambda item: -item[1])[:8]:
        print(f"# noise device {name} {1e9 * value:.2f} nV/rtHz {100 * value ** 2 / density ** 2:.1f} %")
    for name, share in list(noise_groups(totals).items())[:8]:
        print(f"# noise block {name} {100 * share:.1f} %")

if __name__ == "__main__":
    main()
