* tune_range.sp  each path at both tune extremes, 7 and 8 GHz
.include lib/fixture.sp
.include lib/logic_inputs.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0.894 frf=7e9

* ---------------------------------------------------------------- logic levels
* Run mode, path A selected, nothing inverted
vlog lg0 0 0
xlogic lg0 lg0 lg0 lg0 lg0 lg0 inv_a inv_b sel_b test_en mux_sel0 mux_sel1 logic_inputs

* ---------------------------------------------------------------- tune
* Both paths step from the bottom to the top of the range at 3.6 ns.
vtac vtac vcc -1.0
vtap vtap_s vtac pwl(0 -0.15 2.6n -0.15 3.6n 0.15)
vtan vtan_s vtac pwl(0 0.15 2.6n 0.15 3.6n -0.15)
rtap vtap_s vta_p 1k
rtan vtan_s vta_n 1k
rtbp vtap_s vtb_p 1k
rtbn vtan_s vtb_n 1k

* Trapezoidal at 8 ps, as the other transient benches
.option method=trap reltol=1e-3
.save v(rf_in_p) v(rf_in_n) v(xdut.a_p) v(xdut.a_n) v(xdut.b_p) v(xdut.b_n)
+ @q.xdut.xpa.xs1.xq1a1.qnpn13g2[ic] @q.xdut.xpa.xs1.xq1a2.qnpn13g2[ic] @q.xdut.xpa.xs1.xq1a3.qnpn13g2[ic]
+ @q.xdut.xpa.xs1.xq1a4.qnpn13g2[ic] @q.xdut.xpa.xs1.xq1b1.qnpn13g2[ic] @q.xdut.xpa.xs1.xq1b2.qnpn13g2[ic]
+ @q.xdut.xpa.xs1.xq1b3.qnpn13g2[ic] @q.xdut.xpa.xs1.xq1b4.qnpn13g2[ic] @q.xdut.xpa.xs1.xq2a.qnpn13g2[ic] @q.xdut.xpa.xs1.xq2b.qnpn13g2[ic]

.control
set wr_singlescale
set wr_vecnames
alterparam frf = 7e9
reset
tran 1p 6.6n 0 8p
rusage all
let vin = v(rf_in_p) - v(rf_in_n)
let va = v(xdut.a_p) - v(xdut.a_n)
let vb = v(xdut.b_p) - v(xdut.b_n)
wrdata range_7e9.txt vin va vb
let node = @q.xdut.xpa.xs1.xq1a1.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1a2.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1a3.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1a4.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b1.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b2.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b3.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b4.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq2a.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq2b.qnpn13g2[ic]
meas tran node_low7 avg node from=1.5n to=2.6n
meas tran node_high7 avg node from=5.1n to=6.6n
let node_low_ma = 1000*node_low7
let node_high_ma = 1000*node_high7
echo "node_low_ma_7ghz = $&node_low_ma"
echo "node_high_ma_7ghz = $&node_high_ma"
alterparam frf = 8e9
reset
tran 1p 6.6n 0 8p
rusage all
let vin = v(rf_in_p) - v(rf_in_n)
let va = v(xdut.a_p) - v(xdut.a_n)
let vb = v(xdut.b_p) - v(xdut.b_n)
wrdata range_8e9.txt vin va vb
let node = @q.xdut.xpa.xs1.xq1a1.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1a2.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1a3.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1a4.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b1.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b2.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b3.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq1b4.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq2a.qnpn13g2[ic] + @q.xdut.xpa.xs1.xq2b.qnpn13g2[ic]
meas tran node_low8 avg node from=1.5n to=2.6n
meas tran node_high8 avg node from=5.1n to=6.6n
let node_low_ma = 1000*node_low8
let node_high_ma = 1000*node_high8
echo "node_low_ma_8ghz = $&node_low_ma"
echo "node_high_ma_8ghz = $&node_high_ma"
.endc
.end
