************************************************************************
* kv_chop1.spice  chopper quads around the first OTA
************************************************************************
* ch1 closes the straight paths and ch2 the crossed ones. Both quads are
* transmission gates of low-threshold devices, PMOS-led because the summing
* nodes reach 1.3 V at the start of p2.
.subckt kv_chop1 sp sn ip in op on yp yn ch1 ch1b ch2 ch2b vdd vss

*---- input quad, straight ------------------------------------------------
XMis1  sp    ch1   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=15 l=0.15  ad=4.35 as=4.35 pd=30.58 ps=30.58  $ carries the low end, 0.35 V
XMis2  sp    ch1b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=0.35  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ carries the 1.3 V end, path under 500 ohm
XMis3  sn    ch1   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=15 l=0.15  ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matched to XMis1
XMis4  sn    ch1b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=0.35  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to XMis2

*---- input quad, crossed -------------------------------------------------
XMic1  sp    ch2   in    vss   sky130_fd_pr__nfet_01v8_lvt  w=15 l=0.15  ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matched to XMis1
XMic2  sp    ch2b  in    vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=0.35  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to XMis2
XMic3  sn    ch2   ip    vss   sky130_fd_pr__nfet_01v8_lvt  w=15 l=0.15  ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matched to XMis1
XMic4  sn    ch2b  ip    vdd   sky130_fd_pr__pfet_01v8_lvt  w=40 l=0.35  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to XMis2

*---- output quad, straight -----------------------------------------------
XMos1  op    ch1   yp    vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ carries vcm - 0.3 V and below
XMos2  op    ch1b  yp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ path under 1 kohm over vcm +- 0.3 V
XMos3  on    ch1   yn    vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matched to XMos1
XMos4  on    ch1b  yn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matched to XMos2

*---- output quad, crossed ------------------------------------------------
XMoc1  op    ch2   yn    vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matched to XMos1
XMoc2  op    ch2b  yn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matched to XMos2
XMoc3  on    ch2   yp    vss   sky130_fd_pr__nfet_01v8_lvt  w=5  l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matched to XMos1
XMoc4  on    ch2b  yp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=12 l=0.35  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matched to XMos2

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
