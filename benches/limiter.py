# ============================================================================
# limiter.py  AM-to-AM and AM-to-PM of the output limiter
# ============================================================================

import sys

import numpy as np

import macro
sys.path.insert(0, str(macro.ROOT))
from cometshift.measure import am_slopes, read_waveforms, tone_phasor

CARRIER = 7.5e9
# Source EMF of each run, peak differential, behind the combiner's loads
SOURCES = [0.012, 0.014, 0.016, 0.02, 0.026, 0.032, 0.04, 0.05, 0.065, 0.085, 0.11, 0.15, 0.2, 0.28, 0.4]
# Smallest combiner output of any corner and crossed corner at 7 to 8 GHz
# and -3 dBm, with margin: 11.9 mV at -3 dBm and 7.5 GHz at fast_hot
# (model, carrier_m3dbm_mv), and 8 GHz reads 0.84 times 7.5 GHz there
SMALLEST = 0.009
RUN = 2.2e-9
WINDOW_END = 2.15e-9
CYCLES = 4

FIXTURE = """
* ---------------------------------------------------------------- supplies and bias
vvcc  vcc  0 {vdd}
iiref vcc iref 50u
xbias iref nb nc nbig nsmall vq vql vpin vcc 0 bias

* ---------------------------------------------------------------- combiner output
* The combiner's loads and about 40 fF a side, at its output level
.param emf=0.03 offset=0
vcm  cm vcc -0.2
vsp  sp cm sin(0 {emf/2} {frf})
vsn  sn cm sin(0 {-emf/2} {frf})
xrsp sp in_p 0 rppd w=2u l=2.4u
xrsn sn in_n 0 rppd w=2u l=2.4u
cin_p in_p 0 40f
cin_n in_n 0 40f

* ---------------------------------------------------------------- limiter
xlim in_p in_n rf_out_p rf_out_n vq vcc nb nc 0 limiter

* 3-sigma offsets as DC currents into the bias resistors: at the first
* stage, and at the fourth, whose output reaches the output stage without
* a coupling. One unit a side with 10 % area sigma gives 0.42 Vt; the
* first stage's two units a side give 0.30 Vt, so it is injected high.
boff1 vq xlim.b1_p i={offset*0.42*8.617e-5*(temper+273.15)/1k}
boff4 vq xlim.b4_p i={offset*0.42*8.617e-5*(temper+273.15)/3.3k}

* ---------------------------------------------------------------- next stage
xcl_p rf_out_p ld_p cap_cmim w=11.5u l=11.5u
xcl_n rf_out_n ld_n cap_cmim w=11.5u l=11.5u
xrl_p ld_p vld 0 rppd w=0.5u l=10u
xrl_n ld_n vld 0 rppd w=0.5u l=10u
vvld vld vcc -1.2
vload vload 0 {vdd}
xql_p vload ld_p tl 0 npn13G2 Nx=2
xql_n vload ld_n tl 0 npn13G2 Nx=2
itl tl 0 1m
"""


def deck(run, offsets=(0, 1)):
    text = f'limiter\n.include "{run["header"]}"\n.include "{run["netlist"]}"\n'
    text += f".param frf={CARRIER}\n" + FIXTURE
    text += ".option method=trap reltol=1e-3\n"
    text += ".save v(in_p) v(in_n) v(rf_out_p) v(rf_out_n) v(xlim.b1_p) v(xlim.b1_n) v(xlim.b4_p) v(xlim.b4_n)\n"
    text += ".control\nset wr_singlescale\nset wr_vecnames\n"
    for index, source in enumerate(SOURCES):
        for offset in offsets:
            text += (f"alterparam emf = {source}\nalterparam offset = {offset}\nreset\n"
                     f"tran 1p {RUN:.4e} 0 8p\nrusage all\n"
                     "let vin = v(in_p) - v(in_n)\nlet vout = v(rf_out_p) - v(rf_out_n)\n"
                     "let voff = v(xlim.b1_p) - v(xlim.b1_n)\nlet voff4 = v(xlim.b4_p) - v(xlim.b4_n)\n"
                     f"wrdata lim_{index}_{offset}.txt vin vout voff voff4\n")
    return text + ".endc\n.end\n"


def curve(run, offset):
    """Input amplitude, complex gain and DC offset of every run with or without the offset."""
    start = WINDOW_END - CYCLES / CARRIER
    inputs, outputs, offsets = [], [], []
    for index in range(len(SOURCES)):
        time, waves = read_waveforms(run["folder"] / f"lim_{index}_{offset}.txt", ["vin", "vout", "voff", "voff4"])
        inputs.append(tone_phasor(time, waves["vin"], CARRIER, start, CYCLES))
        outputs.append(tone_phasor(time, waves["vout"], CARRIER, start, CYCLES))
        offsets.append([waves[name][time >= start].mean() for name in ("voff", "voff4")])
    return np.abs(inputs), np.array(outputs) / np.array(inputs) * np.abs(inputs), np.array(offsets)


def main():
    run = macro.corner()
    macro.run_deck(run, "limiter", deck(run), runs=2 * len(SOURCES))
    worst = 0.0
    for offset, label in ((0, ""), (1, "_offset")):
        amplitudes, outputs, offsets = curve(run, offset)
        for amplitude, output in zip(amplitudes, outputs):
            print(f"# in {amplitude * 1e3:8.2f} mV  out {abs(output) * 1e3:8.2f} mV  "
                  f"phase {np.angle(output, deg=True):8.3f} deg")
        try:
            am, pm = am_slopes(amplitudes, outputs, SMALLEST)
        except ValueError as problem:
            raise SystemExit(f"limiter: {problem}")
        worst = max(worst, abs(am))
        print(f"am_slope{label} = {am:.4f}")
        print(f"am_pm{label}_deg_db = {pm:.4f}")
        if offset:
            print(f"first_stage_offset_mv = {1e3 * np.median(offsets[:, 0]):.3f}")
            print(f"fourth_stage_offset_mv = {1e3 * np.median(offsets[:, 1]):.3f}")
        else:
            print(f"out_mv = {1e3 * np.abs(outputs).min():.2f}")
    print(f"am_slope_worst = {worst:.4f}")


if __name__ == "__main__":
    main()
