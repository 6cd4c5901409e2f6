kv_mod at +half-scale DC input
************************************************************************
* mod_dc.sp  kv_mod at +half-scale DC input
************************************************************************
.param vin = 0.45
.param chop = 0
.param ord3 = 0
* cycle 241's p1 is the last that the window to cycle 240 reads
.param cycles = 241.7
.include benches/mod_tb.inc
.include benches/mod_run.inc
.end
