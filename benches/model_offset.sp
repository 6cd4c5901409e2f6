first integrator residual offset with the chopper running, for the model
************************************************************************
* model_offset.sp  chopped first integrator offset for the model
************************************************************************
.param chop = 1
.include benches/offset_tb.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(p1) v(rst) v(y1p) v(y1n)
run
wrdata offset_chopped.txt v(p1) v(rst) v(y1p) v(y1n)
.endc
.end
