kv_mod cascade overloaded, reset and released at half scale
************************************************************************
* mod3_overload.sp  kv_mod cascade overloaded, reset and released at half scale
************************************************************************
.param ord3 = 1
.include benches/overload_tb.inc
.end
