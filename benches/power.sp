* power.sp  supply power of the macro in operation, over the tune range
.include lib/fixture.sp
.include lib/logic_inputs.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0.894 frf=7.5e9

* ---------------------------------------------------------------- tune
* In operation each path sweeps its whole tune range every period, and the
* supply current may depend on the code. Both paths step together through
* the nine calibration codes, -0.3 to +0.3 V in 75 mV steps, up and then
* down, with the carrier on: the serrodyne ramps the code up for one sign
* of offset and down for the other. The first code is held 1.5 ns
* (operating point, carrier ramp), each later one 1 ns with 0.1 ns edges,
* and the power is read over the last 0.5 ns of each hold. A code's figure
* is the mean of its reading on the way up and on the way down, so that a
* supply current that settles more slowly than a hold leans neither way.
* The row's figure is the mean of the nine codes, each with the weight that
* it has in one sawtooth period; the largest and smallest codes are
* printed beside it.
vtac vtac vcc -1.0
vcode code 0 pwl(0 -0.3 1.5n -0.3 1.6n -0.225 2.5n -0.225 2.6n -0.15
+ 3.5n -0.15 3.6n -0.075 4.5n -0.075 4.6n 0 5.5n 0 5.6n 0.075 6.5n 0.075
+ 6.6n 0.15 7.5n 0.15 7.6n 0.225 8.5n 0.225 8.6n 0.3 9.5n 0.3 9.6n 0.3
+ 10.5n 0.3 10.6n 0.225 11.5n 0.225 11.6n 0.15 12.5n 0.15 12.6n 0.075
+ 13.5n 0.075 13.6n 0 14.5n 0 14.6n -0.075 15.5n -0.075 15.6n -0.15
+ 16.5n -0.15 16.6n -0.225 17.5n -0.225 17.6n -0.3 18.5n -0.3)
etap vtap_s vtac code 0 0.5
etan vtan_s vtac code 0 -0.5
rtap vtap_s vta_p 1k
rtan vtan_s vta_n 1k
etbp vtbp_s vtac code 0 0.5
etbn vtbn_s vtac code 0 -0.5
rtbp vtbp_s vtb_p 1k
rtbn vtbn_s vtb_n 1k

* ---------------------------------------------------------------- logic levels
* Run mode, path A selected, nothing inverted
vlog lg0 0 0
xlogic lg0 lg0 lg0 lg0 lg0 lg0 inv_a inv_b sel_b test_en mux_sel0 mux_sel1 logic_inputs

.control
tran 1p 18.5n 0 4p
rusage all
let supply = -(v(vcc)*i(vvcc) + v(vdig)*i(vvdig))
meas tran p0 avg supply from=1.0n to=1.5n
meas tran p1 avg supply from=2.0n to=2.5n
meas tran p2 avg supply from=3.0n to=3.5n
meas tran p3 avg supply from=4.0n to=4.5n
meas tran p4 avg supply from=5.0n to=5.5n
meas tran p5 avg supply from=6.0n to=6.5n
meas tran p6 avg supply from=7.0n to=7.5n
meas tran p7 avg supply from=8.0n to=8.5n
meas tran p8 avg supply from=9.0n to=9.5n
meas tran p9 avg supply from=10.0n to=10.5n
meas tran p10 avg supply from=11.0n to=11.5n
meas tran p11 avg supply from=12.0n to=12.5n
meas tran p12 avg supply from=13.0n to=13.5n
meas tran p13 avg supply from=14.0n to=14.5n
meas tran p14 avg supply from=15.0n to=15.5n
meas tran p15 avg supply from=16.0n to=16.5n
meas tran p16 avg supply from=17.0n to=17.5n
meas tran p17 avg supply from=18.0n to=18.5n
meas tran ivcc avg i(vvcc) from=1.0n to=18.5n
let pmw = vector(9)
let pmw[0] = 500*(p0 + p17)
let pmw[1] = 500*(p1 + p16)
let pmw[2] = 500*(p2 + p15)
let pmw[3] = 500*(p3 + p14)
let pmw[4] = 500*(p4 + p13)
let pmw[5] = 500*(p5 + p12)
let pmw[6] = 500*(p6 + p11)
let pmw[7] = 500*(p7 + p10)
let pmw[8] = 500*(p8 + p9)
let total_mw = mean(pmw)
let max_mw = vecmax(pmw)
let min_mw = vecmin(pmw)
let bottom_mw = pmw[0]
let mid_mw = pmw[4]
let top_mw = pmw[8]
let vcc_ma = -1000*ivcc
echo "total_mw = $&total_mw"
echo "max_mw = $&max_mw"
echo "min_mw = $&min_mw"
echo "bottom_mw = $&bottom_mw"
echo "mid_mw = $&mid_mw"
echo "top_mw = $&top_mw"
echo "vcc_ma = $&vcc_ma"
.endc
.end
