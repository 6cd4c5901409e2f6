************************************************************************
* kv_modectl.spice  mode latches and chopper line drivers
************************************************************************
* The divider's next state is written in p2 from the straight line ch1 and
* taken by the line gates when p2d falls. The gates form a set-reset latch
* that closes only after the other pair of lines is at its off rail. clk is
* not used, since p2d, p1 and p1d carry every edge that the cell needs.
.subckt kv_modectl clk rst chop ord3 p2d p1 p1d selp seln ch1 ch1b ch2 ch2b
+ p1d1 p1d1b p1d2 p1d2b selcp selcpb selcn selcnb m3 m3b vdd vss

*---- mode latches, open while rst is high ---------------------------------
XMc1  chl    rst    chop   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ low threshold passes a high
XMc2  chlb   chl    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ low threshold reads the passed high
XMc3  chlb   chl    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, keeps the threshold under the passed high
XMc4  chl    chlb   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper, overdriven by the pin
XMc5  chl    chlb   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper, restores the passed high
XMo1  m3     rst    ord3   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ low threshold passes a high
XMo2  m3b    m3     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ low threshold reads the passed high
XMo3  m3b    m3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, keeps the threshold under the passed high
XMo4  m3     m3b    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper, overdriven by the pin
XMo5  m3     m3b    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper, restores the passed high
Cw1   chl    vss    2f                                                                                            $ wire load estimate
Cw2   chlb   vss    2f                                                                                            $ wire load estimate

*---- reset seen at p1 --------------------------------------------------
* rsp is written from rst in every p1 and holds only through the next p2, so
* it needs no keeper. In operation it sits at 0 V with rst, and the pass
* device then has no drop across it to leak through.
XMr1  rsp    p1     rst    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ low threshold passes a high
XMr2  sw     rsp    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ overrides the write of sw in reset
Cw3   rsp    vss    2f                                                                                            $ wire load estimate

*---- next state, written while p2d is high --------------------------------
* sw is high when the next cycle is crossed: the lines are straight now, chop
* is latched high, and rst was low at the last p1.
XMn1  nxt    chl    ch1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, limits its fight with XMr2 in reset
XMn2  nxt    chlb   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XMn3  sw     p2d    nxt    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ low threshold passes a high
XMn4  swb    sw     vss    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ low threshold reads the passed high
XMn5  swb    sw     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, keeps the threshold under the passed high
XMn6  sw     swb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper, overdriven by XMn1 and XMn3
XMn7  sw     swb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper, restores the passed high
Cw4   nxt    vss    1f                                                                                            $ wire load estimate
Cw5   sw     vss    2f                                                                                            $ wire load estimate
Cw6   swb    vss    2f                                                                                            $ wire load estimate

*---- straight lines ----------------------------------------------------
* as = /((p2d + swb) ch2b). The long series pull-up delays the turn-off from
* the fall of p2d, and the weak ch2b pull-down holds the turn-on until ch2b
* is near its rail.
XMs1  as     p2d    ps1    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, sets the margin to p2d
XMs2  ps1    swb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, sets the margin to p2d
XMs3  as     ch2b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ strong, raises the ch2b threshold
XMs4  as     p2d    ns1    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XMs5  as     swb    ns1    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XMs6  ns1    ch2b   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, sets the break-before-make gap
XMs7  ch1    as     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ ch1 and the ch1b driver, 0.2 pF
XMs8  ch1    as     vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twice NMOS
XMs9  ch1b   ch1    vss    vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 1 ns edge on 0.6 pF at ss_cold
XMs10 ch1b   ch1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 1 ns edge on 0.6 pF at ss_cold
Cw7   as     vss    2f                                                                                            $ wire load estimate
Cw8   ns1    vss    1f                                                                                            $ wire load estimate

*---- crossed lines -----------------------------------------------------
* ac = /((p2d + sw) ch1b), the mirror of the straight gate.
XMx1  ac     p2d    px1    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, sets the margin to p2d
XMx2  px1    sw     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, sets the margin to p2d
XMx3  ac     ch1b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ strong, raises the ch1b threshold
XMx4  ac     p2d    nx1    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XMx5  ac     sw     nx1    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum logic
XMx6  nx1    ch1b   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, sets the break-before-make gap
XMx7  ch2    ac     vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ ch2 and the ch2b driver, 0.2 pF
XMx8  ch2    ac     vdd    vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twice NMOS
XMx9  ch2b   ch2    vss    vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 1 ns edge on 0.6 pF at ss_cold
XMx10 ch2b   ch2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=12    l=0.15  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 1 ns edge on 0.6 pF at ss_cold
Cw9   ac     vss    2f                                                                                            $ wire load estimate
Cw10  nx1    vss    1f                                                                                            $ wire load estimate

*---- line wiring to kv_chop1 (estimates) -----------------------------------
Cw11  ch1    vss    10f
Cw12  ch1b   vss    10f
Cw13  ch2    vss    10f
Cw14  ch2b   vss    10f

*---- gated p1d lines for Cs1's input gates ----------------------------
* The gating sits here and not in kv_clkgen, because the chopper lines are
* already here and a NAND and an inverter a pair (12 devices) keep the order,
* against a NOR and a NAND driver for each line in place of p1d's own (16).
* The chopper lines settle before p1 rises and move only after p2d falls,
* so the gated lines move only with p1d, and ch2 holds the crossed pair off
* while chop is latched low. The two small gates delay the fall by well
* under 1 ns, which lengthens the bottom-plate lead and shortens the gap
* to p2 by as much.
XMg1  p1d1b  p1d    ng1    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ series pair, 1 ns on 75 fF of PMOS gates
XMg2  ng1    ch1    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ series pair, as XMg1
XMg3  p1d1b  p1d    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ turns two 8 um PMOS gates off in 1 ns at ss_cold
XMg4  p1d1b  ch1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as XMg3
XMg5  p1d1   p1d1b  vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ two 2 um NMOS gates and wire, about 30 fF
XMg6  p1d1   p1d1b  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98   $ balanced edges
XMg7  p1d2b  p1d    ng2    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ matched to XMg1
XMg8  ng2    ch2    vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ matched to XMg2
XMg9  p1d2b  p1d    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMg3
XMg10 p1d2b  ch2    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMg4
XMg11 p1d2   p1d2b  vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ matched to XMg5
XMg12 p1d2   p1d2b  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.2   l=0.15  ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched to XMg6
Cw15  ng1    vss    1f                                                                                            $ wire load estimate
Cw16  ng2    vss    1f                                                                                            $ wire load estimate

*---- Cs1's DAC select lines, swapped in the crossed state ---------------
* selcp = ch1 selp + ch2 seln and selcn = ch1 seln + ch2 selp, so each Cs1
* takes the other level when it samples the other input. selp and seln are
* low whenever a chopper line moves, so these lines move only with p2d and
* stay off while both pairs are open. Cr2 and Cq3 keep selp and seln.
XMa1  selcpb selp   na1    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, 1 ns on 50 fF at ss_cold
XMa2  na1    ch1    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, as XMa1
XMa3  selcpb seln   na2    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, as XMa1
XMa4  na2    ch2    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, as XMa1
XMa5  pa1    selp   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ turns a 12 um PMOS DAC switch on and off
XMa6  pa1    ch1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as XMa5
XMa7  selcpb seln   pa1    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as XMa5
XMa8  selcpb ch2    pa1    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ as XMa5
XMa9  selcp  selcpb vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ a 3 um NMOS DAC switch and wire, about 25 fF
XMa10 selcp  selcpb vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XMa11 selcnb seln   na3    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XMa1
XMa12 na3    ch1    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XMa2
XMa13 selcnb selp   na4    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XMa3
XMa14 na4    ch2    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XMa4
XMa15 pa2    seln   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMa5
XMa16 pa2    ch1    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMa6
XMa17 selcnb selp   pa2    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMa7
XMa18 selcnb ch2    pa2    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to XMa8
XMa19 selcn  selcnb vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ matched to XMa9
XMa20 selcn  selcnb vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched to XMa10
Cw17  na1    vss    1f                                                                                            $ wire load estimate
Cw18  na2    vss    1f                                                                                            $ wire load estimate
Cw19  pa1    vss    1f                                                                                            $ wire load estimate
Cw20  na3    vss    1f                                                                                            $ wire load estimate
Cw21  na4    vss    1f                                                                                            $ wire load estimate
Cw22  pa2    vss    1f                                                                                            $ wire load estimate
.ends kv_modectl
