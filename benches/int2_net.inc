************************************************************************
* int2_net.inc  second integrator opened at the OTA inputs
************************************************************************
* The first integrator's output is stood in for by sources through 2 kohm,
* about OTA1's closed-loop output impedance near the crossover of this
* loop. y1 = +0.36 V balances the DAC charge of the bit held at 1, so the
* transient settles. The comparator is the load, clocked by p1.
*---- input from the first integrator -------------------------------------
Vy1p   y1ps   0      dc 1.08 pwl(0 0 2u 1.08)
Ry1p   y1ps   y1p    2k
Vy1n   y1ns   0      dc 0.72 pwl(0 0 2u 0.72)
Ry1n   y1ns   y1n    2k

*---- network, break and OTA ---------------------------------------------
XSC    y1p y1n xp xn outp outn vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst vdd 0   kv_sc2
Vtp    gp     xp     dc 0 ac 0
Vtn    xn     gn     dc 0 ac 0
Itp    0      xp     dc 0 ac 0
Itn    xn     0      dc 0 ac 0
XOTA   gp gn outp outn vbn vcn vcp vbp vcm c1 c1b c2 c2b vdd 0            kv_ota2

*---- next stage: comparator --------------------------------------------
XCOMP  outp outn p1 d db vdd 0                                         kv_comp
Cd     d      0      20f
Cdb    db     0      20f

*---- bench-only DC paths ------------------------------------------------
* The summing nodes go through 200 Mohm to vsum, which the control section
* sets to their settled transient level. Charge injection leaves that level
* up to 8 mV from vcmi at ff_hot, and switch leakage moved the nodes 6 mV
* through the 1 Gohm first tried, so neither vcmi nor a weaker tie holds the
* operating point. 10 Gohm
* across each Cint keeps a DC feedback factor of 0.02, so a DC source at the
* break sets the output level whatever the OTA's gain.
* The CMFB node is held at its settled offset from the output common mode
* through 10 Mohm, which keeps the common-mode loop closed at DC. The common
* mode is sensed by an ideal bench source so that nothing loads the
* differential output, whose resistance is tens of Mohm. Switch
* leakage into that node (a few pA) would drop over 100 mV across 100 Gohm.
* The control section sets 10 Mohm after the reference transient, which
* that path would otherwise pull towards the output common mode.
Vsum   vsum   0      dc 0.8
Rdxp   xp     vsum   200meg noisy=0
Rdxn   xn     vsum   200meg noisy=0
Rdip   xn     outp   10g noisy=0
Rdin   xp     outn   10g noisy=0
Bcm    ocm    0      v = (v(outp) + v(outn))/2
Vbat   ocm    osrv   0
Rsrv   osrv   xota.cmfb  1e15 noisy=0

*---- loop openers and common-mode injection -------------------------------
Chp    outp   0      1e-21
Chn    outn   0      1e-21
Icm    0      xota.cmfb  dc 0 ac 0
