************************************************************************
* kv_comp.spice  StrongARM comparator with SR latch
************************************************************************
.subckt kv_comp inp inn clk d db vdd vss

*---- input pair and tail ----------------------------------------------
XM1   tail   clk    vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ fast turn-on, sets the integration current
XM2   xp     inp    tail   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1 um2 keeps kickback under 10 mV into 1 pF
XM3   xn     inn    tail   vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to the other input
Cw1   tail   vss    2f                                                                                            $ wire load estimate

*---- regenerative latch -----------------------------------------------
XM4   on     op     xp     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cross-coupled NMOS
XM5   op     on     xn     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cross-coupled NMOS
XM6   on     op     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cross-coupled PMOS
XM7   op     on     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cross-coupled PMOS
Cw2   xp     vss    2f                                                                                            $ wire load estimate
Cw3   xn     vss    2f                                                                                            $ wire load estimate
Cw4   on     vss    3f                                                                                            $ wire load estimate
Cw5   op     vss    3f                                                                                            $ wire load estimate

*---- reset ------------------------------------------------------------
XM8   xp     clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ precharge to vdd while clk is low
XM9   xn     clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ precharge to vdd while clk is low
XM10  on     clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ precharge to vdd while clk is low
XM11  op     clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ precharge to vdd while clk is low

*---- output buffers ---------------------------------------------------
* Two inverters keep the SR latch state off the latch nodes, which would otherwise
* load them unequally and show up as memory of the last decision.
XM12  sn     on     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same load on both latch nodes
XM13  sn     on     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XM14  sp     op     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ same load on both latch nodes
XM15  sp     op     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XM16  rn     sn     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ hides the SR state from the latch
XM17  rn     sn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XM18  rp     sp     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ hides the SR state from the latch
XM19  rp     sp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
Cw6   sn     vss    2f                                                                                            $ wire load estimate
Cw7   sp     vss    2f                                                                                            $ wire load estimate
Cw8   rn     vss    2f                                                                                            $ wire load estimate
Cw9   rp     vss    2f                                                                                            $ wire load estimate

*---- SR latch ---------------------------------------------------------
XM20  d      rn     sd     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM21  sd     db     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM22  d      rn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives 20 fF
XM23  d      db     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives 20 fF
XM24  db     rp     sb     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM25  sb     d      vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM26  db     rp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives 20 fF
XM27  db     d      vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives 20 fF
Cw10  sd     vss    1f                                                                                            $ wire load estimate
Cw11  sb     vss    1f                                                                                            $ wire load estimate
.ends
