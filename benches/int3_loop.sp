third integrator loop stability, phases held
************************************************************************
* int3_loop.sp  third integrator loop stability, phases held
************************************************************************
.include benches/held_sources.inc
.include benches/int3_net.inc
.tran 2n {ttran}
.include benches/loop_control.inc
.end
