************************************************************************
* kv_sc3.spice  second-stage switched-capacitor network
************************************************************************
* Every capacitor is a 50 fF cap_mim_m3_1 unit, so the stage's ratios
* Cq3 : Cy3 : Cr3 : Cint3 = 1 : 10 : 8 : 20 are counts of units.
* Cy3 samples y2 crossed (inn onto the p side), so y3 takes -b3 s 10 y2.
* Cq3 reads the first DAC's select lines crossed against Cr3, which reads
* the second's, so y3 takes +b3 s q1 and -b3 q2.
.subckt kv_sc3 inp inn xp xn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+ sel2p sel2pb sel2n sel2nb vbn vcn vcp vbp vcn3 vcp3 vbp3 rst m3b p1c vdd vss

*---- mode gates -----------------------------------------------------------
* m3b is high in the base mode, which holds the stage in reset, keeps Cy3
* off y2 and stops the comparator's clock.
XMg1   rst3b rst   g1    vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice minimum
XMg2   g1    m3b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice minimum
XMg3   rst3b rst   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMg4   rst3b m3b   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum logic
XMg5   rst3  rst3b vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static in a mode
XMg6   rst3  rst3b vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges

*---- comparator clock, p1 while the cascade runs ---------------------------
XMk1   p1c   p1b   k1    vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair drives the tail and precharge gates
XMk2   k1    m3b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair drives the tail and precharge gates
XMk3   p1c   p1b   vss   vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ends the decision promptly
XMk4   p1c   m3b   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static in a mode

*---- Cy3 sampling phase, p1d held back past the decisions -------------------
* comp1 decides on y2 at the rise of p1, and p1d rises with p1. Cy3 would
* then share its charge with y2 during the decision, so p1y waits until a
* bias-mirrored current has run yd down, longer than the comparator's 20 ns
* budget at every corner, and falls with p1d. The OTAs' CMFB refresh
* capacitors lift vbn by up to 35 mV at the rise of p1 while the CMFB
* settles after reset, so the ramp is fastest in the first cycle.
XMy0   ys    vbn   vss   vss   sky130_fd_pr__nfet_01v8      w=1.5  l=2     ad=0.44 as=0.44 pd=3.58 ps=3.58  $ about 1.1 uA, the reference's density
XMy1   yd    p1d   ys    vss   sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ starts the ramp at the rise of p1d
XMy2   yd    p1d   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast, so p1y falls with p1d
XCd    yd    vss   sky130_fd_pr__cap_mim_m3_1  w=5.94 l=5.94                                              $ 75 fF, 35 ns at ff_hot in the first cycle after reset
XMy3   p1y   yd    y1    vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice minimum
XMy4   y1    m3b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice minimum
XMy5   p1y   yd    vss   vss   sky130_fd_pr__nfet_01v8      w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast fall, the sample ends with p1d
XMy6   p1y   m3b   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static in a mode
XMy7   p1yb  p1y   vss   vss   sky130_fd_pr__nfet_01v8      w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ PMOS gates of the Cy3 switches
XMy8   p1yb  p1y   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.68 l=0.15  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 2x for balanced edges

*---- Cq3, one unit a side --------------------------------------------------
XCqp1   bp    qp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ 1 x 50 fF, b3 s = 1/20
XCqn1   bn    qn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ matched to XCqp

*---- Cy3, ten units a side -------------------------------------------------
XCyp1   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ 10 x 50 fF = 0.5 pF, b3 s 10 = 1/2
XCyp2   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp3   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp4   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp5   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp6   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp7   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp8   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp9   bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyp10  bp    tp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn1   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ matched to XCyp
XCyn2   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn3   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn4   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn5   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn6   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn7   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn8   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn9   bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCyn10  bn    tn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85

*---- Cr3, eight units a side -----------------------------------------------
XCrp1   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ 8 x 50 fF = 0.4 pF, b3 = 0.4
XCrp2   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrp3   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrp4   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrp5   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrp6   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrp7   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrp8   bp    rp    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrn1   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ matched to XCrp
XCrn2   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrn3   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrn4   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrn5   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrn6   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrn7   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCrn8   bn    rn    sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85

*---- Cint3, twenty units a side --------------------------------------------
XCip1   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ 20 x 50 fF = 1.0 pF
XCip2   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip3   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip4   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip5   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip6   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip7   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip8   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip9   xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip10  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip11  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip12  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip13  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip14  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip15  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip16  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip17  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip18  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip19  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCip20  xn    outp  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin1   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85  $ matched to XCip
XCin2   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin3   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin4   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin5   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin6   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin7   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin8   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin9   xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin10  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin11  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin12  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin13  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin14  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin15  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin16  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin17  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin18  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin19  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
XCin20  xp    outn  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85

*---- p1: y2 onto Cy3 crossed, vcm onto Cq3 and Cr3 ------------------------
XMip   inn   p1y   tp    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ R x 0.5 pF well under T/24
XMipp  inn   p1yb  tp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ lvt PMOS needs L >= 0.35, so 4x NMOS width
XMin   inp   p1y   tn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMip
XMinp  inp   p1yb  tn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ matched to XMipp
XMqp   vcm   p1d   qp    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 50 fF, minimum TG
XMqpp  vcm   p1db  qp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 50 fF, minimum TG
XMqn   vcm   p1d   qn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matched to XMqp
XMqnp  vcm   p1db  qn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMqpp
XMrp   vcm   p1d   rp    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ Cr3 as Cr2 of the first stage
XMrpp  vcm   p1db  rp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ Cr3 as Cr2 of the first stage
XMrn   vcm   p1d   rn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMrp
XMrnp  vcm   p1db  rn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ matched to XMrpp

*---- p1: bottom plates to vcmi (early phase) ----------------------------
XMbp   bp    p1    vcmi  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ near vcmi the NMOS carries the TG
XMbpp  bp    p1b   vcmi  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ keeps R bounded hot
XMbn   bn    p1    vcmi  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMbp
XMbnp  bn    p1b   vcmi  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ matched to XMbpp

*---- p2: Cy3 top plates shorted ------------------------------------------
XMsh   tp    p2d   tn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ both plates near 0.9 V
XMshp  tp    p2db  tn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ lvt PMOS needs L >= 0.35, so 4x NMOS width

*---- p2: q1 onto Cq3, crossed against Cr3 ----------------------------------
XMqpa  qp    selnb vrefp vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 fF, minimum logic
XMqpb  qp    selp  vrefn vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.15 as=0.15 pd=1.58 ps=1.58  $ 50 fF, minimum logic
XMqna  qn    selpb vrefp vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMqpa
XMqnb  qn    seln  vrefn vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matched to XMqpb

*---- p2: q2 onto Cr3 ------------------------------------------------------
XMdpp  rp    sel2pb vrefp vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.4 pF, a few kohm settles in ns
XMdpn  rp    sel2n  vrefn vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.4 pF, a few kohm settles in ns
XMdnp  rn    sel2nb vrefp vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMdpp
XMdnn  rn    sel2p  vrefn vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMdpn

*---- p2: bottom plates to the summing nodes -----------------------------
XMxp   bp    p2    xn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ settled end near vcmi
XMxpp  bp    p2b   xn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ PMOS-led for the upward jump
XMxn   bn    p2    xp    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XMxp
XMxnp  bn    p2b   xp    vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.36 l=0.35  ad=0.97 as=0.97 pd=7.30 ps=7.30  $ matched to XMxpp

*---- reset: output pair and summing pair shorted -------------------------
XMro   outp  rst3  outn  vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 8 cycles of reset leave ample time
XMrop  outp  rst3b outn  vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ PMOS half for outputs near 0.9 V
XMrx   xp    rst3  xn    vss   sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small, it loads the summing nodes
XMrxp  xp    rst3b xn    vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.68 l=0.35  ad=0.49 as=0.49 pd=3.94 ps=3.94  $ small, it loads the summing nodes

*---- OTA bias, off in the base mode ---------------------------------------
* While m3b is high the OTA's NMOS cascode line is pulled to vss and its
* PMOS cascode and load lines to vdd, so its branches carry no current and
* the reset gates and CMFB capacitors hold its outputs. Its tail line stays
* on vbn. Pulled to vss, it left the CMFB refreshing to 0 V, and y3's common
* mode then started 0.1 V high after the reset that enables the stage.
* The lines carry no current, so most switches are long for low leakage.
XMb1   on3   m3b   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, a light load on m3b
XMb2   on3   m3b   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, static in a mode
XMb3   off3  on3   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ local copy of m3b
XMb4   off3  on3   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x for balanced edges
XMscn  vcn   on3   vcn3  vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ vcn near 1.1 V needs both halves at 1.7 V
XMscnp vcn   off3  vcn3  vdd   sky130_fd_pr__pfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low R holds the cascode gates still, for int3's CMFB margin
XMzcn  vcn3  off3  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage
XMscp  vcp   on3   vcp3  vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ vcp runs 0.6 to 1.1 V, so both halves
XMscpp vcp   off3  vcp3  vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage
XMzcp  vcp3  on3   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage
XMsbp  vbp   on3   vbp3  vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ vbp under 0.7 V, so an NMOS passes it; long for leakage
XMzbp  vbp3  on3   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5   ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long for leakage

*---- wire and plate parasitics (estimates) -------------------------------
Cwtp   tp    vss   8f    $ Cy3 bottom plates to substrate and routing
Cwtn   tn    vss   8f
Cwqp   qp    vss   2f    $ Cq3 bottom plates and routing
Cwqn   qn    vss   2f
Cwrp   rp    vss   8f    $ Cr3 bottom plates and routing
Cwrn   rn    vss   8f
Cwbp   bp    vss   6f    $ shared top plates and routing
Cwbn   bn    vss   6f
Cwxp   xp    vss   10f   $ summing node and routing
Cwxn   xn    vss   10f
Cwop   outp  vss   20f   $ Cint3 bottom plates to substrate and routing
Cwon   outn  vss   20f
Cwr3   rst3  vss   3f    $ gate lines of the stage
Cwr3b  rst3b vss   3f
Cwy    p1y   vss   3f
Cwyb   p1yb  vss   3f
Cwyd   yd    vss   1f
Cwys   ys    vss   1f
Cwon3  on3   vss   1f    $ bias switch gates
Cwof3  off3  vss   1f
Cwcn3  vcn3  vss   5f    $ gated bias lines to the OTA
Cwcp3  vcp3  vss   5f
Cwbp3  vbp3  vss   5f
.ends kv_sc3
