kv_mod at +half-scale DC input, chopped first integrator
************************************************************************
* mod_chop_dc.sp  kv_mod at +half-scale DC input, chop = 1
************************************************************************
.param vin = 0.45
.param chop = 1
.param ord3 = 0
.include benches/mod_tb.inc
.end
