************************************************************************
* kv_sc1.spice  first integrator switched-capacitor network
************************************************************************
* Polarity: Cs1 on inp integrates into outp. In p2 its plate goes to the
* OTA's own input gn, which the straight chopper state joins to the
* summing node xn, and Cint1 closes the loop from outp to xn. Cs1 thus
* sits inside the chopper: in the crossed state each Cs1 samples the other
* input and takes the other DAC level (p1d2 and the selc lines), so its
* charge reaches the same Cint1 with the same sign, while what its gates
* leave on the plates changes sign every cycle.
* Every capacitor is a 2 pF cap_mim_m3_1 unit, so b1 = a1 = Cs1/Cint1 is
* a ratio of unit counts. The MIM top plate (c0) faces the summing node;
* the bottom plate (c1), which carries the substrate parasitic, faces the
* driven side.
.subckt kv_sc1 inp inn xp xn gp gn outp outn vrefp vrefn vcmi
+ p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb rst vdd vss

*---- reset inverter ----------------------------------------------------
XMri1  rstb  rst   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static signal
XMri2  rstb  rst   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges

*---- sampling capacitors Cs1 -------------------------------------------
XCsp   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47                                              $ 2.0 pF, kT/C at 85 C
XCsn   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47                                              $ 2.0 pF

*---- integrating capacitors Cint1, five units a side --------------------
XCip1  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47                                              $ 5 x 2.0 pF = 10 pF, a1 = 0.2
XCip2  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCip3  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCip4  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCip5  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCin1  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCin2  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCin3  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCin4  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47
XCin5  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=31.47 l=31.47

*---- p1: input onto the top plates, straight (delayed phase) ------------
XMip   inp   p1d1  tp    vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ TG about 1.5 kohm over 0.45 to 1.35 V
XMipp  inp   p1d1b tp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt PMOS needs L >= 0.35, so 4x NMOS width
XMin   inn   p1d1  tn    vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMip
XMinp  inn   p1d1b tn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XMipp

*---- p1: the other input onto the top plates, crossed -------------------
XMipx  inn   p1d2  tp    vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMip, same path budget
XMippx inn   p1d2b tp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XMipp
XMinx  inp   p1d2  tn    vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMip
XMinpx inp   p1d2b tn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to XMipp

*---- p1: bottom plates to vcmi (early phase) ----------------------------
XMbp   bp    p1    vcmi  vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ near vcmi the NMOS carries the TG
XMbpp  bp    p1b   vcmi  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ keeps R bounded at the hot fast corner
XMbn   bn    p1    vcmi  vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to XMbp
XMbnp  bn    p1b   vcmi  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to XMbpp

*---- p2: DAC onto the top plates, levels swapped in the crossed state ----
XMdpp  tp    selcpb vrefp vdd  sky130_fd_pr__pfet_01v8      w=12 l=0.15  ad=3.48 as=3.48 pd=24.58 ps=24.58 $ path R x Cs1 under 5 ns at ss_cold
XMdpn  tp    selcn vrefn vss   sky130_fd_pr__nfet_01v8      w=3  l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58   $ path R x Cs1 under 5 ns at ss_cold
XMdnp  tn    selcnb vrefp vdd  sky130_fd_pr__pfet_01v8      w=12 l=0.15  ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XMdpp
XMdnn  tn    selcp vrefn vss   sky130_fd_pr__nfet_01v8      w=3  l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58   $ matched to XMdpn

*---- p2: bottom plates to the OTA inputs --------------------------------
* PMOS-led because the OTA inputs jump up to about vcmi + 0.45 V at the
* start of p2, where the NMOS half is nearly off at ss_cold.
XMxp   bp    p2    gn    vss   sky130_fd_pr__nfet_01v8_lvt  w=9  l=0.15  ad=2.61 as=2.61 pd=18.58 ps=18.58 $ carries the settled end near vcmi, 1.5x for the quad in series
XMxpp  bp    p2b   gn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35  ad=6.96 as=6.96 pd=48.58 ps=48.58 $ carries the 0.43 V jump, path with the quad 4.4 ns at ss_cold
XMxn   bn    p2    gp    vss   sky130_fd_pr__nfet_01v8_lvt  w=9  l=0.15  ad=2.61 as=2.61 pd=18.58 ps=18.58 $ matched to XMxp
XMxnp  bn    p2b   gp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=0.35  ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XMxpp

*---- reset: output pair and summing pair shorted -------------------------
XMro   outp  rst   outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 8 cycles of reset leave ample time
XMrop  outp  rstb  outn  vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ PMOS half for outputs near 0.9 V
XMrx   xp    rst   xn    vss   sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, it loads the summing nodes
XMrxp  xp    rstb  xn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small, it loads the summing nodes

*---- wire and plate parasitics (estimates) -------------------------------
Cwtp   tp    vss   30f   $ Cs1 bottom plate to substrate, 1000 um^2, and routing
Cwtn   tn    vss   30f   $ Cs1 bottom plate to substrate, 1000 um^2, and routing
Cwbp   bp    vss   10f   $ Cs1 top plate and routing
Cwbn   bn    vss   10f   $ Cs1 top plate and routing
Cwxp   xp    vss   40f   $ summing node, five Cint1 top plates and routing
Cwxn   xn    vss   40f   $ summing node, five Cint1 top plates and routing
Cwgp   gp    vss   5f    $ p2 gate to the OTA input
Cwgn   gn    vss   5f    $ p2 gate to the OTA input
Cwop   outp  vss   120f  $ Cint1 bottom plates to substrate, 5000 um^2, and routing
Cwon   outn  vss   120f  $ Cint1 bottom plates to substrate, 5000 um^2, and routing
Cwrb   rstb  vss   5f    $ reset line
.ends kv_sc1
