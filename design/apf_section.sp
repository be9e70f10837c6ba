* ============================================================================
* apf_section.sp  first-order gm-C all-pass section with Cbe compensation
* ============================================================================
.subckt apf_section in_p in_n out_p out_n inv_p inv_n vq em_p em_n cmp_a cmp_b
+ cmp_c cmp_d rep_big rep_small vcc nbig nsmall nc gnd

* ---------------------------------------------------------------- big pair
* Two Nx=1 units a side, as drawn in the common-centroid row with the small
* pair, each with its own mismatch draw. Collectors feed the emitter nodes
* em_p/em_n, which carry C0 and take the V-to-I injection.
xqb1a em_p in_p tb gnd npn13G2 Nx=1
xqb1b em_p in_p tb gnd npn13G2 Nx=1
xqb2a em_n in_n tb gnd npn13G2 Nx=1
xqb2b em_n in_n tb gnd npn13G2 Nx=1

* ---------------------------------------------------------------- small pair
* One unit a side, inputs swapped for the -1 term of H = 2 LPF - 1.
* The 14.1 ohm emitter resistors trim the small path's gain. Without them
* the big path reached the output a few percent short of twice the small
* one, and the drawn section's gain flatness at tt read 0.73 dB peak to
* peak. With them it read 0.23 dB, where ideal 11 and 20 ohm resistors
* gave 0.28 and 0.39 dB. The gain_flat bench now reads 0.20 dB at tt.
xqs1 sm_p in_n es1 gnd npn13G2 Nx=1
xqs2 sm_n in_p es2 gnd npn13G2 Nx=1
xrs1 es1 ts gnd rppd w=14.2u l=0.5u
xrs2 es2 ts gnd rppd w=14.2u l=0.5u

* ---------------------------------------------------------------- big quad
* Nx=8 a device keeps re small against Vt/I, which the tune range needs at
* hbt wcs and -20 C. Each device is four Nx=2 units: one Nx=8 instance
* takes a single 10 % area draw, and its gain error between the paths was
* the largest of any group under mismatch.
xq1a1 out_n inv_n em_p gnd npn13G2 Nx=2
xq1a2 out_n inv_n em_p gnd npn13G2 Nx=2
xq1a3 out_n inv_n em_p gnd npn13G2 Nx=2
xq1a4 out_n inv_n em_p gnd npn13G2 Nx=2
xq1b1 out_p inv_p em_p gnd npn13G2 Nx=2
xq1b2 out_p inv_p em_p gnd npn13G2 Nx=2
xq1b3 out_p inv_p em_p gnd npn13G2 Nx=2
xq1b4 out_p inv_p em_p gnd npn13G2 Nx=2
xq1c1 out_p inv_n em_n gnd npn13G2 Nx=2
xq1c2 out_p inv_n em_n gnd npn13G2 Nx=2
xq1c3 out_p inv_n em_n gnd npn13G2 Nx=2
xq1c4 out_p inv_n em_n gnd npn13G2 Nx=2
xq1d1 out_n inv_p em_n gnd npn13G2 Nx=2
xq1d2 out_n inv_p em_n gnd npn13G2 Nx=2
xq1d3 out_n inv_p em_n gnd npn13G2 Nx=2
xq1d4 out_n inv_p em_n gnd npn13G2 Nx=2

* ---------------------------------------------------------------- small quad
* Wired as the big quad, so the sign comes from the swapped pair inputs.
* Nx=1 keeps the pole of the small path's emitter node far out: with Nx=2
* its lag left the section 0.14 dB of AM over the tune range, with Nx=1
* 0.08 dB.
xq3a out_n inv_n sm_p gnd npn13G2 Nx=1
xq3b out_p inv_p sm_p gnd npn13G2 Nx=1
xq3c out_p inv_n sm_n gnd npn13G2 Nx=1
xq3d out_n inv_p sm_n gnd npn13G2 Nx=1

* ---------------------------------------------------------------- C0
* Two antiparallel halves, so the bottom-plate load is the same on both
* nodes. 2 x 66 fF differential centres w0 on 7.5 GHz at the geometric-mean
* cascode current with the node's own capacitance counted.
xc0a em_p em_n cap_cmim w=6.6u l=6.6u
xc0b em_n em_p cap_cmim w=6.6u l=6.6u

* ---------------------------------------------------------------- Cbe compensation
* Q2 takes the emitter nodes on its bases and runs at the V-to-I
* complement, so cascode plus Q2 current per node stays near constant.
* Each half returns through its own cascode to one output, so the Q2
* signal cancels, the load current does not move with the tune, and Q2
* sits near one VBE. Each half's emitter is a port, cmp_a to cmp_d: the
* V-to-I's complementary side sinks it through a unit of its own, which
* sets the half's DC share.
xq2a c2a em_p cmp_a gnd npn13G2 Nx=4
xq2b c2b em_p cmp_b gnd npn13G2 Nx=4
xq2c c2c em_n cmp_c gnd npn13G2 Nx=4
xq2d c2d em_n cmp_d gnd npn13G2 Nx=4
xq4a out_p vq c2a gnd npn13G2 Nx=4
xq4b out_n vq c2b gnd npn13G2 Nx=4
xq4c out_p vq c2c gnd npn13G2 Nx=4
xq4d out_n vq c2d gnd npn13G2 Nx=4

* 0.5 pF between opposite halves ties them at 7.5 GHz, as 1 pF to the
* differential ground, so the Cbe compensation works on the RF signal.
xc2ac cmp_a cmp_c cap_cmim w=18.3u l=18.3u
xc2bd cmp_b cmp_d cap_cmim w=18.3u l=18.3u

* ---------------------------------------------------------------- loads
* 436 ohm, 0.81 to 0.84 mA a side over the tune range, VCC - 0.35 to
* 0.36 V at tt
xrl1 vcc out_p gnd rppd w=2u l=3.1u
xrl2 vcc out_n gnd rppd w=2u l=3.1u

* ---------------------------------------------------------------- tails
* 26.4 uA units on the pair lines at tt, 18 for the big tail and 9 for
* the small.
* The mirror devices are long for matching; the cascodes are short to keep
* the load on the cascode line small.
* The replicas share each tail's gate line and cascode, at two ninths of
* the tail.
xnb1 tbm nbig gnd gnd sg13_hv_nmos w=10u l=1u m=18
xnb2 tb nc tbm gnd sg13_hv_nmos w=5u l=0.5u m=18
xns1 tsm nsmall gnd gnd sg13_hv_nmos w=10u l=1u m=9
xns2 ts nc tsm gnd sg13_hv_nmos w=5u l=0.5u m=9
xnrb1 rbm nbig gnd gnd sg13_hv_nmos w=10u l=1u m=4
xnrb2 rep_big nc rbm gnd sg13_hv_nmos w=5u l=0.5u m=4
xnrs1 rsm nsmall gnd gnd sg13_hv_nmos w=10u l=1u m=2
xnrs2 rep_small nc rsm gnd sg13_hv_nmos w=5u l=0.5u m=2

.ends apf_section
