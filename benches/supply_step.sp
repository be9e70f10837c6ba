* supply_step.sp  phase and gain moved by a 100 mV supply step toward mid-supply
.include lib/fixture.sp
.include lib/logic_inputs.sp
.include lib/state_io.sp
.include lib/cells.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0.894 frf=7.5e9

* Trapezoidal at 8 ps and reltol 1e-3, as in gain_flat
.option method=trap reltol=1e-3
.save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n) v(xdut.comb_p) v(xdut.comb_n)
.include lib/supply_states.sp
.end
