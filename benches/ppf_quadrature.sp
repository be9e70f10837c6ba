* ppf_quadrature.sp  quadrature error and I/Q balance of the filter in the macro
.include lib/fixture.sp
.include lib/logic_inputs.sp
.include lib/state_io.sp
.include lib/cells.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0 frf=7.5e9

* ---------------------------------------------------------------- state
* Path A selected, nothing inverted, both paths at mid code. The filter
* drives the paths' own inputs and the macro's wire loads.
vselb selb_s 0 0
vinva inva_s 0 0
vinvb invb_s 0 0
vtdp td_p vtac 0
vtdn td_n vtac 0

.save v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n)

* ---------------------------------------------------------------- run
* 1 V differential EMF through the fixture's 100 ohm source. Q is read
* against I: the ideal filter puts Q 90 deg behind I.
.control
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5
alter @vrfn[acphase] = 180
ac lin 21 7e9 8e9
rusage all
let vi = v(xdut.i_p) - v(xdut.i_n)
let vq = v(xdut.q_p) - v(xdut.q_n)
let error = 180 / pi * ph(vq / vi) + 90
let balance = db(vq / vi)
let fq = real(frequency)
meas ac quad_error_7p0_deg find error at=7e9
meas ac quad_error_7p5_deg find error at=7.5e9
meas ac quad_error_8p0_deg find error at=8e9
meas ac gain_balance_7p0_db find balance at=7e9
meas ac gain_balance_7p5_db find balance at=7.5e9
meas ac gain_balance_8p0_db find balance at=8e9
let quad_error_worst_deg = vecmax(abs(error))
let gain_balance_worst_db = vecmax(abs(balance))
echo "quad_error_worst_deg = $&quad_error_worst_deg"
echo "gain_balance_worst_db = $&gain_balance_worst_db"
.endc
.end
