kv_mod at zero input, offset
************************************************************************
* mod_offset.sp  kv_mod at zero input, offset
************************************************************************
.param vin = 0
.param chop = 0
.param ord3 = 0
.param cycles = 241.7
.include benches/mod_tb.inc
.include benches/mod_run.inc
.end
