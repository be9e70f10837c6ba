* ============================================================================
* comet_shift.sp  analog top of the serrodyne frequency-offset macro
* ============================================================================
.subckt comet_shift rf_in_p rf_in_n rf_out_p rf_out_n vtune_a_p vtune_a_n
+ vtune_b_p vtune_b_n iref dc_test inv_a inv_b sel_b test_en mux_sel0 mux_sel1
+ vcc vdig gnd

* ---------------------------------------------------------------- bias
xbias iref nb nc nbig nsmall vq vql vpin vcc gnd bias

* ---------------------------------------------------------------- quadrature drive
xppf rf_in_p rf_in_n i_p i_n q_p q_n vpin gnd ppf

* ---------------------------------------------------------------- paths
* Path A on the in-phase drive, path B on the quadrature drive
xpa i_p i_n a_p a_n inva_p inva_n vtune_a_p vtune_a_n rab ras
+ vq vql vpin vcc nb nc nbig nsmall gnd path
xpb q_p q_n b_p b_n invb_p invb_n vtune_b_p vtune_b_n rbb rbs
+ vq vql vpin vcc nb nc nbig nsmall gnd path

* ---------------------------------------------------------------- output
xcomb a_p a_n b_p b_n selb_p selb_n comb_p comb_n vcc nb nc gnd combiner
xlim comb_p comb_n rf_out_p rf_out_n vq vcc nb nc gnd limiter

* ---------------------------------------------------------------- level shifters
xlsa inv_a lsa_h lsa_hn vcc vdig gnd level_shift
xlsb inv_b lsb_h lsb_hn vcc vdig gnd level_shift
xlss sel_b lss_h lss_hn vcc vdig gnd level_shift
xlst test_en en en_n vcc vdig gnd level_shift
xls0 mux_sel0 s0 s0_n vcc vdig gnd level_shift
xls1 mux_sel1 s1 s1_n vcc vdig gnd level_shift

* ---------------------------------------------------------------- quad drivers
xqda lsa_h lsa_hn inva_p inva_n vcc nb nc gnd quad_driver
xqdb lsb_h lsb_hn invb_p invb_n vcc nb nc gnd quad_driver
xqds lss_h lss_hn selb_p selb_n vcc nb nc gnd quad_driver

* ---------------------------------------------------------------- production test
xmux rab ras rbb rbs en en_n s0 s0_n s1 s1_n dc_test vcc gnd test_mux

* ---------------------------------------------------------------- wire estimate
* Long runs of the quadrature drive and the switch controls
cw_ip i_p gnd 15f
cw_in i_n gnd 15f
cw_qp q_p gnd 15f
cw_qn q_n gnd 15f
cw_sap inva_p gnd 20f
cw_san inva_n gnd 20f
cw_sbp invb_p gnd 20f
cw_sbn invb_n gnd 20f
cw_ssp selb_p gnd 20f
cw_ssn selb_n gnd 20f
.ends comet_shift
