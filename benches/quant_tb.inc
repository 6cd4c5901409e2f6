************************************************************************
* quant_tb.inc  quantizer, clock generator and their real loads
************************************************************************
* The deck that includes this drives yps and yns, the second integrator's
* outputs as ideal levels, loads the phase and select lines with the loop
* filter, and sets tstop.

.param tper  = {1/fclk}
.param tclk  = 3u
.csparam tper  = {tper}
.csparam tclk  = {tclk}
.csparam vddv  = {vdd}

*---- supply ---------------------------------------------------------------
Vdd    vdd    0      pwl(0 0 2u {vdd})

*---- clock through its source impedance ------------------------------------
Vclk   clks   0      pulse(0 {vdd} {tclk} 1n 1n {tper/2 - 1n} {tper})
Rclk   clks   clk    50
XCLK   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0                      kv_clkgen

*---- comparator inputs: second OTA's output impedance --------------------
* In p1 the second integrator holds, so its OTA drives y2 through about
* 1/(gm x beta) = 1/(76 uS x 0.89) = 15 kohm. The capacitance at y2 is
* Cint2 in series with its summing node, the CMFB capacitor, and the plate
* and wire loads, about 0.25 pF a side.
Ryp    yps    y2p    15k
Ryn    yns    y2n    15k
Cyp    y2p    0      0.25p
Cyn    y2n    0      0.25p

*---- quantizer and feedback, as in kv_mod ---------------------------------
XCOMP  y2p y2n p1 d db vdd 0                                          kv_comp
XDAC   d db p2d selp selpb seln selnb vdd 0                           kv_dacdrv

*---- output buffers, as in kv_mod ------------------------------------------
XMo1   dn    d     0     0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo2   dn    d     vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMo3   dout  dn    0     0     sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4   dout  dn    vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo5   dbn   db    0     0     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo6   dbn   db    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26
XMo7   doutb dbn   0     0     sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo8   doutb dbn   vdd   vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdout  dout   0      10f
Cdoutb doutb  0      10f

*---- wire loads of kv_mod ----------------------------------------------------
Cwp1   p1    0     60f
Cwp1b  p1b   0     60f
Cwp1d  p1d   0     40f
Cwp1db p1db  0     40f
Cwp2   p2    0     60f
Cwp2b  p2b   0     60f
Cwp2d  p2d   0     40f
Cwp2db p2db  0     40f
Cwsp   selp  0     30f
Cwspb  selpb 0     30f
Cwsn   seln  0     30f
Cwsnb  selnb 0     30f
Cwd    d     0     5f
Cwdb   db    0     5f
Cwdn   dn    0     2f
Cwdbn  dbn   0     2f
