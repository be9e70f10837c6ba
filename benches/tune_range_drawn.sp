* tune_range_drawn.sp  tune range with the drawn section in all four places
* The section's configuration supplies the extracted apf_section alone, so
* every other cell of the macro is included here.
.include ../design/bias.sp
.include ../design/ppf.sp
.include ../design/vtoi.sp
.include ../design/follower.sp
.include ../design/combiner.sp
.include ../design/level_shift.sp
.include ../design/quad_driver.sp
.include ../design/test_mux.sp
.include ../design/coupling.sp
.include ../design/limiter.sp
.include tune_range.sp
