* ============================================================================
* limiter.sp  five-stage CML output limiter
* ============================================================================
.subckt limiter in_p in_n out_p out_n vq vcc nb nc gnd

* ---------------------------------------------------------------- input coupling
* The combiner's own offset stays behind the caps. The first stage sits
* at vq, so its collectors and the next bases stay near VCC. The devices
* of the interstage coupling cell, drawn here with the limiter: 0.5 pF
* into 1 kohm is 0.5 ns, and the bottom plates face the combiner's loads.
xck0p b1_p in_p cap_cmim w=18.3u l=18.3u
xck0n b1_n in_n cap_cmim w=18.3u l=18.3u
xrk0p b1_p vq gnd rppd w=1u l=3.62u
xrk0n b1_n vq gnd rppd w=1u l=3.62u

* ---------------------------------------------------------------- first stage
* 0.5 mA into 900 ohm, a 0.45 V swing
* Two Nx=1 units a side, drawn A B B A in a common-centroid row, each
* with its own mismatch draw
xq1pa c1_n b1_p e1 gnd npn13G2 Nx=1
xq1pb c1_n b1_p e1 gnd npn13G2 Nx=1
xq1na c1_p b1_n e1 gnd npn13G2 Nx=1
xq1nb c1_p b1_n e1 gnd npn13G2 Nx=1
xr1p vcc c1_p gnd rppd w=1u l=3.21u
xr1n vcc c1_n gnd rppd w=1u l=3.21u
xn1a t1m nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=20
xn1b e1 nc t1m gnd sg13_hv_nmos w=15u l=1.5u m=20

* ---------------------------------------------------------------- interstage coupling
* The first stage is still nearly linear at the smallest input, so its
* offset stops here and does not shift the later zero crossings. 0.15 pF
* into 3.3 kohm keeps the coupling cell's 0.5 ns with about a third of its
* load on the stage before.
xck1p c1_p b2_p cap_cmim w=10u l=10u
xck1n c1_n b2_n cap_cmim w=10u l=10u
xrk1p b2_p vq gnd rppd w=1u l=12.5u
xrk1n b2_n vq gnd rppd w=1u l=12.5u

* ---------------------------------------------------------------- second stage
* Nx=1 and 0.4 V swings in the middle stages: with Nx=2 and 0.26 V the
* couplings' load left an AM slope of 0.17 at fast_hot.
xq2p c2_n b2_p e2 gnd npn13G2 Nx=1
xq2n c2_p b2_n e2 gnd npn13G2 Nx=1
xr2p vcc c2_p gnd rppd w=1u l=3.6u
xr2n vcc c2_n gnd rppd w=1u l=3.6u
xn2a t2m nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=16
xn2b e2 nc t2m gnd sg13_hv_nmos w=15u l=1.5u m=16

* ---------------------------------------------------------------- coupling 2
* Without it the DC gain of four per stage carried one stage's offset into
* the output stage as a few hundred mV and held it to one side.
xck2p c2_p b3_p cap_cmim w=10u l=10u
xck2n c2_n b3_n cap_cmim w=10u l=10u
xrk2p b3_p vq gnd rppd w=1u l=12.5u
xrk2n b3_n vq gnd rppd w=1u l=12.5u

* ---------------------------------------------------------------- third stage
xq3p c3_n b3_p e3 gnd npn13G2 Nx=1
xq3n c3_p b3_n e3 gnd npn13G2 Nx=1
xr3p vcc c3_p gnd rppd w=1u l=3.6u
xr3n vcc c3_n gnd rppd w=1u l=3.6u
xn3a t3m nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=16
xn3b e3 nc t3m gnd sg13_hv_nmos w=15u l=1.5u m=16

* ---------------------------------------------------------------- coupling 3
xck3p c3_p b4_p cap_cmim w=10u l=10u
xck3n c3_n b4_n cap_cmim w=10u l=10u
xrk3p b4_p vq gnd rppd w=1u l=12.5u
xrk3n b4_n vq gnd rppd w=1u l=12.5u

* ---------------------------------------------------------------- fourth stage
xq4p c4_n b4_p e4 gnd npn13G2 Nx=1
xq4n c4_p b4_n e4 gnd npn13G2 Nx=1
xr4p vcc c4_p gnd rppd w=1u l=2.44u
xr4n vcc c4_n gnd rppd w=1u l=2.44u
xn4a t4m nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=20
xn4b e4 nc t4m gnd sg13_hv_nmos w=15u l=1.5u m=20

* ---------------------------------------------------------------- output stage
* 1.2 mA into 270 ohm sets the output level: 425 mV peak differential into
* the next stage at tt, 385 mV at fast_hot.
* Two Nx=1 units a side, as in the first stage, for the same
* common-centroid row
xq5pa out_n c4_p e5 gnd npn13G2 Nx=1
xq5pb out_n c4_p e5 gnd npn13G2 Nx=1
xq5na out_p c4_n e5 gnd npn13G2 Nx=1
xq5nb out_p c4_n e5 gnd npn13G2 Nx=1
xr5p vcc out_p gnd rppd w=2u l=1.82u
xr5n vcc out_n gnd rppd w=2u l=1.82u
xn5a t5m nb gnd gnd sg13_hv_nmos w=5u l=0.5u m=48
xn5b e5 nc t5m gnd sg13_hv_nmos w=15u l=1.5u m=48

.ends limiter
