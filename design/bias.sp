* ============================================================================
* bias.sp  reference mirrors, cascode line and VCC-referred levels
* ============================================================================
.subckt bias iref nb nc nbig nsmall vq vql vpin vcc gnd

* ---------------------------------------------------------------- reference
* The gate lines carry pF of tail gates and no operating point is solved
* (the benches power up in transient), so every diode runs at 200 to
* 900 uA to charge its line in a few nanoseconds.
* Every mirror output that sets a tail is cascoded, so no current moves
* with VCC. xnr2 is 18 units against 16 in the PMOS diode, which puts the
* units of the lines at 25 uA: an uncascoded diode runs at a larger VDS
* than the tails it feeds. The PMOS units are narrow (5 um for 25 uA) to
* keep the two PMOS gate lines light for the power-up. The cascode gates come from the drop of the reference currents
* across xrr1 and xrp1, which needs no bias loop and no start-up circuit.
xrr1 iref nr gnd rppd w=0.5u l=15.3u
xnr0 nr iref nm gnd sg13_hv_nmos w=5u l=0.5u m=2
xnr1 nm nr gnd gnd sg13_hv_nmos w=5u l=0.5u m=2
xnr2 pm nr gnd gnd sg13_hv_nmos w=5u l=0.5u m=18
xnr3 pc iref pm gnd sg13_hv_nmos w=5u l=0.5u m=18
xrp1 pb pc gnd rppd w=2u l=6.6u
xpp0 pb pc pp vcc sg13_hv_pmos w=5u l=0.5u m=16
xpp1 pp pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=16

* ---------------------------------------------------------------- general line
* nb: 25 uA for every w=5u l=0.5u unit
xpn1 dn1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=16
xpn2 nb pc dn1 vcc sg13_hv_pmos w=5u l=0.5u m=16
xnn1 nb nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=16

* ---------------------------------------------------------------- pair lines
* 25 uA for every w=10u l=1u unit on both lines. Both diodes run at the
* same density, so the PMOS outputs see the same drain voltage and the
* 2:1 ratio of the pair currents rests on device counts.
xpb1 db1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=16
xpb2 nbig pc db1 vcc sg13_hv_pmos w=5u l=0.5u m=16
xnb1 nbig nbig gnd gnd sg13_hv_nmos w=10u l=1u m=16
xps1 ds1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=8
xps2 nsmall pc ds1 vcc sg13_hv_pmos w=5u l=0.5u m=8
xns1 nsmall nsmall gnd gnd sg13_hv_nmos w=10u l=1u m=8

* ---------------------------------------------------------------- cascode line
* nc = a unit's VGS plus 0.35 V: a unit current through a unit diode and
* 12 kohm, one more VGS up, and an open-loop source follower back down.
* The follower is an sg13_hv NMOS, so its drain can sit at VCC, and it runs
* at the diode's current density with its source at the diode's level.
* Every cascode gate of the macro hangs on nc, about 4 pF, so the follower
* runs at 0.4 mA to settle the line in about a nanosecond.
xpc1 dc1 pb vcc vcc sg13_hv_pmos w=5u l=0.5u m=1
xpc2 zc pc dc1 vcc sg13_hv_pmos w=5u l=0.5u m=1
xnc3 zc zc wc gnd sg13_hv_nmos w=5u l=0.5u m=1
xrc1 wc yc gnd rppd w=0.5u l=23u
xnc1 yc yc gnd gnd sg13_hv_nmos w=5u l=0.5u m=1
xnc4 vcc zc nc gnd sg13_hv_nmos w=5u l=0.5u m=16
xnc2 nc nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=16

* ---------------------------------------------------------------- quad levels
* 450 uA down a resistor string from VCC: vq = VCC - 0.30 V for the Q2
* cascodes and the straight quads, vql = VCC - 0.55 V for their off side.
* The bases on vq make about 1 pF, so the string is kept near 700 ohm to
* settle it within the benches' power-up.
xrq1 vcc vq gnd rppd w=2u l=4.9u
xrq2 vq vql gnd rppd w=2u l=4.0u
xnq1 qm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=18
xnq2 vql nc qm gnd sg13_hv_nmos w=5u l=0.5u m=18
xcq1 vcc vq cap_cmim w=14u l=14u
xcq2 vcc vql cap_cmim w=14u l=14u

* ---------------------------------------------------------------- pair input level
* A section output level (0.32 V below VCC) and one follower VBE give the
* first section's input level for the polyphase filter's bias resistors.
xrv1 vcc dv gnd rppd w=2u l=18u
xnv1 vm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=6
xnv2 dv nc vm gnd sg13_hv_nmos w=5u l=0.5u m=6
xqv1 vcc dv vpin gnd npn13G2 Nx=2
xnv3 vpm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=12
xnv4 vpin nc vpm gnd sg13_hv_nmos w=5u l=0.5u m=12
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
