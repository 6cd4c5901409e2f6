************************************************************************
* step_run.inc  first integrator step run, recorded from cycle 0
************************************************************************
* The deck that includes this sets tstop and chop.
.include spice/kv_int1.spice
.include spice/kv_int2.spice
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.param tper  = {1/fclk}
.param tclk  = 3u
.param trel  = {tclk + 7.875*tper}
.csparam tper  = {tper}
.csparam tclk  = {tclk}

.include benches/step_tb.inc

.tran 0.2n {tstop} {tclk + 7.9*tper} 0.2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(y1p) v(y1n) v(xint1.xp) v(xint1.xn) v(p2d) v(p2)
run
wrdata step.txt v(y1p) v(y1n) v(xint1.xp) v(xint1.xn) v(p2d) v(p2)
.endc
