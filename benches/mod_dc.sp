kv_mod at +half-scale DC input
************************************************************************
* mod_dc.sp  kv_mod at +half-scale DC input
************************************************************************
.param vin = 0.45
.include benches/mod_tb.inc
.end
