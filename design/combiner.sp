* ============================================================================
* combiner.sp  soft-switching output combiner summing in current
* ============================================================================
.subckt combiner a_p a_n b_p b_n sel_p sel_n out_p out_n vcc nb nc gnd

* ---------------------------------------------------------------- path pairs
* 1.2 mA each. Each side is two Nx=2 units, each with its own mismatch
* draw: one Nx=2 side left up to 0.6 dB of gain step between the paths.
xqa1a ca_p a_p ta gnd npn13G2 Nx=2
xqa1b ca_p a_p ta gnd npn13G2 Nx=2
xqa2a ca_n a_n ta gnd npn13G2 Nx=2
xqa2b ca_n a_n ta gnd npn13G2 Nx=2
xqb1a cb_p b_p tb gnd npn13G2 Nx=2
xqb1b cb_p b_p tb gnd npn13G2 Nx=2
xqb2a cb_n b_n tb gnd npn13G2 Nx=2
xqb2b cb_n b_n tb gnd npn13G2 Nx=2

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
* 345 ohm at 0.59 mA a side, about 35 mV peak differential at rf_out at tt
xrl1 vcc out_p gnd rppd w=2u l=2.4u
xrl2 vcc out_n gnd rppd w=2u l=2.4u

* ---------------------------------------------------------------- tails
* 48 units, 1.2 mA each. Long cascodes: a 100 mV supply step moves the
* tail current by 0.033 %, where 0.5 um cascodes moved it by 0.092 %.
xna1 tam nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=48
xna2 ta nc tam gnd sg13_hv_nmos w=15u l=1.5u m=48
xnb1 tbm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=48
xnb2 tb nc tbm gnd sg13_hv_nmos w=15u l=1.5u m=48

* ---------------------------------------------------------------- wire estimate
cw_op out_p gnd 15f
cw_on out_n gnd 15f
cw_cap ca_p gnd 5f
cw_can ca_n gnd 5f
cw_cbp cb_p gnd 5f
cw_cbn cb_n gnd 5f
.ends combiner
