kv_mod at zero input, offset
************************************************************************
* mod_offset.sp  kv_mod at zero input, offset
************************************************************************
.param vin = 0
.param chop = 0
.param ord3 = 0
.include benches/mod_tb.inc
.end
