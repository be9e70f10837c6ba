* ============================================================================
* bias.sp  reference mirrors, cascode line and VCC-referred levels
* ============================================================================
.subckt bias iref nb nc nbig nsmall vq vql vpin vcc gnd

* ---------------------------------------------------------------- reference
* The output that feeds the PMOS diode is a triple stack, because its drain
* sits at a VCC-referred level. Both cascode gates come from the drop of
* iref across xrr1 and xrr2, so no bias loop and no start-up circuit is
* needed. The reference runs at 50 uA a unit to keep the gate load on iref
* small for the power-up.
xrr2 iref ir gnd rppd w=0.5u l=22u
xrr1 ir nr gnd rppd w=0.5u l=15.3u
xnr0 nr ir nm gnd sg13_hv_nmos w=5u l=0.5u m=1
xnr1 nm nr gnd gnd sg13_hv_nmos w=5u l=0.5u m=1
xnr2 pm nr gnd gnd sg13_hv_nmos w=5u l=0.5u m=9
xnr3 pn ir pm gnd sg13_hv_nmos w=5u l=0.5u m=9
xnr4 pc iref pn gnd sg13_hv_nmos w=5u l=0.5u m=3

* PMOS diode, low-voltage cascode. Every cascode on pc is 1.5 um long and
* xrp1 puts the mirror devices at 0.34 V, so a 100 mV supply step moves
* the lines by 0.011 % (0.031 % with 0.5 um cascodes at 0.31 V).
xrp1 pb pc gnd rppd w=2u l=9u
xpp0 pb pc pp vcc sg13_hv_pmos w=15u l=1.5u m=17
xpp1 pp pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=17

* ---------------------------------------------------------------- general line
* Every NMOS diode is cascoded by nc like the tails it feeds, so the mirror
* devices of diode and tail sit at the same VDS. A move of nc then cancels,
* and the tails keep their ratio although their mirror devices run at only
* 0.35 V. Units: 25 uA (w=5u l=0.5u) on nb, 26.5 uA (w=10u l=1u) on the
* pair lines.
xpn1 dn1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=16
xpn2 nb pc dn1 vcc sg13_hv_pmos w=15u l=1.5u m=16
xnn2 nb nc nbm gnd sg13_hv_nmos w=5u l=0.5u m=17
xnn1 nbm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=17

* ---------------------------------------------------------------- pair lines
* Both diodes run at the same density, so the PMOS outputs see the same
* drain voltage and the 2:1 ratio of the pair currents rests on device counts.
xpb1 db1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=16
xpb2 nbig pc db1 vcc sg13_hv_pmos w=15u l=1.5u m=16
xnb2 nbig nc nbigm gnd sg13_hv_nmos w=5u l=0.5u m=16
xnb1 nbigm nbig gnd gnd sg13_hv_nmos w=10u l=1u m=16
xps1 ds1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=8
xps2 nsmall pc ds1 vcc sg13_hv_pmos w=15u l=1.5u m=8
xns2 nsmall nc nsmallm gnd sg13_hv_nmos w=5u l=0.5u m=8
xns1 nsmallm nsmall gnd gnd sg13_hv_nmos w=10u l=1u m=8

* ---------------------------------------------------------------- cascode line
* nc = a unit's VGS plus 0.4 V: 106 uA through a diode and 4 kohm, one more
* VGS up, and an open-loop source follower back down. The follower is an
* sg13_hv NMOS, so its drain can sit at VCC. Its sink hangs on a local
* diode, not on nb, because nb itself waits for nc: with the sink on nb the
* bias had a second operating point with nb at VCC and nc near ground.
* Every cascode gate of the macro hangs on nc, about 4 pF, so the follower
* runs at 0.46 mA to settle the line in about a nanosecond.
xpc1 dc1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=4
xpc2 zc pc dc1 vcc sg13_hv_pmos w=15u l=1.5u m=4
xnc3 zc zc wc gnd sg13_hv_nmos w=10u l=0.5u m=4
xrc1 wc yc gnd rppd w=2u l=30u
xnc1 yc yc gnd gnd sg13_hv_nmos w=5u l=0.5u m=4
xnc4 vcc zc nc gnd sg13_hv_nmos w=10u l=0.5u m=16

* follower sink
xpd1 dd1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=2
xpd2 nd pc dd1 vcc sg13_hv_pmos w=15u l=1.5u m=2
xnd1 nd nd gnd gnd sg13_hv_nmos w=5u l=0.5u m=2
xnc2 nc nd gnd gnd sg13_hv_nmos w=5u l=0.5u m=16

* ---------------------------------------------------------------- quad levels
* 457 uA down a resistor string from VCC at tt. vq = VCC - 0.306 V for the
* Q2 cascodes and the straight quads, vql = VCC - 0.555 V for their off side.
* The bases on vq make about 1 pF, so the string is kept near 700 ohm to
* settle it within the benches' power-up.
xrq1 vcc vq gnd rppd w=2u l=4.9u
xrq2 vq vql gnd rppd w=2u l=4.0u
xnq1 qm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=18
xnq2 vql nc qm gnd sg13_hv_nmos w=5u l=0.5u m=18
xcq1 vcc vq cap_cmim w=14u l=14u
xcq2 vcc vql cap_cmim w=14u l=14u

* ---------------------------------------------------------------- pair input level
* A section output level (0.36 V below VCC) and one follower VBE give the
* pair input level, VCC - 1.16 V at tt, for the polyphase filter's bias
* resistors and the coupling resistors of every later stage.
* vpin carries a few pF of the filter, and at power-up it comes down from
* VCC - VBE on the sink alone, so the sink runs at 0.6 mA and xqv1 at the
* followers' density. At 0.3 mA vpin was still 25 mV high at 16 ns at
* slow_cold.
xrv1 vcc dv gnd rppd w=2u l=18u
xnv1 vm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=6
xnv2 dv nc vm gnd sg13_hv_nmos w=5u l=0.5u m=6
xqv1 vcc dv vpin gnd npn13G2 Nx=4
xnv3 vpm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=24
xnv4 vpin nc vpm gnd sg13_hv_nmos w=5u l=0.5u m=24
xcv1 vpin gnd cap_cmim w=20u l=20u

* ---------------------------------------------------------------- wire estimate
cw_nb nb gnd 20f
cw_nc nc gnd 20f
cw_nbig nbig gnd 20f
cw_nsmall nsmall gnd 20f
cw_pb pb gnd 10f
cw_pc pc gnd 10f
cw_cq vq gnd 60f
cw_cql vql gnd 60f
cw_cv vpin gnd 60f
.ends bias
