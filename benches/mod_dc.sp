kv_mod at +half-scale DC input
************************************************************************
* mod_dc.sp  kv_mod at +half-scale DC input
************************************************************************
.param vin = 0.45
.param chop = 0
.param ord3 = 0
.include benches/mod_tb.inc
.end
