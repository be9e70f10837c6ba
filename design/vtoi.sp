* ============================================================================
* vtoi.sp  degenerated tune V-to-I, its complement straight into Q2
* ============================================================================
* One degenerated pair. The injecting side feeds the section's emitter
* nodes; the complementary side is four units whose collectors are the
* emitters of the section's four Q2 halves, so the Q2 current is the
* complement itself and returns through the section loads. Cascode plus
* compensation current is then the tail on every code, and the supply
* current does not move with the tune: no current is drawn from VCC twice.
.subckt vtoi vt_p vt_n inj_p inj_n cmp_a cmp_b cmp_c cmp_d vcc nb nc gnd

* ---------------------------------------------------------------- level shift
* The Q2 emitters sit one VBE below the section's emitter nodes, about
* 1.04 V at slow_cold, so the pair's bases go down by a fraction of a VBE
* from the tune pins: a follower, and a divider from its base to its
* emitter that taps about half its VBE (0.41 / 0.38 / 0.35 V at slow_cold /
* tt / fast_hot). A whole VBE left the tail 0.27 V at slow_cold, its
* cascode in triode. With half, the complementary units keep at least
* 0.22 V of VCE at full scale, where an npn13G2 still carries its whole
* current (0.17 V at -20 C), and the tail at least 0.6 V.
* The followers run at 25 uA (50 uA sink less the divider's 25 uA). The
* divider's Thevenin 7.5 kohm carries the pair's base current, at most
* 1.5 uA at full scale; its 10 mV lands in the law, which the
* calibration takes. The followers' collectors hang one PMOS VGS below
* VCC, which holds their VCE within 0.46 to 0.80 V; from VCC itself it
* was up to 1.9 V.
xpf fc fc vcc vcc sg13_hv_pmos w=5u l=0.5u m=1
xfp fc vt_p fep gnd npn13G2 Nx=1
xfn fc vt_n fen gnd npn13G2 Nx=1
xr1p vt_p bp gnd rppd w=0.5u l=29.0u
xr2p bp fep gnd rppd w=0.5u l=28.4u
xr1n vt_n bn gnd rppd w=0.5u l=29.0u
xr2n bn fen gnd rppd w=0.5u l=28.4u
xsp1 spm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=2
xsp2 fep nc spm gnd sg13_hv_nmos w=5u l=0.5u m=2
xsn1 snm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=2
xsn2 fen nc snm gnd sg13_hv_nmos w=5u l=0.5u m=2

* ---------------------------------------------------------------- injecting side
* Two matched halves share the base, one collector per emitter node. Each
* half has its own emitter resistor: with one shared emitter, 8 mV of VBE
* mismatch split the halves 1.37:1 and left 75 mV of offset at the section
* output in one fixed-seed mismatch sample. From the shifted base the
* halves stand at most 1.22 V VCE (code -0.3 V, every corner).
xqi1 inj_p bp eia gnd npn13G2 Nx=2
xqi2 inj_n bp eib gnd npn13G2 Nx=2

* ---------------------------------------------------------------- complementary side
* One unit a Q2 half, each with its own emitter resistor, so each half's
* DC share is set here. Nx=1 a unit keeps the density of the injecting
* halves.
xqfa cmp_a bn efa gnd npn13G2 Nx=1
xqfb cmp_b bn efb gnd npn13G2 Nx=1
xqfc cmp_c bn efc gnd npn13G2 Nx=1
xqfd cmp_d bn efd gnd npn13G2 Nx=1

* ---------------------------------------------------------------- degeneration
* 175 ohm a side (the injecting halves 350 ohm each, the complementary
* units 700 ohm each): +/-0.3 V full scale leaves about 0.6 % on the far
* side at tt, so neither side turns off.
xre1a eia tail gnd rppd w=1u l=1.1u
xre1b eib tail gnd rppd w=1u l=1.1u
xrfa efa tail gnd rppd w=0.5u l=1.1u
xrfb efb tail gnd rppd w=0.5u l=1.1u
xrfc efc tail gnd rppd w=0.5u l=1.1u
xrfd efd tail gnd rppd w=0.5u l=1.1u

* ---------------------------------------------------------------- tail
* 36 units, 0.9 mA, cascoded like every tail on nb. The tail node follows
* the tune's common mode, and with it VCC, from 0.6 V at slow_cold (code
* 0) up, so the cascode is 2 um long: with the 0.5 um unit a 100 mV
* supply step moved the tail 0.14 % at slow_cold, with 2 um 0.066 %.
xnt1 tm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=36
xnt2 tail nc tm gnd sg13_hv_nmos w=20u l=2u m=36

* ---------------------------------------------------------------- wire estimate
* The four runs to the section's Q2 emitters, and the shifted bases
cw_a cmp_a gnd 5f
cw_b cmp_b gnd 5f
cw_c cmp_c gnd 5f
cw_d cmp_d gnd 5f
cw_bp bp gnd 3f
cw_bn bn gnd 3f
.ends vtoi
