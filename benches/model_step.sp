first and second integrator step response for the model
************************************************************************
* model_step.sp  integrator step response for the model
************************************************************************
* The stimulus of int1_step: +half-scale input with the bit held at 0, so
* each Cs1 top plate steps 0.675 V in the first p2 after reset, and Cr2
* steps the second integrator by a2 x 0.9 V. Only that p2 is recorded.
* Settling to 0.1% moved by under 1 ns against int1_step (tt), at a
* looser tolerance and step that keep the run short.
.include spice/kv_int1.spice
.include spice/kv_int2.spice
.option reltol=1e-4 vntol=1e-8 abstol=1e-14

.param tper  = {1/fclk}
.param tclk  = 3u
.param trel  = {tclk + 7.875*tper}
.param tstop = {trel + 1.325*tper}

.param chop  = 0
.include benches/step_tb.inc

.tran 0.2n {tstop} {trel} 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(y1p) v(y1n) v(y2p) v(y2n) v(p2d) v(p2)
run
wrdata step.txt v(y1p) v(y1n) v(y2p) v(y2n) v(p2d) v(p2)
.endc
.end
