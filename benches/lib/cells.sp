* cells.sp  the schematic of every leaf cell of the macro
* A configuration of one drawn block lists that block alone, and signoff
* drops the deck's copy of every cell that it supplies: so the macro's
* configuration simulates none of these, and a block's configuration all
* but its own.
.include ../../design/bias.sp
.include ../../design/ppf.sp
.include ../../design/apf_section.sp
.include ../../design/vtoi.sp
.include ../../design/follower.sp
.include ../../design/coupling.sp
.include ../../design/combiner.sp
.include ../../design/limiter.sp
.include ../../design/level_shift.sp
.include ../../design/quad_driver.sp
.include ../../design/test_mux.sp
