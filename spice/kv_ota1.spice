************************************************************************
* kv_ota1.spice  telescopic OTA with switched-capacitor CMFB
************************************************************************
.subckt kv_ota1 inp inn outp outn vbn vcn vcp vbp vcm p1 p1b p2 p2b vdd vss

*---- tail --------------------------------------------------------------
* Half the tail sits on vbn and half on cmfb. The fixed half bounds the
* common-mode loop gain and the gate load on cmfb, which keeps the CMFB
* phase margin in p1, where the output load is lightest.
XM9   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=24  l=2  nf=2   ad=3.48  as=6.96  pd=24.58  ps=49.16   $ gm/ID 14 at 85 C, L = 2 for CMRR
XM10  tail  cmfb  vss   vss  sky130_fd_pr__nfet_01v8      w=24  l=2  nf=2   ad=3.48  as=6.96  pd=24.58  ps=49.16   $ matched to XM9

*---- input pair --------------------------------------------------------
XM1   dn1   inp   tail  vss  sky130_fd_pr__nfet_01v8      w=100 l=1  nf=10  ad=14.5  as=17.4  pd=102.9  ps=123.5   $ 100 um^2 for flicker and offset, gm/ID 19 at 85 C
XM2   dn2   inn   tail  vss  sky130_fd_pr__nfet_01v8      w=100 l=1  nf=10  ad=14.5  as=17.4  pd=102.9  ps=123.5   $ matched to XM1

*---- NMOS cascodes -----------------------------------------------------
XM3   outn  vcn   dn1   vss  sky130_fd_pr__nfet_01v8      w=20  l=1  nf=2   ad=2.9   as=5.8   pd=20.58  ps=41.16   $ gm/ID 15 at 85 C, L = 1 for gm/gds
XM4   outp  vcn   dn2   vss  sky130_fd_pr__nfet_01v8      w=20  l=1  nf=2   ad=2.9   as=5.8   pd=20.58  ps=41.16   $ matched to XM3

*---- PMOS cascodes -----------------------------------------------------
XM5   outn  vcp   up1   vdd  sky130_fd_pr__pfet_01v8_lvt  w=80  l=1  nf=8   ad=11.6  as=14.5  pd=82.32  ps=102.9   $ lvt for headroom at ss_cold, gm/ID 13 at 85 C
XM6   outp  vcp   up2   vdd  sky130_fd_pr__pfet_01v8_lvt  w=80  l=1  nf=8   ad=11.6  as=14.5  pd=82.32  ps=102.9   $ matched to XM5

*---- PMOS loads --------------------------------------------------------
XM7   up1   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=30  l=4  nf=3   ad=5.8   as=5.8   pd=41.16  ps=41.16   $ 120 um^2, gm/ID 6.3 at 85 C and 7 at 27 C
XM8   up2   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=30  l=4  nf=3   ad=5.8   as=5.8   pd=41.16  ps=41.16   $ matched to XM7

*---- CMFB capacitors ---------------------------------------------------
XCc1  outp  cmfb  sky130_fd_pr__cap_mim_m3_1  w=9.85  l=9.85                                                          $ 0.2 pF
XCc2  outn  cmfb  sky130_fd_pr__cap_mim_m3_1  w=9.85  l=9.85                                                          $ 0.2 pF
XCr1  crp   crb1  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85                                                          $ 0.05 pF
XCr2  crn   crb2  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85                                                          $ 0.05 pF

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
.ends kv_ota1
