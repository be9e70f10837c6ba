* ============================================================================
* static_logic.sp  logic inputs held by 1.2 V sources
* ============================================================================
* Each control comes through 300 ohm, as from a register's output driver.
vinva   inva_s 0 {inva*vdig}
vinvb   invb_s 0 {invb*vdig}
vselb   selb_s 0 {selb*vdig}
vten    ten_s  0 0
rinva   inva_s inv_a 300
rinvb   invb_s inv_b 300
rselb   selb_s sel_b 300
rten    ten_s  test_en 300
rms0    ten_s  mux_sel0 300
rms1    ten_s  mux_sel1 300
