* ============================================================================
* state_io.sp  tune and logic wiring of the static-state benches
* ============================================================================
* Both paths take the same tune code, from 1 kohm sources, with the common
* mode held 1.0 V below VCC as the supply moves.
vtac vtac vcc -1.0
rtap td_p vta_p 1k
rtan td_n vta_n 1k
rtbp td_p vtb_p 1k
rtbn td_n vtb_n 1k

* Run mode, quad lines from inva_s, invb_s and selb_s
vten  ten_s 0 0
xlogic inva_s invb_s selb_s ten_s ten_s ten_s
+ inv_a inv_b sel_b test_en mux_sel0 mux_sel1 logic_inputs
