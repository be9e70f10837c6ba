* gain_flat.sp  output amplitude over sixteen static states around the circle
.include lib/fixture.sp
.include lib/logic_inputs.sp
.include lib/state_io.sp
.include lib/cells.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0.894 frf=7.5e9

* Trapezoidal at 8 ps and reltol 1e-3: 0.025 dB off 1e-4 at tt, with 286
* time points a state against 425 (design notes 1.13)
.option method=trap reltol=1e-3
.save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n) v(xdut.comb_p) v(xdut.comb_n)
.include lib/flat_states.sp
.end
