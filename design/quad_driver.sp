* ============================================================================
* quad_driver.sp  soft-edged quad control from full-swing logic
* ============================================================================

.subckt quad_driver hv hv_n ctl_p ctl_n vcc nb nc gnd

* ---------------------------------------------------------------------------
* Steering pair
* ---------------------------------------------------------------------------
* The pair switches its 150 uA within about 0.1 ns of the shifter edge. The
* line RC below shapes the soft edge, so it settles as a single pole.
xpair_p   ctl_p    hv_n    tail     gnd  sg13_hv_nmos w=2u  l=0.5u
xpair_n   ctl_n    hv      tail     gnd  sg13_hv_nmos w=2u  l=0.5u
xtail_c   tail     nc      tail_mid gnd  sg13_hv_nmos w=5u  l=0.5u  m=6
xtail_s   tail_mid nb      gnd      gnd  sg13_hv_nmos w=5u  l=0.5u  m=6

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* The tail current flows through xr_common in either state, which puts the
* asserted line at VCC-0.30 V. The same current through a line resistor
* drops the other line by 0.25 V.
xr_common vcc      ctl_cm  gnd   rppd w=2u l=14.8u
xr_p      ctl_cm   ctl_p   gnd   rppd w=2u l=12.8u
xr_n      ctl_cm   ctl_n   gnd   rppd w=2u l=12.8u
xc_cm     vcc      ctl_cm  cap_cmim w=5u l=5u

* The line cap sits across the lines, in two antiparallel halves so both
* lines carry one bottom plate. Against the differential edge it counts
* twice, about 110 fF a line beside about 85 fF of quad bases and wire,
* which gives 0.7 ns from 10 to 90 % and settles the lines to a few mV 2 ns
* after the shifter edge. The common mode does not see it, so the levels
* settle at power-up with xr_common and the quad load alone. With 1.1 kohm
* lines and no caps the edge followed the quad load alone and took 0.2 ns.
xc_a      ctl_p    ctl_n   cap_cmim w=4.1u l=4.1u
xc_b      ctl_n    ctl_p   cap_cmim w=4.1u l=4.1u

* ---------------------------------------------------------------------------
* Wire and bottom-plate estimates
* ---------------------------------------------------------------------------
* bottom-plate estimate
cw_cm     ctl_cm   gnd 4f
cw_ca     ctl_p    gnd 4f
cw_cb     ctl_n    gnd 4f
* wire estimate
cw_ctl_p  ctl_p    gnd 5f
cw_ctl_n  ctl_n    gnd 5f
cw_tail   tail     gnd 2f

.ends quad_driver
