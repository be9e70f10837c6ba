* ============================================================================
* logic_inputs.sp  register drivers of the six logic inputs
* ============================================================================
* Each input comes through 300 ohm, as from a register's output driver. The
* bench or harness holds or drives the source nodes.
.subckt logic_inputs inv_a_s inv_b_s sel_b_s test_en_s mux_sel0_s mux_sel1_s
+ inv_a inv_b sel_b test_en mux_sel0 mux_sel1
rinv_a    inv_a_s    inv_a    300
rinv_b    inv_b_s    inv_b    300
rsel_b    sel_b_s    sel_b    300
rtest_en  test_en_s  test_en  300
rmux_sel0 mux_sel0_s mux_sel0 300
rmux_sel1 mux_sel1_s mux_sel1 300
.ends logic_inputs
