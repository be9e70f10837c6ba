* ============================================================================
* level_shift.sp  1.2 V to VCC cross-coupled level shifter
* ============================================================================

.subckt level_shift in hv hv_n vcc vdig gnd

* ---------------------------------------------------------------------------
* Input inverter on vdig
* ---------------------------------------------------------------------------
* The PMOS is wide because an sg13_hv PMOS has little overdrive at 1.08 V
* and -20 C, and this inverter sets the delay of the falling input.
xin_n     in_n    in      gnd     gnd   sg13_hv_nmos w=2u    l=0.45u
xin_p     in_n    in      vdig    vdig  sg13_hv_pmos w=24u   l=0.45u

* ---------------------------------------------------------------------------
* Cross-coupled shifter
* ---------------------------------------------------------------------------
* The pull-downs only see vdig on their gates, so the loads are kept weak
* enough to lose by about 3:1 at slow_cold.
xpull     lat_n   in      gnd     gnd   sg13_hv_nmos w=6u    l=0.45u
xpull_n   lat     in_n    gnd     gnd   sg13_hv_nmos w=6u    l=0.45u
xload     lat_n   lat     vcc     vcc   sg13_hv_pmos w=0.4u  l=0.5u
xload_n   lat     lat_n   vcc     vcc   sg13_hv_pmos w=0.4u  l=0.5u

* Output buffers
* The first inverters switch near 1 V, so each one sees the slowly rising
* latch node early and hv and hv_n change within about 80 ps of each other.
xpre_n    pre_n   lat     gnd     gnd   sg13_hv_nmos w=3u    l=0.45u
xpre_p    pre_n   lat     vcc     vcc   sg13_hv_pmos w=0.6u  l=0.45u
xpreb_n   pre     lat_n   gnd     gnd   sg13_hv_nmos w=3u    l=0.45u
xpreb_p   pre     lat_n   vcc     vcc   sg13_hv_pmos w=0.6u  l=0.45u
xhv_n     hv      pre_n   gnd     gnd   sg13_hv_nmos w=2u    l=0.45u
xhv_p     hv      pre_n   vcc     vcc   sg13_hv_pmos w=5u    l=0.45u
xhvb_n    hv_n    pre     gnd     gnd   sg13_hv_nmos w=2u    l=0.45u
xhvb_p    hv_n    pre     vcc     vcc   sg13_hv_pmos w=5u    l=0.45u

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cw_hv     hv      gnd 3f
cw_hv_n   hv_n    gnd 3f
cw_lat    lat     gnd 1f
cw_lat_n  lat_n   gnd 1f
cw_in_n   in_n    gnd 1f

.ends level_shift
