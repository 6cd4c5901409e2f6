kv_mod at zero input, offset from the first integrator's charge balance
************************************************************************
* mod_offset.sp  kv_mod at zero input, charge-balance offset
************************************************************************
* One mismatch sample runs with chop = 0 and then chop = 1. The mode pin is
* latched while rst is high, so the second run starts from its own supply
* ramp and reset.
.param vin = 0
.param chop = 0
.param ord3 = 0
* cycle 24's p1 is the last that the window to cycle 24 reads
.param cycles = 24.7
.include benches/mod_tb.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(xdut.p1) v(rst) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.xint1.xp) v(xdut.xint1.xn) v(vrefp) v(vrefn)

*---- chopper off
run
rusage time
wrdata offset_chop0.txt v(xdut.p1) v(rst) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.xint1.xp) v(xdut.xint1.xn) v(vrefp) v(vrefn)

*---- chopper on, same sample
alterparam chop = 1
reset
run
rusage time
wrdata offset_chop1.txt v(xdut.p1) v(rst) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.xint1.xp) v(xdut.xint1.xn) v(vrefp) v(vrefn)
.endc
.end
