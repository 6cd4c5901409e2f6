second integrator loop stability with Cy3 on y2, phases held
************************************************************************
* int2_loop_ord3.sp  second integrator loop stability with Cy3 on y2
************************************************************************
.include benches/held_sources.inc
.include benches/int2_net.inc
.include benches/int2_cy3.inc
.tran 2n {ttran}
.include benches/loop_control.inc
.end
