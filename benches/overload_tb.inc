************************************************************************
* overload_tb.inc  kv_mod overloaded, then reset at half scale
************************************************************************
* The loop runs for 100 cycles at a DC input of 0.95 of full scale, past
* the model's largest stable input. rst is then asserted for 8 cycles while
* the input moves to +half scale, and the bitstream mean is taken over
* cycles 40 to 240 after the second release (Y through four boxcars with ord3 = 1).
* The deck that includes this sets the mode pin ord3 (0 or 1).
.include spice/kv_int1.spice
.include spice/kv_int2.spice
.include spice/kv_int3.spice
.include spice/kv_mod.spice

.param vover = 0.855
.param vin   = 0.45
.param tper  = {1/fclk}
.param tclk  = 3u
.param trel  = {tclk + 7.875*tper}
.param trst  = {trel + 100*tper}
.param trel2 = {trst + 8*tper}
.param tstop = {trel2 + 248.325*tper}
.csparam tper  = {tper}
.csparam trel  = {trel}
.csparam trst  = {trst}

*---- supply and references, ramped with reset asserted -------------------
Vdd    vdd    0      pwl(0 0 2u {vdd})
Vrefps vrefps 0      pwl(0 0 2u {vrefp})
Rrefp  vrefps vrefp  50
Vrefns vrefns 0      pwl(0 0 2u {vrefn})
Rrefn  vrefns vrefn  50
Iref   vdd    iref   pwl(0 0 2u {iref})
Riref  vdd    iref   10meg
Ciref  iref   0      1p

*---- input, clock and reset through their source impedance --------------
* The input steps 2 cycles into the second reset, 1 ns edge.
Vinp   vinps  0      pwl(0 0 2u {0.9 + vover/2} {trst + 2*tper} {0.9 + vover/2}
+                        {trst + 2*tper + 1n} {0.9 + vin/2})
Rinp   vinps  vinp   100
Vinn   vinns  0      pwl(0 0 2u {0.9 - vover/2} {trst + 2*tper} {0.9 - vover/2}
+                        {trst + 2*tper + 1n} {0.9 - vin/2})
Rinn   vinns  vinn   100
Vclk   clks   0      pulse(0 {vdd} {tclk} 1n 1n {tper/2 - 1n} {tper})
Rclk   clks   clk    50
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel} {vdd} {trel + 1n} 0
+                        {trst} 0 {trst + 1n} {vdd} {trel2} {vdd} {trel2 + 1n} 0)
Rrst   rsts   rst    50
Vchop  chops  0      0
Rchop  chops  chop   1k
Vord3  ord3s  0      pwl(0 0 2u {ord3*vdd})
Rord3  ord3s  ord3   1k

*---- modulator and its load ---------------------------------------------
XDUT   vinp vinn vrefp vrefn iref clk rst chop ord3 dout doutb dout2 dout2b vdd 0   kv_mod
Cdout  dout   0      10f
Cdoutb doutb  0      10f
Cdout2 dout2  0      10f
Cdout2b dout2b 0     10f

* Gear integration, as in the modulator testbench
.options method=gear
.tran 20n {tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(xdut.p1) v(rst) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(dout2) v(xdut.y3p) v(xdut.y3n)
run

*---- excursion while overloaded -----------------------------------------
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
meas tran y1_peak max y1 from=$&trel to=$&trst
meas tran y2_peak max y2 from=$&trel to=$&trst
meas tran y2_low min y2 from=$&trel to=$&trst
echo "overload_y1_peak_v = $&y1_peak"
echo "overload_y2_peak_v = $&y2_peak"
echo "overload_y2_low_v = $&y2_low"
let y3 = v(xdut.y3p) - v(xdut.y3n)
meas tran y3_peak max y3 from=$&trel to=$&trst
meas tran y3_low min y3 from=$&trel to=$&trst
echo "overload_y3_peak_v = $&y3_peak"
echo "overload_y3_low_v = $&y3_low"
wrdata mod_tran.txt v(xdut.p1) v(rst) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(dout2) v(xdut.y3p) v(xdut.y3n)
.endc
