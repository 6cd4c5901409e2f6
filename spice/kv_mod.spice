************************************************************************
* kv_mod.spice  delta-sigma modulator top
************************************************************************
.subckt kv_mod vinp vinn vrefp vrefn iref clk rst chop ord3 dout doutb vdd vss

*---- bias and clocks ---------------------------------------------------
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd vss               kv_bias
XCLK   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss                     kv_clkgen
XMODE  clk rst chop ord3 p2d p1 ch1 ch1b ch2 ch2b m3 m3b vdd vss       kv_modectl

*---- loop filter -------------------------------------------------------
XINT1  vinp vinn y1p y1n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      ch1 ch1b ch2 ch2b vbn vcn vcp vbp rst vdd vss                   kv_int1
XINT2  y1p y1n y2p y2n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      vbn vcn vcp vbp rst vdd vss                                     kv_int2

*---- quantizer and feedback --------------------------------------------
XCOMP  y2p y2n p1 d db vdd vss                                         kv_comp
XDAC   d db p2d selp selpb seln selnb vdd vss                          kv_dacdrv

*---- output buffers ----------------------------------------------------
XMo1   dn    d     vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on the latch
XMo2   dn    d     vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges
XMo3   dout  dn    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the decimator input
XMo4   dout  dn    vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for balanced edges
XMo5   dbn   db    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps the latch loads equal
XMo6   dbn   db    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges
XMo7   doutb dbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMo3
XMo8   doutb dbn   vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMo4

*---- wire loads between blocks (estimates) -------------------------------
Cwy1p  y1p   vss   15f   $ int1 to int2
Cwy1n  y1n   vss   15f
Cwy2p  y2p   vss   10f   $ int2 to comparator
Cwy2n  y2n   vss   10f
Cwp1   p1    vss   60f   $ phase lines run to both integrators
Cwp1b  p1b   vss   60f
Cwp1d  p1d   vss   40f
Cwp1db p1db  vss   40f
Cwp2   p2    vss   60f
Cwp2b  p2b   vss   60f
Cwp2d  p2d   vss   40f
Cwp2db p2db  vss   40f
Cwsp   selp  vss   30f   $ DAC select lines
Cwspb  selpb vss   30f
Cwsn   seln  vss   30f
Cwsnb  selnb vss   30f
Cwc1   ch1   vss   30f   $ chopper lines to int1
Cwc1b  ch1b  vss   30f
Cwc2   ch2   vss   30f
Cwc2b  ch2b  vss   30f
Cwm3   m3    vss   2f    $ latched ord3, no load yet
Cwm3b  m3b   vss   2f
Cwd    d     vss   5f
Cwdb   db    vss   5f
Cwdn   dn    vss   2f
Cwdbn  dbn   vss   2f
Cwcm   vcm   vss   30f   $ bias lines
Cwcmi  vcmi  vss   30f
Cwbn   vbn   vss   20f
Cwcn   vcn   vss   20f
Cwcp   vcp   vss   20f
Cwbp   vbp   vss   20f
.ends kv_mod
