clock generator gaps and leads on its real loads
************************************************************************
* clkgen.sp  clock generator gaps and leads on its real loads
************************************************************************
* The comparator input alternates +-100 mV, moving in p2, so that d flips
* every cycle and both select lines of kv_dacdrv switch. The input is large
* because at the default tolerance this deck resolved +-10 mV the wrong way
* in two of five cycles. Cycles 1 to 4, the first after reset, are measured.
.include benches/quant_tb.inc
.include spice/kv_int1.spice
.include spice/kv_int2.spice

.param tstop = {tclk + 5.3*tper}
.param tmove = {tclk + 0.75*tper}
.param trel  = {tclk + 0.875*tper}

*---- alternating input -------------------------------------------------------
Vd     vd     0      pulse(100m -100m {tmove} 1n 1n {tper - 1n} {2*tper})
Vcm    cms    0      pwl(0 0 2u 0.9)
Byp    yps    0      v = v(cms) + v(vd)/2
Byn    yns    0      v = v(cms) - v(vd)/2

*---- references, bias current and loop filter input -------------------------
Vrefps vrefps 0      pwl(0 0 2u {vrefp})
Rrefp  vrefps vrefp  50
Vrefns vrefns 0      pwl(0 0 2u {vrefn})
Rrefn  vrefns vrefn  50
Iref   vdd    iref   pwl(0 0 2u {iref})
Riref  vdd    iref   10meg
Ciref  iref   0      1p
Vinp   vinps  0      pwl(0 0 2u 0.9)
Rinp   vinps  vinp   100
Vinn   vinns  0      pwl(0 0 2u 0.9)
Rinn   vinns  vinn   100
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel} {vdd} {trel + 1n} 0)
Rrst   rsts   rst    50
Vchop  chops  0      0
Rchop  chops  chop   1k
Vord3  ord3s  0      0
Rord3  ord3s  ord3   1k

*---- line current probes -----------------------------------------------------
* Each phase and select line reaches the loop filter through a 0 V source, so
* the charge that the switch gates draw on a rising edge can be printed. The
* comparator bench lumps these loads as capacitors.
Vqp1   p1     lp1    0
Vqp1b  p1b    lp1b   0
Vqp1d  p1d    lp1d   0
Vqp1db p1db   lp1db  0
Vqp2   p2     lp2    0
Vqp2b  p2b    lp2b   0
Vqp2d  p2d    lp2d   0
Vqp2db p2db   lp2db  0
Vqselp  selp  lsp    0
Vqselpb selpb lspb   0
Vqseln  seln  lsn    0
Vqselnb selnb lsnb   0

*---- loop filter and mode control, running from zero input ----------------------
* The bench's comparator drives the DAC, so the integrators see alternating
* bits and stay near the common mode. kv_modectl's gates on p1 and p2d count
* in the line loads; chop = 0 holds the chopper lines.
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd 0                kv_bias
XMODE  clk rst chop ord3 lp2d lp1 ch1 ch1b ch2 ch2b m3 m3b vdd 0      kv_modectl
XINT1  vinp vinn y1p y1n vrefp vrefn vcm vcmi
+      lp1 lp1b lp1d lp1db lp2 lp2b lp2d lp2db lsp lspb lsn lsnb
+      ch1 ch1b ch2 ch2b vbn vcn vcp vbp rst vdd 0                    kv_int1
XINT2  y1p y1n h2p h2n vrefp vrefn vcm vcmi
+      lp1 lp1b lp1d lp1db lp2 lp2b lp2d lp2db lsp lspb lsn lsnb
+      vbn vcn vcp vbp rst vdd 0                                      kv_int2
Cwy1p  y1p   0     15f
Cwy1n  y1n   0     15f
Cwh2p  h2p   0     10f
Cwh2n  h2n   0     10f
Cwcm   vcm   0     30f
Cwcmi  vcmi  0     30f
Cwbn   vbn   0     20f
Cwcn   vcn   0     20f
Cwcp   vcp   0     20f
Cwbp   vbp   0     20f
Cwc1   ch1   0     30f
Cwc1b  ch1b  0     30f
Cwc2   ch2   0     30f
Cwc2b  ch2b  0     30f
Cwm3   m3    0     2f
Cwm3b  m3b   0     2f

.tran 0.1n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(selp) v(selpb) v(seln) v(selnb)
+ i(vqp1) i(vqp1b) i(vqp1d) i(vqp1db) i(vqp2) i(vqp2b) i(vqp2d) i(vqp2db)
+ i(vqselp) i(vqselpb) i(vqseln) i(vqselnb)
run
wrdata clk_tran.txt v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(selp) v(selpb) v(seln) v(selnb)
+ i(vqp1) i(vqp1b) i(vqp1d) i(vqp1db) i(vqp2) i(vqp2b) i(vqp2d) i(vqp2db)
+ i(vqselp) i(vqselpb) i(vqseln) i(vqselnb)
.endc
.end
