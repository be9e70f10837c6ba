* ============================================================================
* quad_driver.sp  slew-limited quad control from full-swing logic
* ============================================================================

.subckt quad_driver hv hv_n ctl_p ctl_n vcc nb nc gnd

* ---------------------------------------------------------------------------
* Ramp generators
* ---------------------------------------------------------------------------
* Current-starved inverters make ramps of about 1 ns. The ramp time goes
* with cap_cmim times VCC over a mirrored current, and the cap and supply
* corners move in opposite directions, so it holds within a few percent.
xpb_diode pbias   pbias   vcc     vcc   sg13_hv_pmos w=1u    l=0.5u
xpb_casc  pbias   nc      pb_mid  gnd   sg13_hv_nmos w=5u    l=0.5u
xpb_sink  pb_mid  nb      gnd     gnd   sg13_hv_nmos w=5u    l=0.5u

xrp_src   rp_top  pbias   vcc     vcc   sg13_hv_pmos w=1.6u  l=0.5u m=2
xrp_up    ramp_p  hv_n    rp_top  vcc   sg13_hv_pmos w=2u    l=0.45u
xrp_dn    ramp_p  hv_n    rp_bot  gnd   sg13_hv_nmos w=1u    l=0.45u
xrp_sink  rp_bot  nb      gnd     gnd   sg13_hv_nmos w=6.5u  l=0.5u  m=2

xrn_src   rn_top  pbias   vcc     vcc   sg13_hv_pmos w=1.6u  l=0.5u m=2
xrn_up    ramp_n  hv      rn_top  vcc   sg13_hv_pmos w=2u    l=0.45u
xrn_dn    ramp_n  hv      rn_bot  gnd   sg13_hv_nmos w=1u    l=0.45u
xrn_sink  rn_bot  nb      gnd     gnd   sg13_hv_nmos w=6.5u  l=0.5u  m=2

* ---------------------------------------------------------------------------
* Quad control driver
* ---------------------------------------------------------------------------
* Two units flow through xr_common in either state, which puts the asserted
* line at VCC-0.30 V. The same current through a line resistor drops the
* other line by 0.25 V.
xr_common vcc     ctl_cm  gnd   rppd w=1u l=23.0u
xr_p      ctl_cm  ctl_p   gnd   rppd w=1u l=19.18u
xr_n      ctl_cm  ctl_n   gnd   rppd w=1u l=19.18u

* The pair follows the ramps, so its current moves in the middle of the edge.
xpair_p   ctl_p   ramp_n  tail     gnd  sg13_hv_nmos w=1u    l=0.5u
xpair_n   ctl_n   ramp_p  tail     gnd  sg13_hv_nmos w=1u    l=0.5u
xtail_c   tail    nc      tail_mid gnd  sg13_hv_nmos w=5u    l=0.5u  m=2
xtail_s   tail_mid nb     gnd      gnd  sg13_hv_nmos w=5u    l=0.5u  m=2

* The line resistors alone would give a 1.35 ns time constant with the quad
* load, or a 3 ns edge. Each ramp therefore injects most of the charge of a
* full swing through a feed-forward cap, and the resistors settle the rest.
* The cap is sized for a quad load of 150 to 170 fF per line plus 50 fF
* across. A smaller load gives overshoot, a larger one a slower edge.
xff_p     ctl_p   ramp_p  cap_cmim w=3.5u l=3.5u
xff_n     ctl_n   ramp_n  cap_cmim w=3.5u l=3.5u

* ---------------------------------------------------------------------------
* Wire and bottom-plate estimates
* ---------------------------------------------------------------------------
* bottom-plate estimate
cw_ramp_p ramp_p  gnd 1.8f
cw_ramp_n ramp_n  gnd 1.8f
* wire estimate
cw_ctl_p  ctl_p   gnd 5f
cw_ctl_n  ctl_n   gnd 5f
cw_ctl_cm ctl_cm  gnd 2f
cw_tail   tail    gnd 1f

.ends quad_driver
