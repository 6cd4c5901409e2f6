kv_mod overloaded, reset and released at half scale
************************************************************************
* mod_overload.sp  kv_mod overloaded, reset and released at half scale
************************************************************************
.param ord3 = 0
.include benches/overload_tb.inc
.end
