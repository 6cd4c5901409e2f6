************************************************************************
* mod_tb.inc  kv_mod testbench body with DC input
************************************************************************
* The deck that includes this sets vin (differential DC input, volts), the
* mode pins chop and ord3 (0 or 1), and cycles, the run's length in clock
* periods after the 8 reset cycles.
.include spice/kv_int1.spice
.include spice/kv_int2.spice
.include spice/kv_int3.spice
.include spice/kv_mod.spice

.param tper  = {1/fclk}
.param tclk  = 3u
.param trel  = {tclk + 7.875*tper}
.param tstop = {tclk + (8 + cycles)*tper}
.csparam tper  = {tper}
.csparam tclk  = {tclk}
.csparam vin   = {vin}
.csparam chop  = {chop}
.csparam ord3  = {ord3}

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
Vinp   vinps  0      pwl(0 0 2u {0.9 + vin/2})
Rinp   vinps  vinp   100
Vinn   vinns  0      pwl(0 0 2u {0.9 - vin/2})
Rinn   vinns  vinn   100
Vclk   clks   0      pulse(0 {vdd} {tclk} 1n 1n {tper/2 - 1n} {tper})
Rclk   clks   clk    50
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel} {vdd} {trel + 1n} 0)
Rrst   rsts   rst    50
Vchop  chops  0      pwl(0 0 2u {chop*vdd})
Rchop  chops  chop   1k
Vord3  ord3s  0      pwl(0 0 2u {ord3*vdd})
Rord3  ord3s  ord3   1k

*---- modulator and its load ---------------------------------------------
XDUT   vinp vinn vrefp vrefn iref clk rst chop ord3 dout doutb dout2 dout2b vdd 0   kv_mod
Cdout  dout   0      10f
Cdoutb doutb  0      10f
Cdout2 dout2  0      10f
Cdout2b dout2b 0     10f

* Gear integration, because the trapezoidal rule rang at the long steps of p2 and
* flipped comparator decisions, and once held the SR latch at its metastable point.
* Damped with xmu = 0.2 to 0.45 it ran in half the time, but the SR latch still
* lost its state at the fall of p1 (design notes 2.5).
* KLU takes the same steps as the default solver and about 10% less time.
.options method=gear klu
.tran 20n {tstop}
