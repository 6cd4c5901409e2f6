************************************************************************
* kv_ota2.spice  second-integrator OTA, kv_ota1 at one fifth
************************************************************************
.subckt kv_ota2 inp inn outp outn vbn vcn vcp vbp vcm p1 p1b p2 p2b vdd vss

*---- tail --------------------------------------------------------------
* Half the tail sits on vbn and half on cmfb. The fixed half bounds the
* common-mode loop gain and the gate load on cmfb, which keeps the CMFB
* phase margin in p1, where the output load is lightest.
XM9   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=5.3 l=2  nf=1   ad=1.537 as=1.537 pd=11.18  ps=11.18   $ 4 uA, 10% over one fifth for the narrow-width loss
XM10  tail  cmfb  vss   vss  sky130_fd_pr__nfet_01v8      w=5.3 l=2  nf=1   ad=1.537 as=1.537 pd=11.18  ps=11.18   $ matched to XM9

*---- input pair --------------------------------------------------------
XM1   dn1   inp   tail  vss  sky130_fd_pr__nfet_01v8      w=20  l=1  nf=2   ad=2.9   as=5.8   pd=20.58  ps=41.16   $ kv_ota1 density, noise shaped by the first integrator
XM2   dn2   inn   tail  vss  sky130_fd_pr__nfet_01v8      w=20  l=1  nf=2   ad=2.9   as=5.8   pd=20.58  ps=41.16   $ matched to XM1

*---- NMOS cascodes -----------------------------------------------------
XM3   outn  vcn   dn1   vss  sky130_fd_pr__nfet_01v8      w=4   l=1  nf=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ kv_ota1 density
XM4   outp  vcn   dn2   vss  sky130_fd_pr__nfet_01v8      w=4   l=1  nf=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ matched to XM3

*---- PMOS cascodes -----------------------------------------------------
XM5   outn  vcp   up1   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=1  nf=2   ad=2.32  as=4.64  pd=16.58  ps=33.16   $ kv_ota1 density
XM6   outp  vcp   up2   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=1  nf=2   ad=2.32  as=4.64  pd=16.58  ps=33.16   $ matched to XM5

*---- PMOS loads --------------------------------------------------------
XM7   up1   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=6   l=4  nf=1   ad=1.74  as=1.74  pd=12.58  ps=12.58   $ kv_ota1 density, same vbp
XM8   up2   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=6   l=4  nf=1   ad=1.74  as=1.74  pd=12.58  ps=12.58   $ matched to XM7

*---- CMFB capacitors ---------------------------------------------------
XCc1  outp  cmfb  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92                                                          $ 0.1 pF
XCc2  outn  cmfb  sky130_fd_pr__cap_mim_m3_1  w=6.92  l=6.92                                                          $ 0.1 pF
XCr1  crp   crb1  sky130_fd_pr__cap_mim_m3_1  w=3.39  l=3.39                                                          $ 0.025 pF
XCr2  crn   crb2  sky130_fd_pr__cap_mim_m3_1  w=3.39  l=3.39                                                          $ 0.025 pF

*---- CMFB switches, refresh in p1 --------------------------------------
XS1n  crp   p1    vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ small for charge injection
XS1p  crp   p1b   vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ wider than XS1n for the slower lvt PMOS
XS2n  crb1  p1    vbn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ as XS1n
XS2p  crb1  p1b   vbn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ as XS1p
XS3n  crn   p1    vcm   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ as XS1n
XS3p  crn   p1b   vcm   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ as XS1p
XS4n  crb2  p1    vbn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ as XS1n
XS4p  crb2  p1b   vbn   vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ as XS1p

*---- CMFB switches, share in p2 ----------------------------------------
XS5n  crp   p2    outp  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ as XS1n
XS5p  crp   p2b   outp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ as XS1p
XS6n  crb1  p2    cmfb  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ as XS1n
XS6p  crb1  p2b   cmfb  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ as XS1p
XS7n  crn   p2    outn  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ as XS1n
XS7p  crn   p2b   outn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ as XS1p
XS8n  crb2  p2    cmfb  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58    $ as XS1n
XS8p  crb2  p2b   cmfb  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58    $ as XS1p

*---- wire load estimates -----------------------------------------------
Cw1   tail  vss  5f
Cw2   dn1   vss  3f
Cw3   dn2   vss  3f
Cw4   up1   vss  3f
Cw5   up2   vss  3f
Cw6   outp  vss  5f
Cw7   outn  vss  5f
Cw8   cmfb  vss  3f
Cw9   crp   vss  1f
Cw10  crn   vss  1f
Cw11  crb1  vss  1f
Cw12  crb2  vss  1f
Cw13  p1    vss  10f
Cw14  p1b   vss  10f
Cw15  p2    vss  10f
Cw16  p2b   vss  10f
.ends kv_ota2
