# ============================================================================
# handover.py  output envelope across one sel_b handover
# ============================================================================

import os
import sys

import numpy as np

import macro
sys.path.insert(0, str(macro.ROOT))
from cometshift.measure import handover_error, quadrant_spur, read_waveforms, tone_phasor

CARRIER = 7.5e9
CYCLE = 1 / CARRIER

# Octant 1 to octant 2: path A straight hands over to path B inverted. The
# codes put both paths near the same phase, path A at the top of its
# quadrant and path B at the bottom of its own.
CODE_A = 0.15
CODE_B = -0.15
SWITCH = 2.2e-9
STOP = 7.0e-9
# Envelope read over single cycles every quarter cycle, from the end of
# the carrier's rise to the end of the run
FIRST = 1.4e-9
SETTLED = 1.0e-9
# A quadrant at the largest offset, 10 MHz
QUADRANT = 25e-9


def deck(run):
    vdig = run["vdig"]
    text = macro.deck_head("handover", run)
    text += f".param arf=0.894 frf={CARRIER}\n.option method=trap reltol=1e-3\n"
    text += "vtac vtac vcc -1.0\n"
    for path, code in (("a", CODE_A), ("b", CODE_B)):
        text += (f"vt{path}p t{path}_p vtac {code / 2}\nvt{path}n t{path}_n vtac {-code / 2}\n"
                 f"rt{path}p t{path}_p vt{path}_p 1k\nrt{path}n t{path}_n vt{path}_n 1k\n")
    text += ("vten ten_s 0 0\nvinva inva_s 0 0\n"
             f"vinvb invb_s 0 {vdig}\n"
             f"vselb selb_s 0 pwl(0 0 {SWITCH:.4e} 0 {SWITCH + 0.1e-9:.4e} {vdig})\n"
             "xlogic inva_s invb_s selb_s ten_s ten_s ten_s\n"
             "+ inv_a inv_b sel_b test_en mux_sel0 mux_sel1 logic_inputs\n")
    text += ".save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n) v(xdut.comb_p) v(xdut.comb_n) v(xdut.selb_p) v(xdut.selb_n)\n"
    text += (".control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran 1p {STOP:.4e} 0 8p\nrusage all\n"
             "let vin = v(rf_in_p) - v(rf_in_n)\nlet vout = v(rf_out_p) - v(rf_out_n)\n"
             "let vcomb = v(xdut.comb_p) - v(xdut.comb_n)\nlet vsel = v(xdut.selb_p) - v(xdut.selb_n)\n"
             "wrdata handover.txt vin vout vcomb vsel\n.endc\n.end\n")
    return text


def envelope(time, waves):
    """Output over input, one cycle every quarter cycle, and the combiner's and
    the select line's mean levels over each cycle."""
    starts = np.arange(FIRST, STOP - CYCLE, CYCLE / 4)
    gain = np.array([tone_phasor(time, waves["vout"], CARRIER, start, 1) /
                     tone_phasor(time, waves["vin"], CARRIER, start, 1) for start in starts])
    levels = {name: np.array([np.mean(np.interp(np.linspace(start, start + CYCLE, 64), time, waves[name]))
                              for start in starts]) for name in ("vcomb", "vsel")}
    return starts, gain, levels["vcomb"], levels["vsel"]


def main():
    run = macro.corner()
    macro.run_deck(run, "handover", deck(run))
    time, waves = read_waveforms(run["folder"] / "handover.txt", ["vin", "vout", "vcomb", "vsel"])
    starts, gain, level, select = envelope(time, waves)
    before = gain[starts < SWITCH].mean()
    after = gain[starts > STOP - SETTLED].mean()
    relative = gain / before
    step_deg = np.angle(after / before, deg=True)
    phase = np.angle(relative, deg=True)
    overshoot = np.max(np.maximum(phase - max(0.0, step_deg), min(0.0, step_deg) - phase))
    print(f"dip_db = {20 * np.log10(np.abs(relative).min()):.3f}")
    print(f"phase_step_deg = {step_deg:.3f}")
    print(f"phase_overshoot_deg = {max(overshoot, 0.0):.3f}")
    print(f"offset_step_mv = {1e3 * (level[starts > STOP - SETTLED].mean() - level[starts < SWITCH].mean()):.2f}")
    thermal = 8.617e-5 * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    try:
        error = handover_error(starts, gain, select, SWITCH, STOP - SETTLED, thermal)
        spur = quadrant_spur(starts, error, QUADRANT)
    except ValueError as problem:
        raise SystemExit(f"handover: {problem}")
    print(f"error_peak_db = {20 * np.log10(np.abs(error).min()):.3f}")
    print(f"error_peak_deg = {np.max(np.abs(np.angle(error, deg=True))):.3f}")
    print(f"spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    main()
