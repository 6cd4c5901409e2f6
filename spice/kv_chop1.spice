************************************************************************
* kv_chop1.spice  chopper quads around the first OTA
************************************************************************
* ch1 closes the straight paths and ch2 the crossed ones. Both quads are
* transmission gates of low-threshold devices, PMOS-led because the summing
* nodes reach 1.3 V at the start of p2. Every path is weakest near 0.93 V at
* ss_cold, where both halves are nearly off, and that point sets the widths.
*
* The output quad runs on its own copies of the lines, two inverters late,
* so that it opens only after the input quad is off. Its channel charge
* depends on y1 and moves the summing nodes as it opens, and an OTA gate
* still joined to them would carry a share of that step to the other side at
* every swap, a gain error of about 0.2% of the input.
.subckt kv_chop1 sp sn ip in op on yp yn ch1 ch1b ch2 ch2b vdd vss

*---- input quad, straight ------------------------------------------------
XMis1  sp    ch1     ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ carries the low end, helps at the 0.93 V crossover
XMis2  sp    ch1b    ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ carries the top end, path under 450 ohm at ss_cold
XMis3  sn    ch1     in    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMis4  sn    ch1b    in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2

*---- input quad, crossed -------------------------------------------------
XMic1  sp    ch2     in    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMic2  sp    ch2b    in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2
XMic3  sn    ch2     ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMic4  sn    ch2b    ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2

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
.ends kv_chop1
