second integrator held in p2 for the model: gain, offset and noise
************************************************************************
* model_int2.sp  second integrator held in p2 for the model
************************************************************************
* The network of int2_loop, loaded by the comparator, held in p2 with its
* CMFB in p2.
.include spice/kv_bias.spice
.include spice/kv_sc2.spice
.include spice/kv_comp.spice
.include benches/held_sources.inc
.include benches/int2_net.inc
.tran 2n {ttran}

.include benches/model_held.inc
.end
