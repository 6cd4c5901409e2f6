second integrator loop stability, phases held
************************************************************************
* int2_loop.sp  second integrator loop stability, phases held
************************************************************************
.include benches/held_sources.inc
.include benches/int2_net.inc
.tran 2n {ttran}
.include benches/loop_control.inc
.end
