************************************************************************
* kv_clkgen.spice  two-phase non-overlapping clock generator
************************************************************************
.subckt kv_clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

*---- clock input ------------------------------------------------------
XM1   ckb    clk    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ sharpens the 1 ns input edge
XM2   ckb    clk    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice NMOS for mobility
XM3   ck     ckb    vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ minimum logic
XM4   ck     ckb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
Cw1   ckb    vss    3f                                                                                            $ wire load estimate
Cw2   ck     vss    2f                                                                                            $ wire load estimate

*---- phase 1 gate -----------------------------------------------------
* The gate waits for the other group's delayed complement line itself, so the
* non-overlap counts from the last switch to open, whatever that line's load.
XM5   a10    ck     n10    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM6   n10    p2db   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ feedback from the other phase's complement
XM7   a10    ck     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
XM8   a10    p2db   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
Cw3   a10    vss    2f                                                                                            $ wire load estimate
Cw4   n10    vss    1f                                                                                            $ wire load estimate

*---- phase 1 non-overlap delay ----------------------------------------
XM9   d11    a10    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM10  d11    a10    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw5   d11    vss    2f                                                                                            $ wire load estimate
XM11  d12    d11    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM12  d12    d11    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw6   d12    vss    2f                                                                                            $ wire load estimate
XM13  d13    d12    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM14  d13    d12    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw7   d13    vss    2f                                                                                            $ wire load estimate
XM15  a11    d13    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM16  a11    d13    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw8   a11    vss    2f                                                                                            $ wire load estimate

*---- phase 1 drivers --------------------------------------------------
XM17  a12    a11    vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ restores the slow edge
XM18  a12    a11    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XM19  a13    a12    vss    vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08   $ fanout of about 4 into the driver
XM20  a13    a12    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ balanced edges
XM21  p1b    a12    vss    vss  sky130_fd_pr__nfet_01v8  w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58   $ 1 ns edge on 0.4 pF at ss_cold
XM22  p1b    a12    vdd    vdd  sky130_fd_pr__pfet_01v8  w=9     l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58  $ 1 ns edge on 0.4 pF at ss_cold
XM23  p1     a13    vss    vss  sky130_fd_pr__nfet_01v8  w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58   $ 1 ns edge on 0.4 pF at ss_cold
XM24  p1     a13    vdd    vdd  sky130_fd_pr__pfet_01v8  w=9     l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58  $ 1 ns edge on 0.4 pF at ss_cold
Cw9   a12    vss    4f                                                                                            $ wire load estimate
Cw10  a13    vss    4f                                                                                            $ wire load estimate

*---- phase 1 bottom-plate lead ----------------------------------------
XM25  a14    a13    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=13    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel delays only the falling edge
XM26  a14    a13    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ fast, so p1d rises with p1
XM27  a15    a14    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ restores the slow edge
XM28  a15    a14    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice NMOS
XM29  a16    a15    vss    vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08   $ fanout of about 4 into the driver
XM30  a16    a15    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ balanced edges
XM31  p1d    a15    vss    vss  sky130_fd_pr__nfet_01v8  w=2.75  l=0.15  ad=0.7975 as=0.7975 pd=6.08   ps=6.08   $ 1 ns edge on 0.3 pF at ss_cold
XM32  p1d    a15    vdd    vdd  sky130_fd_pr__pfet_01v8  w=7     l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ 1 ns edge on 0.3 pF at ss_cold
XM33  p1db   a16    vss    vss  sky130_fd_pr__nfet_01v8  w=2.75  l=0.15  ad=0.7975 as=0.7975 pd=6.08   ps=6.08   $ 1 ns edge on 0.3 pF at ss_cold
XM34  p1db   a16    vdd    vdd  sky130_fd_pr__pfet_01v8  w=7     l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ 1 ns edge on 0.3 pF at ss_cold
Cw11  a14    vss    2f                                                                                            $ wire load estimate
Cw12  a15    vss    4f                                                                                            $ wire load estimate
Cw13  a16    vss    4f                                                                                            $ wire load estimate

*---- phase 2 gate -----------------------------------------------------
XM35  a20    ckb    n20    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ series pair, twice minimum
XM36  n20    p1db   vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ feedback from the other phase's complement
XM37  a20    ckb    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
XM38  a20    p1db   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
Cw14  a20    vss    2f                                                                                            $ wire load estimate
Cw15  n20    vss    1f                                                                                            $ wire load estimate

*---- phase 2 non-overlap delay ----------------------------------------
XM39  d21    a20    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM40  d21    a20    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw16  d21    vss    2f                                                                                            $ wire load estimate
XM41  d22    d21    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM42  d22    d21    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw17  d22    vss    2f                                                                                            $ wire load estimate
XM43  d23    d22    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM44  d23    d22    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw18  d23    vss    2f                                                                                            $ wire load estimate
XM45  a21    d23    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
XM46  a21    d23    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=1.8   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long channel sets the non-overlap
Cw19  a21    vss    2f                                                                                            $ wire load estimate

*---- phase 2 drivers --------------------------------------------------
XM47  a22    a21    vss    vss  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ restores the slow edge
XM48  a22    a21    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ twice NMOS
XM49  a23    a22    vss    vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08   $ fanout of about 4 into the driver
XM50  a23    a22    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ balanced edges
XM51  p2b    a22    vss    vss  sky130_fd_pr__nfet_01v8  w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58   $ 1 ns edge on 0.4 pF at ss_cold
XM52  p2b    a22    vdd    vdd  sky130_fd_pr__pfet_01v8  w=9     l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58  $ 1 ns edge on 0.4 pF at ss_cold
XM53  p2     a23    vss    vss  sky130_fd_pr__nfet_01v8  w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58   $ 1 ns edge on 0.4 pF at ss_cold
XM54  p2     a23    vdd    vdd  sky130_fd_pr__pfet_01v8  w=9     l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58  $ 1 ns edge on 0.4 pF at ss_cold
Cw20  a22    vss    4f                                                                                            $ wire load estimate
Cw21  a23    vss    4f                                                                                            $ wire load estimate

*---- phase 2 bottom-plate lead ----------------------------------------
XM55  a24    a23    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=18    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ delays only the falling edge, p2d 2.6 ns behind p2 at ff, -40 C
XM56  a24    a23    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ fast, so p2d rises with p2
XM57  a25    a24    vss    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ restores the slow edge
XM58  a25    a24    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ twice NMOS
XM59  a26    a25    vss    vss  sky130_fd_pr__nfet_01v8  w=0.75  l=0.15  ad=0.2175 as=0.2175 pd=2.08   ps=2.08   $ fanout of about 4 into the driver
XM60  a26    a25    vdd    vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ balanced edges
XM61  p2d    a25    vss    vss  sky130_fd_pr__nfet_01v8  w=2.75  l=0.15  ad=0.7975 as=0.7975 pd=6.08   ps=6.08   $ 1 ns edge on 0.3 pF at ss_cold
XM62  p2d    a25    vdd    vdd  sky130_fd_pr__pfet_01v8  w=7     l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ 1 ns edge on 0.3 pF at ss_cold
XM63  p2db   a26    vss    vss  sky130_fd_pr__nfet_01v8  w=2.75  l=0.15  ad=0.7975 as=0.7975 pd=6.08   ps=6.08   $ 1 ns edge on 0.3 pF at ss_cold
XM64  p2db   a26    vdd    vdd  sky130_fd_pr__pfet_01v8  w=7     l=0.15  ad=2.03   as=2.03   pd=14.58  ps=14.58  $ 1 ns edge on 0.3 pF at ss_cold
Cw22  a24    vss    2f                                                                                            $ wire load estimate
Cw23  a25    vss    4f                                                                                            $ wire load estimate
Cw24  a26    vss    4f                                                                                            $ wire load estimate
.ends
