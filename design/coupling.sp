* ============================================================================
* coupling.sp  interstage AC coupling to the pair input level
* ============================================================================
.subckt coupling in_p in_n out_p out_n vbias gnd

* ---------------------------------------------------------------- series caps
* 0.5 pF against 1 kohm is 0.5 ns, so the offset step of an inversion has
* settled long before the end of a 12.5 ns octant. Bottom plates face the
* driving follower.
xc_p  out_p  in_p   cap_cmim w=18.3u l=18.3u
xc_n  out_n  in_n   cap_cmim w=18.3u l=18.3u

* ---------------------------------------------------------------- bias
xr_p  out_p  vbias  gnd  rppd w=1u l=3.62u
xr_n  out_n  vbias  gnd  rppd w=1u l=3.62u

* ---------------------------------------------------------------- bottom-plate and wire estimate
cw_bp_p  in_p   gnd  13f
cw_bp_n  in_n   gnd  13f
cw_op    out_p  gnd  4f
cw_on    out_n  gnd  4f
.ends coupling
