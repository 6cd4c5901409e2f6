************************************************************************
* kv_chop1.spice  chopper quads around the first OTA
************************************************************************
* ch1 closes the straight paths and ch2 the crossed ones. Both quads are
* transmission gates of low-threshold devices, PMOS-led because the summing
* nodes reach 1.3 V at the start of p2. Every path is weakest near 0.93 V at
* ss_cold, where both halves are nearly off, and that point sets the widths.
.subckt kv_chop1 sp sn ip in op on yp yn ch1 ch1b ch2 ch2b vdd vss

*---- input quad, straight ------------------------------------------------
XMis1  sp    ch1   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ carries the low end, helps at the 0.93 V crossover
XMis2  sp    ch1b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ carries the top end, path under 450 ohm at ss_cold
XMis3  sn    ch1   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMis4  sn    ch1b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2

*---- input quad, crossed -------------------------------------------------
XMic1  sp    ch2   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMic2  sp    ch2b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2
XMic3  sn    ch2   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to XMis1
XMic4  sn    ch2b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=39  l=0.35 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ matched to XMis2

*---- output quad, straight -----------------------------------------------
XMos1  op    ch1   yp    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ carries the low end, helps at the 0.93 V crossover
XMos2  op    ch1b  yp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ carries the top end, path under 900 ohm at ss_cold
XMos3  on    ch1   yn    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ matched to XMos1
XMos4  on    ch1b  yn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ matched to XMos2

*---- output quad, crossed ------------------------------------------------
XMoc1  op    ch2   yn    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ matched to XMos1
XMoc2  op    ch2b  yn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ matched to XMos2
XMoc3  on    ch2   yp    vss   sky130_fd_pr__nfet_01v8_lvt  w=9   l=0.15 ad=2.61  as=2.61  pd=18.58 ps=18.58 $ matched to XMos1
XMoc4  on    ch2b  yp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=19  l=0.35 ad=5.51  as=5.51  pd=38.58 ps=38.58 $ matched to XMos2

*---- wiring (estimates) ----------------------------------------------------
Cwip   ip    vss   10f   $ quad to OTA gate
Cwin   in    vss   10f
Cwop   op    vss   15f   $ OTA drain to quad
Cwon   on    vss   15f
Cwc1   ch1   vss   20f   $ chopper lines across the quads
Cwc1b  ch1b  vss   20f
Cwc2   ch2   vss   20f
Cwc2b  ch2b  vss   20f
.ends kv_chop1
