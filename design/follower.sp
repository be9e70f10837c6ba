* ============================================================================
* follower.sp  interstage emitter-follower pair
* ============================================================================
.subckt follower in_p in_n out_p out_n vcc nb nc gnd

* ---------------------------------------------------------------- followers
* Nx=2 at 0.3 mA keeps the output pole far above 8 GHz into about 35 fF.
xqp vcc in_p out_p gnd npn13G2 Nx=2
xqn vcc in_n out_n gnd npn13G2 Nx=2

* ---------------------------------------------------------------- tails
* 12 units, 0.3 mA each side
xnp1 tpm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=12
xnp2 out_p nc tpm gnd sg13_hv_nmos w=5u l=0.5u m=12
xnn1 tnm nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=12
xnn2 out_n nc tnm gnd sg13_hv_nmos w=5u l=0.5u m=12

* ---------------------------------------------------------------- wire estimate
cw_op out_p gnd 10f
cw_on out_n gnd 10f
.ends follower
