first integrator settling with the chopper running
************************************************************************
* int1_step_chop.sp  first integrator settling with the chopper running
************************************************************************
* The step of int1_step with chop = 1. Cycle 0 runs with the quads
* straight and cycle 1 crossed. Before the p2 of cycle 1 the quads change,
* so the OTA's outputs step by twice y1 and settle again in p1.
.param tstop = {3u + 10.2/fclk}
.param chop  = 1
.include benches/step_run.inc
.end
