************************************************************************
* offset_tb.inc  first integrator open loop at zero input
************************************************************************
* Zero input, with the bit in the pattern +, -, -, + from cycle 0, so y1
* visits four levels whose mean is zero and the OTA's finite gain leaks
* nothing over a group of four cycles. An offset moves y1 by Cs1/Cint1 of
* itself each cycle. The deck that includes this sets chop.
.include spice/kv_int1.spice
.include spice/kv_int2.spice
* Gear's method at the default tolerances reads the offset of one tt run
* within 3 uV of reltol = 1e-5 with a 5 ns step cap, in a fifth of the time,
* and its scatter from group to group averages out over the eight groups.
* The damped trapezoidal rule, twice as fast again, lost the state of
* kv_modectl's next-state latch in one mismatch seed (design notes 5.2).
.options method=gear

.param tper  = {1/fclk}
.param tclk  = 3u
.param trel  = {tclk + 7.875*tper}
.param tstop = {tclk + 41.6*tper}
.param vin   = 0
.csparam tper  = {tper}
.csparam tclk  = {tclk}

.include benches/int_tb.inc

*---- bit pattern +, -, -, +, changed in p1, following the supply ramp ------
Vpat   pat    0      pulse(1 0 {tclk + 9.25*tper} 1n 1n {2*tper - 1n} {4*tper})
Bd     ds     0      v = v(vdd)*v(pat)
Rd     ds     d      1k
Bdb    dbs    0      v = v(vdd)*(1 - v(pat))
Rdb    dbs    db     1k

.tran 20n {tstop} {tclk + 7.5*tper}

