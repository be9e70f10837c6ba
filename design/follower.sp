* ============================================================================
* follower.sp  interstage emitter-follower pair
* ============================================================================
.subckt follower in_p in_n out_p out_n vcc nb nc gnd

* ---------------------------------------------------------------- followers
* Nx=2 at 0.3 mA keeps the output pole far above 8 GHz into about 35 fF.
xqp vcc in_p out_p gnd npn13G2 Nx=2
xqn vcc in_n out_n gnd npn13G2 Nx=2

* ---------------------------------------------------------------- tails
* 12 units, 0.3 mA each side. The cascode drains reach the outputs through
* 2.5 kohm, so their junction capacitance, 14 fF that grows 0.9 % for a
* 100 mV supply step, no longer loads the outputs. The resistors drop
* 0.74 V at tt.
xnp1 tpm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=12
xnp2 dp nc tpm gnd sg13_hv_nmos w=5u l=0.5u m=12
xnn1 tnm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=12
xnn2 dn nc tnm gnd sg13_hv_nmos w=5u l=0.5u m=12
xrp  dp out_p gnd rppd w=1u l=9.4u
xrn  dn out_n gnd rppd w=1u l=9.4u

* ---------------------------------------------------------------- wire estimate
cw_op out_p gnd 10f
cw_on out_n gnd 10f
.ends follower
