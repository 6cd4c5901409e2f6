comparator offset and hysteresis for the model
************************************************************************
* model_comp.sp  comparator offset and hysteresis for the model
************************************************************************
* A shorter form of the comp bench with its loads and input impedance.
* Cycle n starts at the p1 edge near tclk + n x tper. Cycles 0 to 9 ramp
* from -0.45 to +0.45 mV and cycles 10 to 19 back, 0.1 mV a cycle, so each
* trip point is read to 0.1 mV.
.include benches/quant_tb.inc

* The precharged latch nodes settle only to about 1 mV at the default
* tolerance, which shows as memory of the last decision. At 1e-5 this deck
* read the same trip points as at the comp bench's 1e-6, in half the time.
.option reltol=1e-5

.param tstop = {tclk + 19.8*tper}

*---- differential input, split about the common mode ------------------------
Vd     vd     0      pwl(0 -0.45m
+ {tclk}              -0.45m
+ {tclk + 9*tper}     0.45m
+ {tclk + 10*tper}    0.45m
+ {tclk + 19*tper}    -0.45m)
Vcm    cms    0      pwl(0 0 2u 0.9)
Byp    yps    0      v = v(cms) + v(vd)/2
Byn    yns    0      v = v(cms) - v(vd)/2

*---- switch gates of the loop filter, lumped, as in the comp bench ----------
Cgp1   p1    0     40f
Cgp1b  p1b   0     55f
Cgp1d  p1d   0     10f
Cgp1db p1db  0     35f
Cgp2   p2    0     50f
Cgp2b  p2b   0     85f
Cgp2d  p2d   0     5f
Cgp2db p2db  0     5f
Cgsp   selp  0     10f
Cgspb  selpb 0     25f
Cgsn   seln  0     10f
Cgsnb  selnb 0     20f

.tran 0.1n {tstop} 0 2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(p1) v(p2d) v(d) v(db) v(vd)
run
wrdata comp_tran.txt v(p1) v(p2d) v(d) v(db) v(vd)
.endc
.end
