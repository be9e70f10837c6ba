* ============================================================================
* combiner.sp  soft-switching output combiner summing in current
* ============================================================================
.subckt combiner a_p a_n b_p b_n sel_p sel_n out_p out_n vcc nb nc gnd

* ---------------------------------------------------------------- path pairs
* 1.2 mA each. Each side is two Nx=2 units, each with its own mismatch
* draw: one Nx=2 side left up to 0.6 dB of gain step between the paths.
xqa1a ca_p a_p tap gnd npn13G2 Nx=2
xqa1b ca_p a_p tap gnd npn13G2 Nx=2
xqa2a ca_n a_n tan gnd npn13G2 Nx=2
xqa2b ca_n a_n tan gnd npn13G2 Nx=2
xqb1a cb_p b_p tbp gnd npn13G2 Nx=2
xqb1b cb_p b_p tbp gnd npn13G2 Nx=2
xqb2a cb_n b_n tbn gnd npn13G2 Nx=2
xqb2b cb_n b_n tbn gnd npn13G2 Nx=2

* ---------------------------------------------------------------- capacitive degeneration
* Each pair's own offset steps into the limiter at every handover. 1.2 kohm
* between the split tails cuts the pair's DC gain and so its offset
* current, while 1 pF across it keeps the gain at the carrier. The steps
* fell from up to 57 mV to under 5 mV in six samples at fast_hot.
xrea tap tan gnd rppd w=1u l=4.37u
xcea1 tap tan cap_cmim w=18.3u l=18.3u
xcea2 tan tap cap_cmim w=18.3u l=18.3u
xreb tbp tbn gnd rppd w=1u l=4.37u
xceb1 tbp tbn cap_cmim w=18.3u l=18.3u
xceb2 tbn tbp cap_cmim w=18.3u l=18.3u

* ---------------------------------------------------------------- steering quads
* sel_n asserted (sel_b = 0) sends path A to the loads and path B to VCC.
* The soft control edge interpolates the two paths in current.
xsa1 out_n sel_n ca_p gnd npn13G2 Nx=4
xsa2 vcc sel_p ca_p gnd npn13G2 Nx=4
xsa3 out_p sel_n ca_n gnd npn13G2 Nx=4
xsa4 vcc sel_p ca_n gnd npn13G2 Nx=4
xsb1 out_n sel_p cb_p gnd npn13G2 Nx=4
xsb2 vcc sel_n cb_p gnd npn13G2 Nx=4
xsb3 out_p sel_p cb_n gnd npn13G2 Nx=4
xsb4 vcc sel_n cb_n gnd npn13G2 Nx=4

* ---------------------------------------------------------------- loads
* 345 ohm at 0.6 mA a side, about 25 mV peak differential into the limiter at tt
xrl1 vcc out_p gnd rppd w=2u l=2.4u
xrl2 vcc out_n gnd rppd w=2u l=2.4u

* ---------------------------------------------------------------- tails
* 24 units a side, 0.6 mA each, with long cascodes: the single 48-unit
* tails before them moved 0.033 % for a 100 mV supply step, where 0.5 um
* cascodes moved 0.092 %.
xna1p tapm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=24
xna2p tap nc tapm gnd sg13_hv_nmos w=15u l=1.5u m=24
xna1n tanm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=24
xna2n tan nc tanm gnd sg13_hv_nmos w=15u l=1.5u m=24
xnb1p tbpm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=24
xnb2p tbp nc tbpm gnd sg13_hv_nmos w=15u l=1.5u m=24
xnb1n tbnm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=24
xnb2n tbn nc tbnm gnd sg13_hv_nmos w=15u l=1.5u m=24

.ends combiner
