************************************************************************
* kv_bias.spice  tail, cascode and common-mode bias from iref
************************************************************************
.subckt kv_bias iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd vss

*---- tail reference ----------------------------------------------------
* The RC filter keeps the reference source's noise off every tail gate.
XMB0  iref  iref  vss   vss  sky130_fd_pr__nfet_01v8      w=12  l=2  nf=1   ad=3.48  as=3.48  pd=24.58  ps=24.58   $ tail density, 10 uA
XRF   iref  vbn   vss   sky130_fd_pr__res_high_po  w=0.35 l=100                                                       $ about 90 kohm
XCF   vbn   vss   sky130_fd_pr__cap_mim_m3_1  w=22  l=22                                                            $ 1 pF filter

*---- PMOS load bias ----------------------------------------------------
* A quarter of one load and its cascode, so the replica load sees the
* same Vds as the OTA loads.
XMB1  xp1   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=7.5 l=4  nf=1   ad=2.175 as=2.175 pd=15.58  ps=15.58   $ quarter load, 5 uA
XMB2  vbp   vcp   xp1   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2   ad=2.9   as=5.8   pd=20.58  ps=41.16   $ quarter cascode
XMB3  vbp   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=6   l=2  nf=1   ad=1.74  as=1.74  pd=12.58  ps=12.58   $ 5 uA sink

*---- PMOS cascode bias -------------------------------------------------
* The load Vds target is a triode PMOS in series with a resistor. Against
* the loads' Vdsat the triode drop runs low at slow-cold and the resistor
* drop runs high there, so the sum holds the loads near 0.1 V over Vdsat.
XMBa  xp3   vcp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6.5 l=4  nf=1   ad=1.885 as=1.885 pd=13.58  ps=13.58   $ triode half of the load Vds target, gate on vcp
XRP   xp3   xp2   vss   sky130_fd_pr__res_high_po  w=0.35 l=40                                                        $ resistor half
XMB4  vcp   vcp   xp2   vdd  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2   ad=2.9   as=5.8   pd=20.58  ps=41.16   $ quarter cascode, source at the load drain
XMB5  vcp   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=6   l=2  nf=1   ad=1.74  as=1.74  pd=12.58  ps=12.58   $ 5 uA sink

*---- NMOS cascode bias -------------------------------------------------
* The pair drain target is the tail target (a resistor equal to XRA) plus
* a triode NMOS drop that follows the pair's Vdsat.
XMB6  vcn   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=7.5 l=4  nf=1   ad=2.175 as=2.175 pd=15.58  ps=15.58   $ 5 uA source
XMB7  vcn   vcn   xn3   vss  sky130_fd_pr__nfet_01v8      w=5   l=1  nf=1   ad=1.45  as=1.45  pd=10.58  ps=10.58   $ quarter cascode, source at the pair drain
XRN   xn3   xn4   vss   sky130_fd_pr__res_high_po  w=0.35 l=42                                                        $ equal to XRA
XMNa  xn4   vcn   vss   vss  sky130_fd_pr__nfet_01v8      w=1.35 l=4 nf=1   ad=0.392 as=0.392 pd=3.28   ps=3.28    $ pair Vdsat plus 0.09 V

*---- input common mode replica -----------------------------------------
XMB8  xg4   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=7.5 l=4  nf=1   ad=2.175 as=2.175 pd=15.58  ps=15.58   $ 5 uA source
XMB9  xg4   xg4   xr4   vss  sky130_fd_pr__nfet_01v8_lvt  w=40  l=0.5 nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74   $ follower replica, weak inversion for headroom
XMB10 xr4   xr4   xt4   vss  sky130_fd_pr__nfet_01v8      w=25  l=1  nf=1   ad=7.25  as=7.25  pd=50.58  ps=50.58   $ input device density
XRA   xt4   vss   vss   sky130_fd_pr__res_high_po  w=0.35 l=42                                                        $ tail Vds 0.20 V at 5 uA, Vdsat plus 0.07 to 0.1 V

*---- vcmi follower -----------------------------------------------------
XMB11 vdd   xg4   vcmi  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.5 nf=4  ad=6.96  as=10.44 pd=49.16  ps=73.74   $ 6/5 of XMB9
XMB12 vcmi  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=7.2 l=2  nf=1   ad=2.088 as=2.088 pd=14.98  ps=14.98   $ 6 uA sink
XCM   vcmi  vss   sky130_fd_pr__cap_mim_m3_1  w=50  l=50                                                            $ 5 pF decoupling

*---- vcm divider -------------------------------------------------------
XR1   vrefp vcm   vss   sky130_fd_pr__res_high_po  w=0.35 l=320                                                       $ 300 kohm
XR2   vcm   vrefn vss   sky130_fd_pr__res_high_po  w=0.35 l=320                                                       $ 300 kohm
XCV   vcm   vss   sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5                                                         $ 2 pF decoupling

*---- wire load estimates -----------------------------------------------
Cw1   iref  vss  3f
Cw2   xp1   vss  2f
Cw3   xp2   vss  2f
Cw4   xn3   vss  2f
Cw5   xg4   vss  2f
Cw6   xr4   vss  2f
Cw7   xt4   vss  2f
Cw8   vbn   vss  5f
Cw9   vbp   vss  5f
Cw10  vcp   vss  5f
Cw11  vcn   vss  5f
.ends kv_bias
