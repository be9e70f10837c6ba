* supply_step.sp  phase and gain moved by a 100 mV supply step toward mid-supply
.include lib/fixture.sp
.include lib/state_io.sp
.include lib/steps_supply.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0.894 frf=7.5e9

* Trapezoidal at 8 ps: within 0.001 dB of gear at 4 ps here, half the steps
.option method=trap reltol=1e-3
.save v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n)
.control
set wr_singlescale
set wr_vecnames
tran 1p 22.5n 0 8p
rusage all
let vin = v(rf_in_p) - v(rf_in_n)
let vout = v(rf_out_p) - v(rf_out_n)
wrdata supply_base.txt vin vout
alterparam dvcc = 1
reset
tran 1p 22.5n 0 8p
rusage all
let vin = v(rf_in_p) - v(rf_in_n)
let vout = v(rf_out_p) - v(rf_out_n)
wrdata supply_step.txt vin vout
.endc
.end
