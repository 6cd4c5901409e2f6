************************************************************************
* step_tb.inc  integrators at the largest DAC step, with their loads
************************************************************************
* +half-scale input with the bit held at 0: in p2 each Cs1 top plate steps
* 0.675 V (1.125 V to vrefn and 0.675 V to vrefp). The deck that includes
* this sets tper, tclk, trel, tstop and chop.
.param vin = 0.45
.include benches/int_tb.inc

*---- the held bit --------------------------------------------------------
Vd     ds     0      0
Rd     ds     d      1k
Vdb    dbs    0      pwl(0 0 2u {vdd})
Rdb    dbs    db     1k
