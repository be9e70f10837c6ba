* ============================================================================
* test_mux.sp  replica current multiplexer for production test
* ============================================================================

.subckt test_mux rep_abig rep_asmall rep_bbig rep_bsmall en en_n s0 s0_n s1 s1_n
+ dc_test vcc gnd

* ---------------------------------------------------------------- sense mirror
* The cascode gates sit rcas*I below the mirror gate instead of one VGS, so the
* switch and the replica keep their headroom at 3.0 V and -20 C. The cascodes
* are twice as wide as the mirror pair, which leaves the pair saturated at
* the small replicas' 106 uA and holds the big/small ratio error near 0.03 %.
xm_in   mid_in   mgate  vcc      vcc      sg13_hv_pmos w=400u l=1u ng=40
xm_out  mid_out  mgate  vcc      vcc      sg13_hv_pmos w=400u l=1u ng=40
xmc_in  mgate    cgate  mid_in   mid_in   sg13_hv_pmos w=800u l=1u ng=80
xmc_out dc_test  cgate  mid_out  mid_out  sg13_hv_pmos w=800u l=1u ng=80
xrcas   mgate    cgate  gnd      rppd w=2u l=12.04u

* ---------------------------------------------------------------- sense resistor
* 1.25 kohm puts 0.265 V on dc_test for the big replicas' 212 uA at tt
xrsense dc_test  gnd    gnd      rppd w=2u l=9.42u

* ---------------------------------------------------------------- mirror off outside test mode
xm_off  mgate    en     vcc      vcc      sg13_hv_pmos w=2u l=0.5u

* ---------------------------------------------------------------- replica switches
* Bodies must stay on VCC, because an idle replica node sits at VCC.
xsw_abig    cgate  sel_abig_n    rep_abig    vcc  sg13_hv_pmos w=300u l=0.5u ng=30
xsw_asmall  cgate  sel_asmall_n  rep_asmall  vcc  sg13_hv_pmos w=300u l=0.5u ng=30
xsw_bbig    cgate  sel_bbig_n    rep_bbig    vcc  sg13_hv_pmos w=300u l=0.5u ng=30
xsw_bsmall  cgate  sel_bsmall_n  rep_bsmall  vcc  sg13_hv_pmos w=300u l=0.5u ng=30

xhold_abig    vcc  hold_abig_n    rep_abig    vcc  sg13_hv_pmos w=10u l=0.5u ng=2
xhold_asmall  vcc  hold_asmall_n  rep_asmall  vcc  sg13_hv_pmos w=10u l=0.5u ng=2
xhold_bbig    vcc  hold_bbig_n    rep_bbig    vcc  sg13_hv_pmos w=10u l=0.5u ng=2
xhold_bsmall  vcc  hold_bsmall_n  rep_bsmall  vcc  sg13_hv_pmos w=10u l=0.5u ng=2

* ---------------------------------------------------------------- select decode
* sel_X_n = nand(en, state X), hold_X_n = not(en and (state not X))

* A big, state 0
xna_abig_p1  sel_abig_n  en    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_abig_p2  sel_abig_n  s1_n  vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_abig_p3  sel_abig_n  s0_n  vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_abig_n1  sel_abig_n  en    na_abig_1  gnd  sg13_hv_nmos w=3u l=0.5u
xna_abig_n2  na_abig_1   s1_n  na_abig_2  gnd  sg13_hv_nmos w=3u l=0.5u
xna_abig_n3  na_abig_2   s0_n  gnd        gnd  sg13_hv_nmos w=3u l=0.5u
xoa_abig_p1  hold_abig_n  en    vcc        vcc  sg13_hv_pmos w=2u l=0.5u
xoa_abig_p2  hold_abig_n  s1    oa_abig_1  vcc  sg13_hv_pmos w=4u l=0.5u
xoa_abig_p3  oa_abig_1    s0    vcc        vcc  sg13_hv_pmos w=4u l=0.5u
xoa_abig_n1  hold_abig_n  en    oa_abig_2  gnd  sg13_hv_nmos w=2u l=0.5u
xoa_abig_n2  oa_abig_2    s1    gnd        gnd  sg13_hv_nmos w=2u l=0.5u
xoa_abig_n3  oa_abig_2    s0    gnd        gnd  sg13_hv_nmos w=2u l=0.5u

* A small, state 1
xna_asmall_p1  sel_asmall_n  en    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_asmall_p2  sel_asmall_n  s1_n  vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_asmall_p3  sel_asmall_n  s0    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_asmall_n1  sel_asmall_n  en    na_asmall_1  gnd  sg13_hv_nmos w=3u l=0.5u
xna_asmall_n2  na_asmall_1   s1_n  na_asmall_2  gnd  sg13_hv_nmos w=3u l=0.5u
xna_asmall_n3  na_asmall_2   s0    gnd          gnd  sg13_hv_nmos w=3u l=0.5u
xoa_asmall_p1  hold_asmall_n  en    vcc          vcc  sg13_hv_pmos w=2u l=0.5u
xoa_asmall_p2  hold_asmall_n  s1    oa_asmall_1  vcc  sg13_hv_pmos w=4u l=0.5u
xoa_asmall_p3  oa_asmall_1    s0_n  vcc          vcc  sg13_hv_pmos w=4u l=0.5u
xoa_asmall_n1  hold_asmall_n  en    oa_asmall_2  gnd  sg13_hv_nmos w=2u l=0.5u
xoa_asmall_n2  oa_asmall_2    s1    gnd          gnd  sg13_hv_nmos w=2u l=0.5u
xoa_asmall_n3  oa_asmall_2    s0_n  gnd          gnd  sg13_hv_nmos w=2u l=0.5u

* B big, state 2
xna_bbig_p1  sel_bbig_n  en    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_bbig_p2  sel_bbig_n  s1    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_bbig_p3  sel_bbig_n  s0_n  vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_bbig_n1  sel_bbig_n  en    na_bbig_1  gnd  sg13_hv_nmos w=3u l=0.5u
xna_bbig_n2  na_bbig_1   s1    na_bbig_2  gnd  sg13_hv_nmos w=3u l=0.5u
xna_bbig_n3  na_bbig_2   s0_n  gnd        gnd  sg13_hv_nmos w=3u l=0.5u
xoa_bbig_p1  hold_bbig_n  en    vcc        vcc  sg13_hv_pmos w=2u l=0.5u
xoa_bbig_p2  hold_bbig_n  s1_n  oa_bbig_1  vcc  sg13_hv_pmos w=4u l=0.5u
xoa_bbig_p3  oa_bbig_1    s0    vcc        vcc  sg13_hv_pmos w=4u l=0.5u
xoa_bbig_n1  hold_bbig_n  en    oa_bbig_2  gnd  sg13_hv_nmos w=2u l=0.5u
xoa_bbig_n2  oa_bbig_2    s1_n  gnd        gnd  sg13_hv_nmos w=2u l=0.5u
xoa_bbig_n3  oa_bbig_2    s0    gnd        gnd  sg13_hv_nmos w=2u l=0.5u

* B small, state 3
xna_bsmall_p1  sel_bsmall_n  en    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_bsmall_p2  sel_bsmall_n  s1    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_bsmall_p3  sel_bsmall_n  s0    vcc  vcc  sg13_hv_pmos w=2u l=0.5u
xna_bsmall_n1  sel_bsmall_n  en    na_bsmall_1  gnd  sg13_hv_nmos w=3u l=0.5u
xna_bsmall_n2  na_bsmall_1   s1    na_bsmall_2  gnd  sg13_hv_nmos w=3u l=0.5u
xna_bsmall_n3  na_bsmall_2   s0    gnd          gnd  sg13_hv_nmos w=3u l=0.5u
xoa_bsmall_p1  hold_bsmall_n  en    vcc          vcc  sg13_hv_pmos w=2u l=0.5u
xoa_bsmall_p2  hold_bsmall_n  s1_n  oa_bsmall_1  vcc  sg13_hv_pmos w=4u l=0.5u
xoa_bsmall_p3  oa_bsmall_1    s0_n  vcc          vcc  sg13_hv_pmos w=4u l=0.5u
xoa_bsmall_n1  hold_bsmall_n  en    oa_bsmall_2  gnd  sg13_hv_nmos w=2u l=0.5u
xoa_bsmall_n2  oa_bsmall_2    s1_n  gnd          gnd  sg13_hv_nmos w=2u l=0.5u
xoa_bsmall_n3  oa_bsmall_2    s0_n  gnd          gnd  sg13_hv_nmos w=2u l=0.5u

* ---------------------------------------------------------------- wire estimate
cw_rep_abig    rep_abig    gnd  20f
cw_rep_asmall  rep_asmall  gnd  20f
cw_rep_bbig    rep_bbig    gnd  20f
cw_rep_bsmall  rep_bsmall  gnd  20f
cw_cgate       cgate       gnd  10f
cw_mgate       mgate       gnd  5f
cw_dc_test     dc_test     gnd  10f

.ends test_mux
