kv_mod at +half-scale DC input, cascade
************************************************************************
* mod_ord3_dc.sp  kv_mod at +half-scale DC input, ord3 = 1
************************************************************************
.param vin = 0.45
.param chop = 0
.param ord3 = 1
.include benches/mod_tb.inc
.end
