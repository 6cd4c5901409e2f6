first integrator held in p2 for the model: gain, offset and noise
************************************************************************
* model_int1.sp  first integrator held in p2 for the model
************************************************************************
* The network of ota1_ac and ota1_noise, run once for the modulator model,
* with the OTA and its CMFB held in p2.
.include spice/kv_bias.spice
.include spice/kv_sc1.spice
.include spice/kv_chop1.spice
.include spice/kv_sc2.spice
.param crossed = 0
.include benches/held_sources.inc
.include benches/int1_net.inc
.tran 2n {ttran}

.include benches/model_held.inc
.end
