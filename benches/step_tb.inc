************************************************************************
* step_tb.inc  integrators at the largest DAC step, with their loads
************************************************************************
* +half-scale input with the bit held at 0: in p2 each Cs1 top plate steps
* 0.675 V (1.125 V to vrefn and 0.675 V to vrefp). The deck that includes
* this sets tper, tclk, trel and tstop. kv_int2 drives the comparator and
* the wire loads of kv_mod, as in the modulator. The comparator's outputs
* go to their own nets, because the bit is held by the sources below.
*---- supply and references, ramped with reset asserted -------------------
Vdd    vdd    0      pwl(0 0 2u {vdd})
Vrefps vrefps 0      pwl(0 0 2u {vrefp})
Rrefp  vrefps vrefp  50
Vrefns vrefns 0      pwl(0 0 2u {vrefn})
Rrefn  vrefns vrefn  50
Iref   vdd    iref   pwl(0 0 2u {iref})
Riref  vdd    iref   10meg
Ciref  iref   0      1p

*---- input, clock, reset and the held bit --------------------------------
Vinp   vinps  0      pwl(0 0 2u 1.125)
Rinp   vinps  vinp   100
Vinn   vinns  0      pwl(0 0 2u 0.675)
Rinn   vinns  vinn   100
Vclk   clks   0      pulse(0 {vdd} {tclk} 1n 1n {tper/2 - 1n} {tper})
Rclk   clks   clk    50
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel} {vdd} {trel + 1n} 0)
Rrst   rsts   rst    50
Vd     ds     0      0
Rd     ds     d      1k
Vdb    dbs    0      pwl(0 0 2u {vdd})
Rdb    dbs    db     1k

*---- blocks --------------------------------------------------------------
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd 0                kv_bias
XCLK   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0                      kv_clkgen
XDAC   d db p2d selp selpb seln selnb vdd 0                           kv_dacdrv
XINT1  vinp vinn y1p y1n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      vbn vcn vcp vbp rst vdd 0                                      kv_int1
XINT2  y1p y1n y2p y2n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      vbn vcn vcp vbp rst vdd 0                                      kv_int2


*---- next stage and wire loads of kv_mod -----------------------------------
XCOMP  y2p y2n p1 dq dqb vdd 0                                         kv_comp
Cwy1p  y1p   0     15f
Cwy1n  y1n   0     15f
Cwy2p  y2p   0     10f
Cwy2n  y2n   0     10f

