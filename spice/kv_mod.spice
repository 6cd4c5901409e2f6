************************************************************************
* kv_mod.spice  delta-sigma modulator top
************************************************************************
.subckt kv_mod vinp vinn vrefp vrefn iref clk rst chop ord3 dout doutb dout2 dout2b vdd vss

*---- bias and clocks ---------------------------------------------------
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd vss               kv_bias
XCLK   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss                     kv_clkgen
XMODE  clk rst chop ord3 p2d p1 p1d selp seln ch1 ch1b ch2 ch2b
+      p1d1 p1d1b p1d2 p1d2b selcp selcpb selcn selcnb m3 m3b vdd vss  kv_modectl

*---- loop filter -------------------------------------------------------
XINT1  vinp vinn y1p y1n vrefp vrefn vcm vcmi
+      p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb
+      ch1 ch1b ch2 ch2b vbn vcn vcp vbp rst vdd vss                   kv_int1
XINT2  y1p y1n y2p y2n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      vbn vcn vcp vbp rst vdd vss                                     kv_int2

*---- cascade stage -------------------------------------------------------
XINT3  y2p y2n y3p y3n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      sel2p sel2pb sel2n sel2nb vbn vcn vcp vbp rst m3b p1c vdd vss  kv_int3

*---- quantizer and feedback --------------------------------------------
XCOMP  y2p y2n p1 d db vdd vss                                         kv_comp
XDAC   d db p2d selp selpb seln selnb vdd vss                          kv_dacdrv
XCOMP2 y3p y3n p1c d2 d2b vdd vss                                      kv_comp
XDAC2  d2 d2b p2d sel2p sel2pb sel2n sel2nb vdd vss                    kv_dacdrv

*---- output buffers ----------------------------------------------------
XMo1   dn    d     vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ light load on the latch
XMo2   dn    d     vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges
XMo3   dout  dn    vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the decimator input
XMo4   dout  dn    vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for balanced edges
XMo5   dbn   db    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps the latch loads equal
XMo6   dbn   db    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges
XMo7   doutb dbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMo3
XMo8   doutb dbn   vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMo4
XMo9   d2n   d2    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as XMo1, for the second bit
XMo10  d2n   d2    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMo2
XMo11  dout2 d2n   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMo3
XMo12  dout2 d2n   vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMo4
XMo13  d2bn  d2b   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps the latch loads equal
XMo14  d2bn  d2b   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges
XMo15  dout2b d2bn vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMo11
XMo16  dout2b d2bn vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMo12

*---- wire loads between blocks (estimates) -------------------------------
Cwy1p  y1p   vss   15f   $ int1 to int2
Cwy1n  y1n   vss   15f
Cwy2p  y2p   vss   15f   $ int2 to comparator and int3
Cwy2n  y2n   vss   15f
Cwy3p  y3p   vss   10f   $ int3 to the second comparator
Cwy3n  y3n   vss   10f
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
Cwg1   p1d1  vss   20f   $ gated p1d and Cs1's select lines, int1 only
Cwg1b  p1d1b vss   20f
Cwg2   p1d2  vss   20f
Cwg2b  p1d2b vss   20f
Cwcsp  selcp  vss  20f
Cwcspb selcpb vss  20f
Cwcsn  selcn  vss  20f
Cwcsnb selcnb vss  20f
Cwc1   ch1   vss   30f   $ chopper lines to int1
Cwc1b  ch1b  vss   30f
Cwc2   ch2   vss   30f
Cwc2b  ch2b  vss   30f
Cwm3   m3    vss   2f    $ latched ord3
Cwm3b  m3b   vss   10f   $ mode line to the cascade stage
Cwp1c  p1c   vss   5f    $ second comparator clock
Cws2p  sel2p  vss  20f   $ second DAC select lines
Cws2pb sel2pb vss  20f
Cws2n  sel2n  vss  20f
Cws2nb sel2nb vss  20f
Cwd2   d2    vss   5f
Cwd2b  d2b   vss   5f
Cwd2n  d2n   vss   2f
Cwd2bn d2bn  vss   2f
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
