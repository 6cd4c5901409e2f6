************************************************************************
* kv_sc2.spice  second integrator switched-capacitor network
************************************************************************
* Every capacitor is a 0.1 pF cap_mim_m3_1 unit, so
* c1 = Cs2/Cint2 = 5/10 and a2 = Cr2/Cint2 = 2/10 are ratios of counts.
* Cs2 on inp integrates into outp through the OTA's inn summing node
* (xn), as in the first integrator. Cr2 shares the bottom plate of Cs2.
.subckt kv_sc2 inp inn xp xn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst vdd vss

*---- reset inverter ----------------------------------------------------
XMri1  rstb  rst   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static signal
XMri2  rstb  rst   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges

*---- sampling capacitors Cs2, five units a side -------------------------
XCsp1   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92  $ 5 x 0.1 pF = 0.5 pF, c1 = 0.5
XCsp2   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCsp3   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCsp4   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCsp5   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCsn1   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92  $ matched to XCsp
XCsn2   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCsn3   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCsn4   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCsn5   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92

*---- DAC capacitors Cr2, two units a side -------------------------------
XCrp1   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92  $ 2 x 0.1 pF = 0.2 pF, a2 = 0.2
XCrp2   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCrn1   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92  $ matched to XCrp
XCrn2   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92

*---- integrating capacitors Cint2, ten units a side ---------------------
XCip1   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92  $ 10 x 0.1 pF = 1.0 pF
XCip2   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip3   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip4   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip5   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip6   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip7   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip8   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip9   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCip10  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin1   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92  $ matched to XCip
XCin2   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin3   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin4   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin5   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin6   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin7   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin8   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin9   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92
XCin10  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=6.92 l=6.92

*---- p1: y1 onto Cs2, vcm onto Cr2 (delayed phase) -----------------------
XMip   inp   p1d   tp    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ R x 0.5 pF well under T/24
XMipp  inp   p1db  tp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ lvt PMOS needs L >= 0.35, so 4x NMOS width
XMin   inn   p1d   tn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMip
XMinp  inn   p1db  tn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ matched to XMipp
XMrp   vcm   p1d   rp    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ Cr2 is small, minimum TG
XMrpp  vcm   p1db  rp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ Cr2 is small, minimum TG
XMrn   vcm   p1d   rn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMrp
XMrnp  vcm   p1db  rn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ matched to XMrpp

*---- p1: bottom plates to vcmi (early phase) ----------------------------
XMbp   bp    p1    vcmi  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ near vcmi the NMOS carries the TG
XMbpp  bp    p1b   vcmi  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ keeps R bounded hot
XMbn   bn    p1    vcmi  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMbp
XMbnp  bn    p1b   vcmi  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ matched to XMbpp

*---- p2: Cs2 top plates shorted, DAC onto Cr2 ---------------------------
XMsh   tp    p2d   tn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ both plates near 0.9 V
XMshp  tp    p2db  tn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ lvt PMOS needs L >= 0.35, so 4x NMOS width
XMdpp  rp    selpb vrefp vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.2 pF, a few kohm is enough
XMdpn  rp    seln  vrefn vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.2 pF, a few kohm is enough
XMdnp  rn    selnb vrefp vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMdpp
XMdnn  rn    selp  vrefn vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMdpn

*---- p2: bottom plates to the summing nodes -----------------------------
XMxp   bp    p2    xn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ settled end near vcmi
XMxpp  bp    p2b   xn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ PMOS-led for the upward jump
XMxn   bn    p2    xp    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMxp
XMxnp  bn    p2b   xp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ matched to XMxpp

*---- reset: output pair and summing pair shorted -------------------------
XMro   outp  rst   outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 8 cycles of reset leave ample time
XMrop  outp  rstb  outn  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ PMOS half for outputs near 0.9 V
XMrx   xp    rst   xn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small, it loads the summing nodes
XMrxp  xp    rstb  xn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ small, it loads the summing nodes

*---- wire and plate parasitics (estimates) -------------------------------
Cwtp   tp    vss   8f    $ Cs2 bottom plates to substrate and routing
Cwtn   tn    vss   8f    $ Cs2 bottom plates to substrate and routing
Cwrp   rp    vss   5f    $ Cr2 bottom plates and routing
Cwrn   rn    vss   5f    $ Cr2 bottom plates and routing
Cwbp   bp    vss   5f    $ shared top plates and routing
Cwbn   bn    vss   5f    $ shared top plates and routing
Cwxp   xp    vss   10f   $ summing node and routing
Cwxn   xn    vss   10f   $ summing node and routing
Cwop   outp  vss   20f   $ Cint2 bottom plates to substrate and routing
Cwon   outn  vss   20f   $ Cint2 bottom plates to substrate and routing
Cwrb   rstb  vss   3f    $ reset line
.ends kv_sc2
