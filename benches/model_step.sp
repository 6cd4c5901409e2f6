first and second integrator step response for the model
************************************************************************
* model_step.sp  integrator step response for the model
************************************************************************
* The stimulus of int1_step: +half-scale input with the bit held at 0, so
* each Cs1 top plate steps 0.675 V in the first p2 after reset, and Cr2
* steps the second integrator by a2 x 0.9 V. Only that p2 is recorded.
* Settling to 0.1% moved by under 1 ns against int1_step (tt), at a
* looser tolerance and step that keep the run short.
.include spice/kv_int1.spice
.include spice/kv_int2.spice
.option reltol=1e-4 vntol=1e-8 abstol=1e-14

.param tper  = {1/fclk}
.param tclk  = 3u
.param trel  = {tclk + 7.875*tper}
.param tstop = {trel + 1.325*tper}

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

.tran 0.2n {tstop} {trel} 5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(y1p) v(y1n) v(y2p) v(y2n) v(p2d) v(p2)
run
wrdata step.txt v(y1p) v(y1n) v(y2p) v(y2n) v(p2d) v(p2)
.endc
.end
