************************************************************************
* mod_run.inc  kv_mod DC run: power over the window and the record
************************************************************************
* Device bypass is left off. With it, a large step in p1 once left the
* second comparator's latch at its midpoint, where the skipped device
* updates held it, and the bit changed within its cycle (design notes 7.6).

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(xdut.p1) v(rst) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(dout2) v(xdut.y3p) v(xdut.y3n) v(vdd) i(vdd) v(vrefp) i(vrefps) v(vrefn) i(vrefns)
run

* cycle 0 is the first p1 after reset, at tclk + 8 tper
let t40  = tclk + 48*tper
let t241 = tclk + 249*tper
let pw   = -v(vdd)*i(vdd) - v(vrefp)*i(vrefps) - v(vrefn)*i(vrefns)
meas tran power_avg avg pw from=$&t40 to=$&t241
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"
wrdata mod_tran.txt v(xdut.p1) v(rst) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(dout2) v(xdut.y3p) v(xdut.y3n)
.endc
