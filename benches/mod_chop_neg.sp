kv_mod at -half-scale DC input, chopped first integrator
************************************************************************
* mod_chop_neg.sp  kv_mod at -half-scale DC input, chop = 1
************************************************************************
.param vin = -0.45
.param chop = 1
.param ord3 = 0
* cycle 241's p1 is the last that the window to cycle 240 reads
.param cycles = 241.7
.include benches/mod_tb.inc
.include benches/mod_run.inc
.end
