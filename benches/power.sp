* power.sp  supply power of the macro in operation
.include lib/fixture.sp
.include lib/logic_inputs.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0.894 frf=7.5e9 vtd=0.3

* ---------------------------------------------------------------- tune
* Both paths at the top of the tune range
vtac vtac vcc -1.0
vtap vtap_s vtac {vtd/2}
vtan vtan_s vtac {-vtd/2}
rtap vtap_s vta_p 1k
rtan vtan_s vta_n 1k
vtbp vtbp_s vtac {vtd/2}
vtbn vtbn_s vtac {-vtd/2}
rtbp vtbp_s vtb_p 1k
rtbn vtbn_s vtb_n 1k

* ---------------------------------------------------------------- logic levels
* Run mode, path A selected, nothing inverted
vlog lg0 0 0
xlogic lg0 lg0 lg0 lg0 lg0 lg0 inv_a inv_b sel_b test_en mux_sel0 mux_sel1 logic_inputs

.control
tran 1p 6n 0 4p
rusage all
let supply = -(v(vcc)*i(vvcc) + v(vdig)*i(vvdig))
meas tran pavg avg supply from=1n to=6n
meas tran ivcc avg i(vvcc) from=1n to=6n
let total_mw = 1000*pavg
let vcc_ma = -1000*ivcc
echo "total_mw = $&total_mw"
echo "vcc_ma = $&vcc_ma"
.endc
.end
