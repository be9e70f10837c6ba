# ============================================================================
# states.py  eight stepped tune states through the sequencer
# ============================================================================

import re
import sys

import numpy as np

import macro
sys.path.insert(0, str(macro.ROOT))
from cometshift.measure import read_waveforms, tone_phasor, phase_advances, turns
from cometshift.netlist import NetlistError, hbt_nodes

CARRIER = 7.5e9
RESET_EDGE = 0.5e-9
RELEASE = 1e-9
FIRST_EDGE = 2e-9
CLOCK = 3e-9
WINDOW = 1e-9
EDGE = 1e-9
CODE = 0.12

# Quad control lines, read 2 ns after each edge of their register output
QUAD_LINES = {"inv_a": "inva", "inv_b": "invb", "sel_b": "selb"}
LEVEL_DELAY = 2e-9

# Trapezoidal integration at 8 ps, as in the serrodyne bench: within 0.02 deg
# and 0.01 mV of gear at 4 ps on this bench, with a third of the steps.
TRAPEZOIDAL = ".option method=trap reltol=1e-3\n"

# Octant table of the sequencer: sel_b, inv_a, inv_b
TABLE = [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0), (1, 1, 0), (1, 0, 0)]


# ============================================================================
# Deck
# ============================================================================

def tune_codes():
    """Fixed codes: the active path sits at -CODE in the first octant of its
    quadrant and +CODE in the second, an idle path waits at -CODE."""
    codes = {"a": [], "b": []}
    for octant in range(8):
        selected = "b" if TABLE[octant][0] else "a"
        half = octant % 2
        for path in codes:
            codes[path].append(CODE if (path == selected and half) else -CODE)
    return codes


def staircase(codes):
    times, values = [0.0], [codes[0]]
    for step in range(1, 9):
        edge = FIRST_EDGE + (step - 1) * CLOCK
        times += [edge, edge + EDGE]
        values += [values[-1], codes[step % 8]]
    times.append(FIRST_EDGE + 8 * CLOCK)
    values.append(values[-1])
    return np.array(times), np.array(values)


def logic_edges(time, logic, threshold):
    """Times at which a logic waveform crosses its threshold."""
    above = logic > threshold
    found = np.nonzero(above[1:] != above[:-1])[0]
    return [time[i] + (threshold - logic[i]) * (time[i + 1] - time[i]) / (logic[i + 1] - logic[i])
            for i in found]


def quad_levels(time, waves, vdig, stop):
    """Worst error of the quad control swing magnitude, and of the asserted
    line's level, LEVEL_DELAY after each logic edge, both against the
    operating point at t = 0."""
    level_error, asserted_error = 0.0, 0.0
    for logic, line in QUAD_LINES.items():
        plus, minus = waves[f"{line}_p"], waves[f"{line}_n"]
        settled_swing = abs(plus[0] - minus[0])
        settled_high = max(plus[0], minus[0])
        edges = logic_edges(time, waves[f"{line}_logic"], vdig / 2)
        if len(edges) < 2:
            raise SystemExit(f"{logic} switched {len(edges)} times in eight octants")
        for edge in edges:
            when = edge + LEVEL_DELAY
            if when > stop:
                raise SystemExit(f"{logic} edge at {edge * 1e9:.3f} ns leaves no {LEVEL_DELAY * 1e9:g} ns before the end")
            plus_level, minus_level = np.interp(when, time, plus), np.interp(when, time, minus)
            level_error = max(level_error, abs(abs(plus_level - minus_level) - settled_swing))
            asserted_error = max(asserted_error, abs(max(plus_level, minus_level) - settled_high))
    return level_error, asserted_error


def main():
    run = macro.corner()
    vdig = run["vdig"]
    top_ports = ("rf_in_p rf_in_n rf_out_p rf_out_n vta_p vta_n vtb_p vtb_n iref dc_test "
                 "inv_a inv_b sel_b test_en mux_sel0 mux_sel1 vcc vdig 0").split()
    texts = [run["netlist"].read_text()] + [path.read_text() for path in macro.other_cells(run["netlist"])]
    texts += [(macro.ROOT / f"design/{name}.sp").read_text() for name in ("path", "comet_shift")]
    try:
        devices = hbt_nodes(texts, ports=top_ports)
    except NetlistError as error:
        raise SystemExit(f"netlist walk: {error}")

    # Dummy units of the drawn section have collector and emitter tied
    devices = [device for device in devices if device[1] != device[2]]
    if len(devices) < 50:
        raise SystemExit(f"found only {len(devices)} npn13G2 devices under the macro")

    codes = tune_codes()
    stop = FIRST_EDGE + 8 * CLOCK
    deck = macro.deck_head("states", run)
    deck += f".param arf=0.894 frf={CARRIER}\n" + TRAPEZOIDAL + macro.sequencer(run)
    deck += "xseq clk rst_n test down inv_a inv_b sel_b test_en mux_sel0 mux_sel1 vdig 0 sequencer_io\n"
    # One clock edge falls inside reset: the co-simulated RTL ignores every
    # edge after the first when its clock starts after reset is released.
    edges = [RESET_EDGE] + [FIRST_EDGE + step * CLOCK for step in range(8)]
    deck += macro.clock("vclk", "clk", vdig, edges)
    deck += f"vrst rst_n 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 0.1e-9:.4e} {vdig})\nvtest test 0 0\nvdown down 0 0\n"
    for path in ("a", "b"):
        times, values = staircase(codes[path])
        deck += macro.pwl(f"vt{path}p", f"vt{path}p_s", "vcc", times, -1.0 + values / 2)
        deck += macro.pwl(f"vt{path}n", f"vt{path}n_s", "vcc", times, -1.0 - values / 2)
        deck += f"rt{path}p vt{path}p_s vt{path}_p 1k\nrt{path}n vt{path}n_s vt{path}_n 1k\n"
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter)} - {"0"})
    deck += ".save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n) v(clk) "
    deck += " ".join(f"v({logic}) v(xdut.{line}_p) v(xdut.{line}_n)" for logic, line in QUAD_LINES.items()) + " "
    deck += " ".join(f"v({node})" for node in nodes) + "\n"
    measures = []
    for index, (_, collector, emitter) in enumerate(devices):
        emitter_voltage = "0" if emitter == "0" else f"v({emitter})"
        measures.append(f"let vce{index} = v({collector}) - {emitter_voltage}\n"
                        f"meas tran vcemax{index} max vce{index} from=0 to={stop:.4e}")
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n"
    deck += f"tran 1p {stop:.4e} 0 8p\nrusage all\n"
    deck += "let vin = v(rf_in_p) - v(rf_in_n)\nlet vout = v(rf_out_p) - v(rf_out_n)\n"
    deck += "let vsel = v(xdut.selb_p) - v(xdut.selb_n)\n"
    for logic, line in QUAD_LINES.items():
        deck += f"let {line}_logic = v({logic})\nlet {line}_p = v(xdut.{line}_p)\nlet {line}_n = v(xdut.{line}_n)\n"
    deck += "wrdata states.txt vin vout vsel clk " + " ".join(f"{line}_logic {line}_p {line}_n" for line in QUAD_LINES.values()) + "\n"
    deck += "\n".join(measures) + "\n.endc\n.end\n"
    log = macro.run_deck(run, "states", deck)

    values = [float(value) for value in re.findall(r"(?m)^vcemax\d+\s*=\s*(\S+)", log)]
    if len(values) != len(devices):
        raise SystemExit(f"read {len(values)} VCE maxima for {len(devices)} devices")

    names = [f"{line}_{part}" for line in QUAD_LINES.values() for part in ("logic", "p", "n")]
    time, waves = read_waveforms(run["folder"] / "states.txt", ["vin", "vout", "vsel", "clk"] + names)
    cycles = int(WINDOW * CARRIER)
    phases = []
    for step in range(1, 9):
        end = FIRST_EDGE + step * CLOCK - 0.2e-9
        start = end - cycles / CARRIER
        ratio = tone_phasor(time, waves["vout"], CARRIER, start, cycles) / \
            tone_phasor(time, waves["vin"], CARRIER, start, cycles)
        phases.append(np.angle(ratio, deg=True))
        print(f"phase_{step % 8}_deg = {phases[-1]:.3f}")
    advances = phase_advances(phases)

    # sel_b edge: octant 2 starts at the second clock edge
    edge = FIRST_EDGE + CLOCK
    mask = (time > edge) & (time < edge + CLOCK)
    crossing = time[mask][np.argmax(waves["vsel"][mask] > 0)]
    if not np.any(waves["vsel"][mask] > 0):
        raise SystemExit("sel_b never switched after its clock edge")

    print(f"min_advance_deg = {min(advances):.3f}")
    print(f"turns = {turns(advances):.4f}")
    print(f"vce_max_v = {max(values):.4f}")
    print(f"sel_b_edge_ns = {(crossing - edge) * 1e9:.4f}")

    level_error, asserted_error = quad_levels(time, waves, vdig, stop)
    print(f"quad_level_error_mv = {level_error * 1e3:.2f}")
    print(f"quad_asserted_error_mv = {asserted_error * 1e3:.2f}")


if __name__ == "__main__":
    main()
