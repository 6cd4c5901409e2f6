charge sharing of Cy3 on y2
************************************************************************
* int3_share.sp  charge sharing of Cy3 on y2
************************************************************************
* The second integrator runs from reset with the bit held at 1 and
* y1 = +0.18 V, so y2 steps by -90 mV a cycle and reaches -0.72 V in
* cycle 7. The cascade stage runs with ord3 = 1 (m3b low), its own
* comparator and DAC driver, and q1 held at 1. Each p1y rise puts Cy3,
* last shorted in p2, on y2.
.include benches/held_sources.inc
.include spice/kv_int2.spice
.include spice/kv_int3.spice

.param tstop = {tclk + 12.5*tper}

*---- first integrator stand-in --------------------------------------------
Vy1p   y1ps   0      dc 0.99 pwl(0 0 2u 0.99)
Ry1p   y1ps   y1p    2k
Vy1n   y1ns   0      dc 0.81 pwl(0 0 2u 0.81)
Ry1n   y1ns   y1n    2k
Vm3b   m3b    0      0

*---- second and third integrators, as in kv_mod ----------------------------
XINT2  y1p y1n y2p y2n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      vbn vcn vcp vbp rst vdd 0                                      kv_int2
XINT3  y2p y2n y3p y3n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      sel2p sel2pb sel2n sel2nb vbn vcn vcp vbp rst m3b p1c vdd 0   kv_int3
XCOMP  y2p y2n p1 d db vdd 0                                          kv_comp
XCOMP2 y3p y3n p1c d2 d2b vdd 0                                       kv_comp
XDAC2  d2 d2b p2d sel2p sel2pb sel2n sel2nb vdd 0                     kv_dacdrv
Cwy2p  y2p   0     15f
Cwy2n  y2n   0     15f
Cwy3p  y3p   0     10f
Cwy3n  y3n   0     10f
Cwd    d     0     5f
Cwdb   db    0     5f
Cwd2   d2    0     5f
Cwd2b  d2b   0     5f
Cwp1c  p1c   0     5f

.tran 0.2n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(p1) v(y2p) v(y2n) v(xint3.xsc.p1y) v(y3p) v(y3n)
run
wrdata share_tran.txt v(p1) v(y2p) v(y2n) v(xint3.xsc.p1y) v(y3p) v(y3n)
.endc
.end
