third integrator held in p2 for the model: gain, offset and noise
************************************************************************
* model_int3.sp  third integrator held in p2 for the model
************************************************************************
* The network of int3_loop, loaded by the second comparator on its gated
* clock, with ord3 = 1 and reset released, held in p2 with its CMFB in p2.
.include spice/kv_bias.spice
.include spice/kv_sc3.spice
.include spice/kv_comp.spice
.include benches/held_sources.inc
.include benches/int3_net.inc
.tran 2n {ttran}

.include benches/model_held.inc
.end
