first integrator loop stability, phases held
************************************************************************
* int1_loop.sp  first integrator loop stability, phases held
************************************************************************
.param crossed = 0
.include benches/held_sources.inc
.include benches/int1_net.inc
.tran 2n {ttran}
.include benches/loop_control.inc
.end
