* ============================================================================
* sequencer_io.sp  sequencer RTL co-simulated through d_cosim
* ============================================================================

.subckt sequencer_io clk rst_n test down inv_a inv_b sel_b test_en
+ mux_sel0 mux_sel1 vdig gnd

* Input bridges at half of vdig
ehalf  half gnd vdig gnd 0.5
aclk   [%vd(clk half)]   [d_clk]   seq_adc
arst   [%vd(rst_n half)] [d_rst_n] seq_adc
atest  [%vd(test half)]  [d_test]  seq_adc
adown  [%vd(down half)]  [d_down]  seq_adc
.model seq_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* Icarus RTL
* Ports follow the module order, inputs first and vector bits MSB first.
* The 110 ps delay plus half of the 80 ps output ramp gives a clock-to-output
* time of 150 ps at the 50% points, as from a real register.
aseq [d_clk d_rst_n d_test d_down]
+    [d_inv_a d_inv_b d_sel_b d_test_en d_mux_sel1 d_mux_sel0] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay=110p
+ sim_args=["$ROOT/build/logic/sequencer.vvp"]

* Output bridges at the corner's vdig
adac [d_inv_a d_inv_b d_sel_b d_test_en d_mux_sel0 d_mux_sel1]
+    [%vd(inv_a_drv gnd) %vd(inv_b_drv gnd) %vd(sel_b_drv gnd)
+     %vd(test_en_drv gnd) %vd(mux_sel0_drv gnd) %vd(mux_sel1_drv gnd)] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2}
+ t_rise=80p t_fall=80p

* Output drivers, defined in logic_inputs.sp, which the deck includes
xdrv inv_a_drv inv_b_drv sel_b_drv test_en_drv mux_sel0_drv mux_sel1_drv
+ inv_a inv_b sel_b test_en mux_sel0 mux_sel1 logic_inputs

.ends sequencer_io
