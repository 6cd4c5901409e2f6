************************************************************************
* int_tb.inc  integrators open loop, with their loads
************************************************************************
* The deck that includes this sets tper, tclk, trel, vin (differential
* input, volts) and chop (the mode pin, 0 or 1), and drives the bit d, db
* itself. kv_int2 drives the comparator and the wire loads of kv_mod, as in
* the modulator. The comparator's outputs go to their own nets, because the
* deck holds the bit.
*---- supply and references, ramped with reset asserted -------------------
Vdd    vdd    0      pwl(0 0 2u {vdd})
Vrefps vrefps 0      pwl(0 0 2u {vrefp})
Rrefp  vrefps vrefp  50
Vrefns vrefns 0      pwl(0 0 2u {vrefn})
Rrefn  vrefns vrefn  50
Iref   vdd    iref   pwl(0 0 2u {iref})
Riref  vdd    iref   10meg
Ciref  iref   0      1p

*---- input, clock, reset and mode pins -------------------------------------
Vinp   vinps  0      pwl(0 0 2u {0.9 + vin/2})
Rinp   vinps  vinp   100
Vinn   vinns  0      pwl(0 0 2u {0.9 - vin/2})
Rinn   vinns  vinn   100
Vclk   clks   0      pulse(0 {vdd} {tclk} 1n 1n {tper/2 - 1n} {tper})
Rclk   clks   clk    50
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel} {vdd} {trel + 1n} 0)
Rrst   rsts   rst    50
Vchop  chops  0      pwl(0 0 2u {chop*vdd})
Rchop  chops  chop   1k
Vord3  ord3s  0      0
Rord3  ord3s  ord3   1k

*---- blocks --------------------------------------------------------------
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd 0                kv_bias
XCLK   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0                      kv_clkgen
XMODE  clk rst chop ord3 p2d p1 p1d selp seln ch1 ch1b ch2 ch2b
+      p1d1 p1d1b p1d2 p1d2b selcp selcpb selcn selcnb m3 m3b vdd 0    kv_modectl
XDAC   d db p2d selp selpb seln selnb vdd 0                           kv_dacdrv
XINT1  vinp vinn y1p y1n vrefp vrefn vcm vcmi
+      p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb
+      ch1 ch1b ch2 ch2b vbn vcn vcp vbp rst vdd 0                    kv_int1
XINT2  y1p y1n y2p y2n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      vbn vcn vcp vbp rst vdd 0                                      kv_int2

*---- next stage and wire loads of kv_mod -----------------------------------
XCOMP  y2p y2n p1 dq dqb vdd 0                                         kv_comp
Cwy1p  y1p   0     15f
Cwy1n  y1n   0     15f
Cwy2p  y2p   0     10f
Cwy2n  y2n   0     10f
