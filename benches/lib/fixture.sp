* ============================================================================
* fixture.sp  supplies, sources and load around the macro
* ============================================================================

* ---------------------------------------------------------------- supplies
* DC supplies: every transient starts from the operating point. Each bench
* checks its log that the point converged, since ngspice otherwise falls
* back silently to a transient one.
vvcc  vcc  0 {vdd+dvcc*dstep}
* A supply step goes toward mid-supply: 3.0 V up to 3.1 V, the others down.
.param dvcc=0 dstep={vdd < 3.15 ? 0.1 : -0.1}
vvdig vdig 0 {vdig}
iiref vcc iref 50u

* ---------------------------------------------------------------- RF source
* 100 ohm differential, 0 dBm available: 0.894 V peak EMF. The carrier
* rises over a 0.4 ns raised cosine: switched on at full level, it left a
* differential step in every AC coupling, which the limiter amplified into
* a drift of tens of mV still leaking into the 4-cycle readings at 2 ns.
* vrfp and vrfn stay as zero-volt sources for the AC and noise runs.
.param ramp=0.4n
vrfp rfs_p rfe_p 0
vrfn rfs_n rfe_n 0
brfp rfe_p 0 v={arf/2*sin(2*pi*frf*time)*(time < ramp ? 0.5-0.5*cos(pi*time/ramp) : 1)}
brfn rfe_n 0 v={-arf/2*sin(2*pi*frf*time)*(time < ramp ? 0.5-0.5*cos(pi*time/ramp) : 1)}
rrfp rfs_p rf_in_p 50
rrfn rfs_n rf_in_n 50

* ---------------------------------------------------------------- next stage
* An npn13G2 pair behind 200 fF coupling capacitors. It runs from a supply
* of its own that follows vvcc and its step, so that the power bench reads
* the macro alone.
vvcc_load vcc_load 0 {vdd+dvcc*dstep}
xcl_p rf_out_p ld_p cap_cmim w=11.5u l=11.5u
xcl_n rf_out_n ld_n cap_cmim w=11.5u l=11.5u
xrl_p ld_p vld 0 rppd w=0.5u l=10u
xrl_n ld_n vld 0 rppd w=0.5u l=10u
vvld vld vcc_load -1.2
xql_p vcc_load ld_p tl 0 npn13G2 Nx=2
xql_n vcc_load ld_n tl 0 npn13G2 Nx=2
itl tl 0 1m

* ---------------------------------------------------------------- macro
xdut rf_in_p rf_in_n rf_out_p rf_out_n vta_p vta_n vtb_p vtb_n iref dc_test
+ inv_a inv_b sel_b test_en mux_sel0 mux_sel1 vcc vdig 0 comet_shift

* ---------------------------------------------------------------- tester load
rtest dc_test 0 1meg
ctest dc_test 0 10p
