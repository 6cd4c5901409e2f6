first integrator offset, open loop, chopper off, on and off again
************************************************************************
* int1_offset.sp  first integrator offset from its open-loop drift
************************************************************************
* The same draw runs with chop = 0, chop = 1 and chop = 0 again. The mode
* pin is latched while rst is high, so each run starts from its own reset.
.param chop = 0
.include benches/offset_tb.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(p1) v(rst) v(y1p) v(y1n)
run
wrdata offset_straight.txt v(p1) v(rst) v(y1p) v(y1n)
alterparam chop = 1
reset
run
wrdata offset_chopped.txt v(p1) v(rst) v(y1p) v(y1n)
alterparam chop = 0
reset
run
wrdata offset_again.txt v(p1) v(rst) v(y1p) v(y1n)
.endc
.end
