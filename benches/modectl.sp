chopper line timing and mode latches on their real loads
************************************************************************
* modectl.sp  chopper line timing and mode latches on their real loads
************************************************************************
* Sequence, in cycles of the clock from tclk:
*   0 to 3.875     rst high, chop = 1, ord3 = 0
*   4 to 11.875    cycles 0 to 7 with chop = 1; the pins flip to chop = 0,
*                  ord3 = 1 in cycle 4, outside reset
*   11.875         rst high again for three cycles
*   14.875 on      cycles 0 to 4 with the new values
.include benches/quant_tb.inc
.include spice/kv_chop1.spice

.param tstop = {tclk + 20.2*tper}
.param trel1 = {tclk + 3.875*tper}
.param tpin  = {tclk + 8.25*tper}
.param tast  = {tclk + 11.875*tper}
.param trel2 = {tclk + 14.875*tper}
.param tmove = {tclk + 0.75*tper}

*---- comparator input, two cycles each way ----------------------------------
* The bit changes every second cycle while the chopper state changes every
* cycle, so each of Cs1's four select lines is taken in the chopped run.
Vd     vd     0      pulse(100m -100m {tmove} 1n 1n {2*tper - 1n} {4*tper})
Vcm    cms    0      pwl(0 0 2u 0.9)
Byp    yps    0      v = v(cms) + v(vd)/2
Byn    yns    0      v = v(cms) - v(vd)/2

*---- switch gates of the loop filter, lumped as in the comparator bench --------
Cgp1   p1    0     40f
Cgp1b  p1b   0     55f
Cgp1d  p1d   0     10f
Cgp1db p1db  0     35f
Cgp2   p2    0     50f
Cgp2b  p2b   0     85f
Cgp2d  p2d   0     5f
Cgp2db p2db  0     5f
Cgsp   selp  0     10f
Cgspb  selpb 0     25f
Cgsn   seln  0     10f
Cgsnb  selnb 0     20f

*---- reset and mode pins through their source impedance ------------------------
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel1} {vdd} {trel1 + 1n} 0 {tast} 0 {tast + 1n} {vdd}
+                        {trel2} {vdd} {trel2 + 1n} 0)
Rrst   rsts   rst    50
Vchop  chops  0      pwl(0 0 2u {vdd} {tpin} {vdd} {tpin + 1n} 0)
Rchop  chops  chop   1k
Vord3  ord3s  0      pwl(0 0 {tpin} 0 {tpin + 1n} {vdd})
Rord3  ord3s  ord3   1k

*---- mode control on its own supply meter -------------------------------------
Vddm   vddm   0      pwl(0 0 2u {vdd})
XMC    clk rst chop ord3 p2d p1 p1d selp seln ch1 ch1b ch2 ch2b
+      p1d1 p1d1b p1d2 p1d2b selcp selcpb selcn selcnb m3 m3b vddm 0    kv_modectl
* m3b drives the cascade stage's mode gates (about 8 fF of gates) over 10 fF of wire.
Cm3    m3     0      2f
Cm3b   m3b    0      20f

*---- first integrator's network on the gated lines ----------------------------
* kv_sc1 runs on the real phase lines, on top of their lumped loads, with its
* signal ports held near their operating levels, and carries the gated p1d and
* select lines with their wiring of kv_mod.
XSC1   vi1p vi1n s1p s1n g1p g1n o1p o1n vrefp vrefn vcmi
+      p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb
+      rst vdd 0                                                         kv_sc1
Vrefp  vrefp  0      pwl(0 0 2u 1.35)
Vrefn  vrefn  0      pwl(0 0 2u 0.45)
Rcmi   vsum   vcmi   50
Rvi1p  vout   vi1p   2k
Rvi1n  vout   vi1n   2k
Rs1p   vsum   s1p    2k
Rs1n   vsum   s1n    2k
Rg1p   vsum   g1p    20k
Rg1n   vsum   g1n    20k
Ro1p   vout   o1p    2k
Ro1n   vout   o1n    2k
Cwg1   p1d1   0      20f
Cwg1b  p1d1b  0      20f
Cwg2   p1d2   0      20f
Cwg2b  p1d2b  0      20f
Cwcsp  selcp  0      20f
Cwcspb selcpb 0      20f
Cwcsn  selcn  0      20f
Cwcsnb selcnb 0      20f

*---- chopper quads, signal ports held near their operating levels -------------
XCH    sp sn ip in op on yp yn ch1 ch1b ch2 ch2b p1 p2 vdd 0        kv_chop1
Vsum   vsum   0      pwl(0 0 2u 0.85)
Rcsp    vsum   sp     2k
Rcsn    vsum   sn     2k
Rcip    vsum   ip     20k
Rcin    vsum   in     20k
Vout   vout   0      pwl(0 0 2u 0.9)
Rcop    vout   op     20k
Rcon    vout   on     20k
Rcyp    vout   yp     2k
Rcyn    vout   yn     2k

.tran 0.1n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(p1) v(p2d) v(ch1) v(ch1b) v(ch2) v(ch2b) v(m3) v(m3b) v(rst) v(chop) v(ord3) i(vddm)
+ v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2db) v(selp) v(seln)
+ v(p1d1) v(p1d1b) v(p1d2) v(p1d2b) v(selcp) v(selcpb) v(selcn) v(selcnb)
+ v(xch.cg1) v(xch.cg1b) v(xch.cg2) v(xch.cg2b)
run
wrdata modectl_tran.txt v(p1) v(p2d) v(ch1) v(ch1b) v(ch2) v(ch2b) v(m3) v(m3b) v(rst) v(chop) v(ord3) i(vddm)
+ v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2db) v(selp) v(seln)
+ v(p1d1) v(p1d1b) v(p1d2) v(p1d2b) v(selcp) v(selcpb) v(selcn) v(selcnb)
+ v(xch.cg1) v(xch.cg1b) v(xch.cg2) v(xch.cg2b)
.endc
.end
