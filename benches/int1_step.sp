first integrator settling after the largest DAC step
************************************************************************
* int1_step.sp  first integrator settling after the largest DAC step
************************************************************************
* The largest charge the first integrator moves (step_tb.inc). The first
* p2 after reset is measured, from y1 = 0.
.param tstop = {3u + 9.2/fclk}
.param chop  = 0
.include benches/step_run.inc
.end
