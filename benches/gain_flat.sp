* gain_flat.sp  output amplitude over sixteen static states around the circle
.include lib/fixture.sp
.include lib/state_io.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0.894 frf=7.5e9

* Trapezoidal at 8 ps, reltol kept at 1e-4: with 1e-3 one mismatch sample
* lost its operating point
.option method=trap reltol=1e-4
.save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n)
.include lib/flat_states.sp
.end
