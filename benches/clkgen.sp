clock generator and cascade gates on their real loads
************************************************************************
* clkgen.sp  clock generator and cascade gates on their real loads
************************************************************************
* The comparator input alternates +-100 mV, moving in p2, so that d flips
* every cycle and both select lines of kv_dacdrv switch. The input is large
* because at the default tolerance this deck resolved +-10 mV the wrong way
* in two of five cycles. Cycles 1 to 4, the first after reset, are measured
* with ord3 latched high. ord3 then falls, rst is asserted again, and the
* two cycles after its second release are read in the base mode.
.include benches/quant_tb.inc
.include spice/kv_int1.spice
.include spice/kv_int2.spice
.include spice/kv_int3.spice

.param tstop = {tclk + 9.3*tper}
.param tmove = {tclk + 0.75*tper}
.param trel  = {tclk + 0.875*tper}
.param tbase = {tclk + 5.3*tper}
.param tast  = {tclk + 5.6*tper}
.param trel2 = {tclk + 6.875*tper}
.csparam tbase = {tbase}
.csparam trel2 = {trel2}
.csparam tstop = {tstop}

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
Vrst   rsts   0      pwl(0 0 2u {vdd} {trel} {vdd} {trel + 1n} 0 {tast} 0 {tast + 1n} {vdd}
+                        {trel2} {vdd} {trel2 + 1n} 0)
Rrst   rsts   rst    50
Vchop  chops  0      0
Rchop  chops  chop   1k
Vord3  ord3s  0      pwl(0 0 2u {vdd} {tbase} {vdd} {tbase + 1n} 0)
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
* bits and stay near the common mode. kv_modectl's gates on p1, p1d, p2d and
* the select lines count in the line loads. Cs1's own gates hang on the lines
* that kv_modectl gates, which the mode control bench times. chop = 0 holds
* the chopper lines.
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd 0                kv_bias
XMODE  clk rst chop ord3 lp2d lp1 lp1d lsp lsn ch1 ch1b ch2 ch2b
+      p1d1 p1d1b p1d2 p1d2b selcp selcpb selcn selcnb m3 m3b vdd 0    kv_modectl
XINT1  vinp vinn y1p y1n vrefp vrefn vcm vcmi
+      lp1 lp1b p1d1 p1d1b p1d2 p1d2b lp2 lp2b lp2d lp2db selcp selcpb selcn selcnb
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
Cwg1   p1d1  0     20f
Cwg1b  p1d1b 0     20f
Cwg2   p1d2  0     20f
Cwg2b  p1d2b 0     20f
Cwcsp  selcp  0    20f
Cwcspb selcpb 0    20f
Cwcsn  selcn  0    20f
Cwcsnb selcnb 0    20f
Cwm3   m3    0     2f
Cwm3b  m3b   0     10f

*---- cascade stage with its comparator and DAC driver, as in kv_mod ---------------
* Its input is the comparator's, so Cy3 loads the stand-in for y2.
XINT3  y2p y2n y3p y3n vrefp vrefn vcm vcmi
+      lp1 lp1b lp1d lp1db lp2 lp2b lp2d lp2db lsp lspb lsn lsnb
+      sel2p sel2pb sel2n sel2nb vbn vcn vcp vbp rst m3b p1c vdd 0   kv_int3
XCOMP2 y3p y3n p1c d2 d2b vdd 0                                       kv_comp
XDAC2  d2 d2b lp2d sel2p sel2pb sel2n sel2nb vdd 0                    kv_dacdrv
Cwy3p  y3p   0     10f
Cwy3n  y3n   0     10f
Cwp1c  p1c   0     5f
Cws2p  sel2p  0    20f
Cws2pb sel2pb 0    20f
Cws2n  sel2n  0    20f
Cws2nb sel2nb 0    20f
Cwd2   d2    0     5f
Cwd2b  d2b   0     5f

.tran 0.1n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(selp) v(selpb) v(seln) v(selnb)
+ i(vqp1) i(vqp1b) i(vqp1d) i(vqp1db) i(vqp2) i(vqp2b) i(vqp2d) i(vqp2db)
+ i(vqselp) i(vqselpb) i(vqseln) i(vqselnb)
+ v(p1c) v(xint3.xsc.p1y) v(xint3.xsc.p1yb) v(xint3.xsc.rst3) v(xint3.xsc.yd)
run
wrdata clk_tran.txt v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(selp) v(selpb) v(seln) v(selnb)
+ i(vqp1) i(vqp1b) i(vqp1d) i(vqp1db) i(vqp2) i(vqp2b) i(vqp2d) i(vqp2db)
+ i(vqselp) i(vqselpb) i(vqseln) i(vqselnb)

*---- Cy3 sampling phase and second comparator clock, ord3 = 1 ------------------
* Delay from the rise of p1 (half supply, where the comparator's decision is
* timed from) until p1y or p1yb leaves its off rail by 10%. Lead from p1 and
* p1b within 10% of their off rails until p1y or p1yb leaves its on rail by
* 10%. Gap from p1y and p1yb within 10% of their off rails until the first p2
* line leaves its off rail by 10%. Each measure writes to a file, so that
* only the figures below reach the log.
let lo = 0.1*vddv
let hi = 0.9*vddv
let mid = 0.5*vddv
set lo = "$&lo"
set hi = "$&hi"
set mid = "$&mid"
let delay_min = 1
let lead_min = 1
let gap_min = 1
let lag_max = 0
* A failed measure keeps its old value, so each cycle starts from values
* that fail every row: edges that open an interval late, and edges that
* close it early.
foreach n 1 2 3 4
  let tfrom = tclk + ($n - 0.25)*tper
  set tfrom = "$&tfrom"
  let p1_up = 1
  let p1_down = 1
  let p1_off = 1
  let p1b_off = 1
  let y_off = 1
  let yb_off = 1
  let p1c_up = -1
  let p1c_down = -1
  let y_on = -1
  let yb_on = -1
  let y_leave = -1
  let yb_leave = -1
  let p2_on = -1
  let p2b_on = -1
  let p2d_on = -1
  let p2db_on = -1
  meas tran p1_up when v(p1)=$mid rise=1 td=$tfrom >> cy3_meas.txt
  meas tran p1c_up when v(p1c)=$mid rise=1 td=$tfrom >> cy3_meas.txt
  meas tran y_on when v(xint3.xsc.p1y)=$lo rise=1 td=$tfrom >> cy3_meas.txt
  meas tran yb_on when v(xint3.xsc.p1yb)=$hi fall=1 td=$tfrom >> cy3_meas.txt
  meas tran p1_down when v(p1)=$mid fall=1 td=$tfrom >> cy3_meas.txt
  meas tran p1c_down when v(p1c)=$mid fall=1 td=$tfrom >> cy3_meas.txt
  meas tran p1_off when v(p1)=$lo fall=1 td=$tfrom >> cy3_meas.txt
  meas tran p1b_off when v(p1b)=$hi rise=1 td=$tfrom >> cy3_meas.txt
  meas tran y_leave when v(xint3.xsc.p1y)=$hi fall=1 td=$tfrom >> cy3_meas.txt
  meas tran yb_leave when v(xint3.xsc.p1yb)=$lo rise=1 td=$tfrom >> cy3_meas.txt
  meas tran y_off when v(xint3.xsc.p1y)=$lo fall=1 td=$tfrom >> cy3_meas.txt
  meas tran yb_off when v(xint3.xsc.p1yb)=$hi rise=1 td=$tfrom >> cy3_meas.txt
  let tlate = max(p1_off, p1b_off)
  set tlate = "$&tlate"
  meas tran p2_on when v(p2)=$lo rise=1 td=$tlate >> cy3_meas.txt
  meas tran p2b_on when v(p2b)=$hi fall=1 td=$tlate >> cy3_meas.txt
  meas tran p2d_on when v(p2d)=$lo rise=1 td=$tlate >> cy3_meas.txt
  meas tran p2db_on when v(p2db)=$hi fall=1 td=$tlate >> cy3_meas.txt
  let delay = min(y_on, yb_on) - p1_up
  let lead = min(y_leave, yb_leave) - max(p1_off, p1b_off)
  let gap = min(min(p2_on, p2b_on), min(p2d_on, p2db_on)) - max(y_off, yb_off)
  let lag = max(abs(p1c_up - p1_up), abs(p1c_down - p1_down))
  let delay_ns = 1e9*delay
  let lead_ns = 1e9*lead
  let gap_ns = 1e9*gap
  let lag_ns = 1e9*lag
  echo "cycle $n: p1y delay $&delay_ns ns, lead $&lead_ns ns, gap $&gap_ns ns, p1c lag $&lag_ns ns"
  let delay_min = min(delay_min, delay)
  let lead_min = min(lead_min, lead)
  let gap_min = min(gap_min, gap)
  let lag_max = max(lag_max, lag)
end
let tfrom = tclk + tper
let rst3_run = vddv
meas tran rst3_run max v(xint3.xsc.rst3) from=$&tfrom to=$&tbase >> cy3_meas.txt
let run_errors = rst3_run gt lo
let delay_ns = 1e9*delay_min
let lead_ns = 1e9*lead_min
let gap_ns = 1e9*gap_min
let lag_ns = 1e9*lag_max
echo "cy3_delay_ns = $&delay_ns"
echo "cy3_lead_ns = $&lead_ns"
echo "cy3_gap_ns = $&gap_ns"
echo "cy3_clock_lag_ns = $&lag_ns"
echo "cy3_run_errors = $&run_errors"

*---- the same gates held in the base mode, ord3 = 0 ------------------------------
let tfrom = trel2 + 0.125*tper
let p1y_base = vddv
let p1yb_base = 0
let p1c_base = vddv
let rst3_base = 0
meas tran p1y_base max v(xint3.xsc.p1y) from=$&tfrom to=$&tstop >> cy3_meas.txt
meas tran p1yb_base min v(xint3.xsc.p1yb) from=$&tfrom to=$&tstop >> cy3_meas.txt
meas tran p1c_base max v(p1c) from=$&tfrom to=$&tstop >> cy3_meas.txt
meas tran rst3_base min v(xint3.xsc.rst3) from=$&tfrom to=$&tstop >> cy3_meas.txt
let base_errors = (p1y_base gt lo) + (p1yb_base lt hi) + (p1c_base gt lo) + (rst3_base lt hi)
echo "cy3_base_errors = $&base_errors"
.endc
.end
