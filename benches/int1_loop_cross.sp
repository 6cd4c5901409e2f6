first integrator loop stability, chopper crossed, phases held
************************************************************************
* int1_loop_cross.sp  first integrator loop stability, chopper crossed
************************************************************************
.param crossed = 1
.include benches/held_sources.inc
.include benches/int1_net.inc
.tran 2n {ttran}
.include benches/loop_control.inc
.end
