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

* Logic through 300 ohm, as from a register's output driver
vten  ten_s 0 0
rinva inva_s inv_a 300
rinvb invb_s inv_b 300
rselb selb_s sel_b 300
rten  ten_s test_en 300
rms0  ten_s mux_sel0 300
rms1  ten_s mux_sel1 300
