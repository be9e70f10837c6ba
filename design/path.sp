* ============================================================================
* path.sp  one phase-shifter path: two sections, tune and followers
* ============================================================================
.subckt path in_p in_n out_p out_n inv_p inv_n vt_p vt_n rep_big rep_small
+ vq vql vpin vcc nb nc nbig nsmall gnd

* ---------------------------------------------------------------- first section
* Its quad takes the path's invert control.
xs1 in_p in_n s1_p s1_n inv_p inv_n vq e1_p e1_n c1a c1b c1c c1d rep_big
+ rep_small vcc nbig nsmall nc gnd apf_section
xv1 vt_p vt_n e1_p e1_n c1a c1b c1c c1d vcc nb nc gnd vtoi
xf1 s1_p s1_n f1_p f1_n vcc nb nc gnd follower

* ---------------------------------------------------------------- interstage coupling
* The section output level moves with the tune, and offsets must not pass
* into the next pairs, so every stage after the filter is AC-coupled.
xk1 f1_p f1_n k1_p k1_n vpin gnd coupling

* ---------------------------------------------------------------- second section
* Quad held straight by the bias levels.
xs2 k1_p k1_n s2_p s2_n vql vq vq e2_p e2_n c2a c2b c2c c2d rep_big
+ rep_small vcc nbig nsmall nc gnd apf_section
xv2 vt_p vt_n e2_p e2_n c2a c2b c2c c2d vcc nb nc gnd vtoi
xf2 s2_p s2_n f2_p f2_n vcc nb nc gnd follower
xk2 f2_p f2_n out_p out_n vpin gnd coupling

* ---------------------------------------------------------------- wire estimate
* Interstage runs between the sections and towards the combiner
cw_k1p k1_p gnd 15f
cw_k1n k1_n gnd 15f
cw_op out_p gnd 25f
cw_on out_n gnd 25f
.ends path
