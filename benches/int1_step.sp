first integrator settling after the largest DAC step, straight and crossed
************************************************************************
* int1_step.sp  first integrator settling, straight and crossed
************************************************************************
* The largest charge the first integrator moves (step_tb.inc), from y1 = 0
* in the first p2 after reset. The chopper runs: cycle 0 is straight, with
* every switch of the base mode in place, and cycle 1 crossed, after the
* quads changed and the OTA's outputs stepped by twice y1 in p1. One run
* gives both steps, since cycle 0 of chop = 1 is the base mode's step.
.param tstop = {3u + 10.2/fclk}
.param chop  = 1
.include benches/step_run.inc
.end
