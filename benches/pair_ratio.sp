* pair_ratio.sp  test mode: pair ratios read at the DC pin
.include lib/fixture.sp
.include lib/logic_inputs.sp
.include lib/sequencer_io.sp
.include ../design/path.sp
.include ../design/comet_shift.sp
.param arf=0 frf=7.5e9 tclk=250n

* ---------------------------------------------------------------- tune
* Mid-range, quiet
vtac vtac vcc -1.0
rtap vtac vta_p 1k
rtan vtac vta_n 1k
rtbp vtac vtb_p 1k
rtbn vtac vtb_n 1k

* ---------------------------------------------------------------- tester
* Test mode from reset, four 4 MHz tester clocks after one in reset: A big,
* A small, B big, B small. The RF input is quiet, so the step can grow to
* 1 ns: the error read 0.10514 % at tt as at 200 ps, in 2739 steps against
* 7558.
xseq clk rst_n test down inv_a inv_b sel_b test_en mux_sel0 mux_sel1 vdig 0 sequencer_io
vclk clk 0 pulse(0 {vdig} 2n 1n 1n {tclk/2} {tclk})
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdig})
vtest test 0 {vdig}
vdown down 0 0

.save v(dc_test)
.control
tran 1n 1.26u 0 1n
rusage all
meas tran a_big find v(dc_test) at=500n
meas tran a_small find v(dc_test) at=750n
meas tran b_big find v(dc_test) at=1000n
meas tran b_small find v(dc_test) at=1250n
let ratio_a = a_big/a_small
let ratio_b = b_big/b_small
let error_a = 100*abs(ratio_a/2 - 1)
let error_b = 100*abs(ratio_b/2 - 1)
let error_pct = error_a
if error_b > error_a
  let error_pct = error_b
end
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
echo "error_pct = $&error_pct"
.endc
.end
