************************************************************************
* kv_dacdrv.spice  DAC select drivers gated by p2d
************************************************************************
.subckt kv_dacdrv d db p2d selp selpb seln selnb vdd vss

*---- selp -------------------------------------------------------------
XM1   xp     p2d    mp     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM2   mp     d      vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM3   xp     p2d    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
XM4   xp     d      vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
XM5   yp     xp     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ inverts for the complement line
XM6   yp     xp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XM7   selp   xp     vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ edge under 1 ns on 0.15 pF
XM8   selp   xp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ edge under 1 ns on 0.15 pF
XM9   selpb  yp     vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ edge under 1 ns on 0.15 pF
XM10  selpb  yp     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ edge under 1 ns on 0.15 pF
Cw1   xp     vss    3f                                                                                            $ wire load estimate
Cw2   mp     vss    1f                                                                                            $ wire load estimate
Cw3   yp     vss    3f                                                                                            $ wire load estimate

*---- seln -------------------------------------------------------------
XM11  xn     p2d    mn     vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM12  mn     db     vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM13  xn     p2d    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
XM14  xn     db     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
XM15  yn     xn     vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ inverts for the complement line
XM16  yn     xn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XM17  seln   xn     vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ edge under 1 ns on 0.15 pF
XM18  seln   xn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ edge under 1 ns on 0.15 pF
XM19  selnb  yn     vss    vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ edge under 1 ns on 0.15 pF
XM20  selnb  yn     vdd    vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ edge under 1 ns on 0.15 pF
Cw4   xn     vss    3f                                                                                            $ wire load estimate
Cw5   mn     vss    1f                                                                                            $ wire load estimate
Cw6   yn     vss    3f                                                                                            $ wire load estimate
.ends
