third integrator coefficients from its first step
************************************************************************
* int3_gain.sp  third integrator coefficients from its first step
************************************************************************
* kv_int3 steps once from reset with y2 and both bits held. Four runs
* change y2, q1 and q2 in turn, and the differences give each term of
* y3[n+1] = y3[n] + b3 (s (q1 0.9 V - 10 y2) - q2 0.9 V).
.include spice/kv_int3.spice
.options method=gear

.param tper  = {1/fclk}
.param tclk  = 3u
.param trel  = {tclk + 7.875*tper}
.param tstop = {tclk + 9.3*tper}
.param vy2   = 0.2
.param q1    = 1
.param q2    = 1
.csparam tper  = {tper}
.csparam tclk  = {tclk}

*---- supply and references, ramped with reset asserted -------------------
Vdd    vdd    0      pwl(0 0 2u {vdd})
Vrefps vrefps 0      pwl(0 0 2u {vrefp})
Rrefp  vrefps vrefp  50
Vrefns vrefns 0      pwl(0 0 2u {vrefn})
Rrefn  vrefns vrefn  50
Iref   vdd    iref   pwl(0 0 2u {iref})
Riref  vdd    iref   10meg
Ciref  iref   0      1p

*---- clock, reset, mode pins ------------------------------------------------
Vclk   clks   0      pulse(0 {vdd} {tclk} 1n 1n {tper/2 - 1n} {tper})
Rclk   clks   clk    50
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel} {vdd} {trel + 1n} 0)
Rrst   rsts   rst    50
Vchop  chop   0      0
Vord3  ord3s  0      pwl(0 0 2u {vdd})
Rord3  ord3s  ord3   1k

*---- y2 through about OTA2's closed-loop output impedance --------------------
Vy2p   y2ps   0      pwl(0 0 2u {0.9 + vy2/2})
Ry2p   y2ps   y2p    2k
Vy2n   y2ns   0      pwl(0 0 2u {0.9 - vy2/2})
Ry2n   y2ns   y2n    2k

*---- bits held, following the supply ramp ------------------------------------
Bd     ds     0      v = v(vdd)*(1 + q1)/2
Rd     ds     d      1k
Bdb    dbs    0      v = v(vdd)*(1 - q1)/2
Rdb    dbs    db     1k
Bd2    d2s    0      v = v(vdd)*(1 + q2)/2
Rd2    d2s    d2     1k
Bd2b   d2bs   0      v = v(vdd)*(1 - q2)/2
Rd2b   d2bs   d2b    1k

*---- blocks --------------------------------------------------------------
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd 0                kv_bias
XCLK   clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0                      kv_clkgen
XMODE  clk rst chop ord3 p2d p1 p1d selp seln ch1 ch1b ch2 ch2b
+      p1d1 p1d1b p1d2 p1d2b selcp selcpb selcn selcnb m3 m3b vdd 0    kv_modectl
XDAC   d db p2d selp selpb seln selnb vdd 0                           kv_dacdrv
XDAC2  d2 d2b p2d sel2p sel2pb sel2n sel2nb vdd 0                     kv_dacdrv
XINT3  y2p y2n y3p y3n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      sel2p sel2pb sel2n sel2nb vbn vcn vcp vbp rst m3b p1c vdd 0    kv_int3
XCOMP2 y3p y3n p1c dq dqb vdd 0                                       kv_comp

*---- wire loads of kv_mod ----------------------------------------------------
Cwy3p  y3p   0     10f
Cwy3n  y3n   0     10f
Cwsp   selp  0     30f
Cwspb  selpb 0     30f
Cwsn   seln  0     30f
Cwsnb  selnb 0     30f
Cws2p  sel2p  0    20f
Cws2pb sel2pb 0    20f
Cws2n  sel2n  0    20f
Cws2nb sel2nb 0    20f
Cwm3b  m3b   0     10f

.tran 20n {tstop} {tclk + 7.5*tper}

.control
option numdgt=15
* cycle 0 is the first p1 after reset; y3 is read a quarter into cycle 1
let tread = tclk + 9.25*tper
echo "y3 read at $&tread s"
save v(y3p) v(y3n)
run
let y3 = v(y3p) - v(y3n)
meas tran base find y3 at=$&tread
set y3_base = $&base
alterparam vy2 = -0.2
reset
run
let y3 = v(y3p) - v(y3n)
meas tran low_y2 find y3 at=$&tread
set y3_low_y2 = $&low_y2
alterparam vy2 = 0.2
alterparam q1 = -1
reset
run
let y3 = v(y3p) - v(y3n)
meas tran low_q1 find y3 at=$&tread
set y3_low_q1 = $&low_q1
alterparam q1 = 1
alterparam q2 = -1
reset
run
let y3 = v(y3p) - v(y3n)
meas tran low_q2 find y3 at=$&tread
set y3_low_q2 = $&low_q2

* architecture values: -b3 s 10 = -0.5, b3 s 0.9 V = 45 mV, -b3 0.9 V = -360 mV
let gain_y2 = ($y3_base - $y3_low_y2)/0.4
let step_q1_mv = ($y3_base - $y3_low_q1)/2*1e3
let step_q2_mv = ($y3_base - $y3_low_q2)/2*1e3
echo "int3_gain_y2 = $&gain_y2"
echo "int3_step_q1_mv = $&step_q1_mv"
echo "int3_step_q2_mv = $&step_q2_mv"
.endc
.end
