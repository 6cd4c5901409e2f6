comparator decision time
************************************************************************
* comp.sp  comparator decision time
************************************************************************
* The inputs sit at 0.9 V, where the second integrator's CMFB holds y2
* (vcm, the mid-point of the references). Cycle n starts at the p1 edge near
* tclk + n x tper. Cycles 0 to 5 alternate +1 and -1 mV, the input moving in
* p2 a quarter period before the next decision, so that every decision
* flips d. The trip points and hysteresis come from the model bench's
* shorter ramp deck at every corner, so this deck stops after cycle 5.
*
* The window runs from the rising edge of p1, which starts the decision,
* to the rising edge of p2d, where kv_dacdrv passes d to the select lines.
.include benches/quant_tb.inc

* The precharged latch nodes settle only to about 1 mV at the default
* tolerance, which shows as memory of the last decision.
.option reltol=1e-6
.option klu

.param tstop = {tclk + 5.8*tper}
.param tmove = {tclk + 0.75*tper}

*---- differential input, split about the common mode ------------------------
Vd     vd     0      pwl(0 1m
+ {tmove}             1m    {tmove + 1n}           -1m
+ {tmove + 1*tper}    -1m   {tmove + 1*tper + 1n}  1m
+ {tmove + 2*tper}    1m    {tmove + 2*tper + 1n}  -1m
+ {tmove + 3*tper}    -1m   {tmove + 3*tper + 1n}  1m
+ {tmove + 4*tper}    1m    {tmove + 4*tper + 1n}  -1m)
Vcm    cms    0      pwl(0 0 2u 0.9)
Byp    yps    0      v = v(cms) + v(vd)/2
Byn    yns    0      v = v(cms) - v(vd)/2

*---- switch gates of the loop filter, the cascade stage and the mode control --
* Each line carries at least 1.25 times the largest gate load that the
* clock generator bench prints for it (gate_LINE_ff, rising-edge charge over
* vdd) at the four corners, rounded up to 5 fF. p1, the comparator's clock, and
* p2d, the edge that takes the bit, bear most on the figures, so rows hold
* the real loads of those two below their lumped values.
Cgp1   p1    0     50f
Cgp1b  p1b   0     70f
Cgp1d  p1d   0     20f
Cgp1db p1db  0     55f
Cgp2   p2    0     70f
Cgp2b  p2b   0     120f
Cgp2d  p2d   0     15f
Cgp2db p2db  0     15f
Cgsp   selp  0     15f
Cgspb  selpb 0     25f
Cgsn   seln  0     15f
Cgsnb  selnb 0     25f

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
