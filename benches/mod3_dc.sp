kv_mod at +half-scale DC input, chopped cascade
************************************************************************
* mod3_dc.sp  kv_mod at +half-scale DC input, chop = 1, ord3 = 1
************************************************************************
.param vin = 0.45
.param chop = 1
.param ord3 = 1
.include benches/mod_tb.inc
.end
