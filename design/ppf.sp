* ============================================================================
* ppf.sp  two-stage RC polyphase filter
* ============================================================================

.subckt ppf in_p in_n i_p i_n q_p q_n vbias gnd

* ---------------------------------------------------------------- AC coupling, 1 pF
* Every bottom plate faces the driving side of its capacitor, where its load
* costs the least output swing.
xcc_p  ac_p  in_p  cap_cmim w=25.8u l=25.8u
xcc_n  ac_n  in_n  cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------- stage 1, 200 ohm, 6.1 GHz
* Poles are placed at 6.1 and 9.0 GHz, not 5.5 and 10 GHz. The wider pair
* gives 2.5 deg of quadrature error at 7.5 GHz at typical, the closer pair
* at most 1.1 deg over 7 to 8 GHz at every corner.
* Width 2 um carries the 1.4 mA rms of xr1_1 and xr1_3 at +3 dBm.
xr1_1  ac_p  mid1  gnd  rppd w=2u l=1.27u
xr1_2  ac_p  mid2  gnd  rppd w=2u l=1.27u
xr1_3  ac_n  mid3  gnd  rppd w=2u l=1.27u
xr1_4  ac_n  mid4  gnd  rppd w=2u l=1.27u
xc1_1  mid2  ac_p  cap_cmim w=9.27u l=9.27u
xc1_2  mid3  ac_p  cap_cmim w=9.27u l=9.27u
xc1_3  mid4  ac_n  cap_cmim w=9.27u l=9.27u
xc1_4  mid1  ac_n  cap_cmim w=9.27u l=9.27u

* ---------------------------------------------------------------- stage 2, 300 ohm, 9.0 GHz
* Stage 2 is scaled up in impedance to load stage 1 less.
xr2_1  mid1  i_p   gnd  rppd w=2u l=2.04u
xr2_2  mid2  q_n   gnd  rppd w=2u l=2.04u
xr2_3  mid3  i_n   gnd  rppd w=2u l=2.04u
xr2_4  mid4  q_p   gnd  rppd w=2u l=2.04u
xc2_1  q_n   mid1  cap_cmim w=6.21u l=6.21u
xc2_2  i_n   mid2  cap_cmim w=6.21u l=6.21u
xc2_3  q_p   mid3  cap_cmim w=6.21u l=6.21u
xc2_4  i_p   mid4  cap_cmim w=6.21u l=6.21u

* ---------------------------------------------------------------- output load and bias, 30 ohm
* The 30 ohm loads to the pair input level divide the 0 dBm drive down to
* about 45 mV peak differential. The first section then stays out of hard
* limiting, where its emitter-node filter turns nonlinear and the path
* showed 5 dB of AM over its range. The four RF currents cancel at vbias.
xrb_ip i_p   vbias gnd  rppd w=10u l=0.885u
xrb_in i_n   vbias gnd  rppd w=10u l=0.885u
xrb_qp q_p   vbias gnd  rppd w=10u l=0.885u
xrb_qn q_n   vbias gnd  rppd w=10u l=0.885u

.ends ppf
