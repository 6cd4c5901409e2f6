************************************************************************
* kv_chop1.spice  chopper quads around the first OTA
************************************************************************
* ch1 closes the straight paths and ch2 the crossed ones. Both quads are
* transmission gates of low-threshold devices, PMOS-led because the summing
* nodes reach 1.3 V at the start of p2. Every path is weakest near 0.93 V at
* ss_cold, where both halves are nearly off, and that point sets the widths.
*
* Each input path is a wide gate on the gated lines cg1 and cg2 beside a
* narrow one on the chopper lines. The wide gates open at the fall of p2 and
* close at the rise of p1, so that only the narrow gates break and make at
* the swap, because the half of a gate's channel charge that stays on the
* OTA side is carried to the other summing node at every swap and its
* mismatch would set the chopped offset.
*
* The output quad runs on its own copies of the lines, two inverters late,
* so that it opens only after the narrow input gates are off. Its channel charge
* depends on y1 and moves the summing nodes as it opens, and an OTA gate
* still joined to them would carry a share of that step to the other side at
* every swap, a gain error of about 0.2% of the input.
.subckt kv_chop1 sp sn ip in op on yp yn ch1 ch1b ch2 ch2b p1 p2 vdd vss

*---- input quad, straight, wide gates on cg1 ----------------------------
XMis1  sp    cg1   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ carries the low end, helps at the 0.93 V crossover
XMis2  sp    cg1b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ carries the top end, path under 450 ohm at ss_cold
XMis3  sn    cg1   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMis4  sn    cg1b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2

*---- input quad, crossed, wide gates on cg2 -----------------------------
XMic1  sp    cg2   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMic2  sp    cg2b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2
XMic3  sn    cg2   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMic4  sn    cg2b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2

*---- input quad, narrow gates that carry the swap ------------------------
XMis5  sp    ch1   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78  $ a tenth of XMis1, so the swap moves little channel charge
XMis6  sp    ch1b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.9  l=0.35 ad=1.131 as=1.131 pd=8.38  ps=8.38  $ a tenth of XMis2
XMis7  sn    ch1   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78  $ matched to XMis5
XMis8  sn    ch1b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.9  l=0.35 ad=1.131 as=1.131 pd=8.38  ps=8.38  $ matched to XMis6
XMic5  sp    ch2   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78  $ matched to XMis5
XMic6  sp    ch2b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.9  l=0.35 ad=1.131 as=1.131 pd=8.38  ps=8.38  $ matched to XMis6
XMic7  sn    ch2   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78  ps=3.78  $ matched to XMis5
XMic8  sn    ch2b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.9  l=0.35 ad=1.131 as=1.131 pd=8.38  ps=8.38  $ matched to XMis6

*---- output quad lines, delayed ------------------------------------------
XMd1   ch1mid  ch1     vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long, sets the delay behind the input quad
XMd2   ch1mid  ch1     vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.6  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ long, sets the delay behind the input quad
XMd3   ch1out  ch1mid  vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ two NMOS gates of the output quad, 40 fF
XMd4   ch1out  ch1mid  vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ twice NMOS
XMd5   ch1bmid ch1b    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XMd1
XMd6   ch1bmid ch1b    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.6  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ as XMd2
XMd7   ch1bout ch1bmid vss   vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ two PMOS gates of the output quad, 0.15 pF
XMd8   ch1bout ch1bmid vdd   vdd   sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ twice NMOS
XMd9   ch2mid  ch2     vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XMd1
XMd10  ch2mid  ch2     vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.6  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ as XMd2
XMd11  ch2out  ch2mid  vss   vss   sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as XMd3
XMd12  ch2out  ch2mid  vdd   vdd   sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ as XMd4
XMd13  ch2bmid ch2b    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ as XMd1
XMd14  ch2bmid ch2b    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.6  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ as XMd2
XMd15  ch2bout ch2bmid vss   vss   sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ as XMd7
XMd16  ch2bout ch2bmid vdd   vdd   sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ as XMd8

*---- output quad, straight -----------------------------------------------
XMos1  op    ch1out  yp    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ carries the low end, helps at the 0.93 V crossover
XMos2  op    ch1bout yp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ carries the top end, path under 900 ohm at ss_cold
XMos3  on    ch1out  yn    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ matched to XMos1
XMos4  on    ch1bout yn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ matched to XMos2

*---- output quad, crossed ------------------------------------------------
XMoc1  op    ch2out  yn    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ matched to XMos1
XMoc2  op    ch2bout yn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ matched to XMos2
XMoc3  on    ch2out  yp    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ matched to XMos1
XMoc4  on    ch2bout yp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ matched to XMos2

*---- lines of the wide input gates ---------------------------------------
* cg1 = ch1 (p1 + p2), and cg2 likewise. p1 and p2 enter one small NOR, so
* the comparator's clock carries two small gates more.
XMg1   p12b  p1    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum logic
XMg2   p12b  p2    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum logic
XMg3   gm    p1    vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair, minimum logic
XMg4   p12b  p2    gm    vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ series pair, minimum logic
XMg5   p12   p12b  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives four NAND inputs, about 30 fF
XMg6   p12   p12b  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ twice NMOS
XMg7   cg1b  p12   gn1   vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ series pair, 1 ns on 0.3 pF of PMOS gates
XMg8   gn1   ch1   vss   vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ series pair, as XMg7
XMg9   cg1b  p12   vdd   vdd   sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ opens the wide PMOS gates within 1 ns of p2's fall
XMg10  cg1b  ch1   vdd   vdd   sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ as XMg9
XMg11  cg1   cg1b  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ two 16 um NMOS gates, about 60 fF
XMg12  cg1   cg1b  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ balanced edges
XMg13  cg2b  p12   gn2   vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ matched to XMg7
XMg14  gn2   ch2   vss   vss   sky130_fd_pr__nfet_01v8      w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ matched to XMg8
XMg15  cg2b  p12   vdd   vdd   sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ matched to XMg9
XMg16  cg2b  ch2   vdd   vdd   sky130_fd_pr__pfet_01v8      w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ matched to XMg10
XMg17  cg2   cg2b  vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matched to XMg11
XMg18  cg2   cg2b  vdd   vdd   sky130_fd_pr__pfet_01v8      w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ matched to XMg12

*---- wiring (estimates) ----------------------------------------------------
Cwip   ip      vss   10f   $ quad to OTA gate
Cwin   in      vss   10f
Cwop   op      vss   15f   $ OTA drain to quad
Cwon   on      vss   15f
Cwc1   ch1     vss   10f   $ chopper lines across the input quad
Cwc1b  ch1b    vss   10f
Cwc2   ch2     vss   10f
Cwc2b  ch2b    vss   10f
Cwo1   ch1out  vss   10f   $ delayed lines across the output quad
Cwo1b  ch1bout vss   10f
Cwo2   ch2out  vss   10f
Cwo2b  ch2bout vss   10f
Cwm1   ch1mid  vss   2f
Cwm1b  ch1bmid vss   2f
Cwm2   ch2mid  vss   2f
Cwm2b  ch2bmid vss   2f
Cwg1   cg1   vss   15f   $ gated lines across the input quad
Cwg1b  cg1b  vss   15f
Cwg2   cg2   vss   15f
Cwg2b  cg2b  vss   15f
Cwp12  p12   vss   2f
Cwp12b p12b  vss   2f
Cwgm   gm    vss   1f
Cwgn1  gn1   vss   1f
Cwgn2  gn2   vss   1f
.ends kv_chop1
