************************************************************************
* int3_net.inc  third integrator opened at the OTA inputs
************************************************************************
* The second integrator's output is stood in for by sources through
* 15 kohm, OTA2's closed-loop output impedance in p1, where Cy3 samples it.
* Both DACs take the select lines of held_sources.inc, so q1 = q2 = 1, and
* y2 = -0.63 V balances their charge (0.05 x 0.9 V - 0.5 y2 - 0.4 x 0.9 V),
* so the transient settles. m3b is low (ord3 = 1), so p1y follows p1d
* after its ramp and p1c follows p1 in every case. The second comparator
* is the load, clocked by p1c.
*---- input from the second integrator ------------------------------------
Vy2p   y2ps   0      dc 0.585 pwl(0 0 2u 0.585)
Ry2p   y2ps   y2p    15k
Vy2n   y2ns   0      dc 1.215 pwl(0 0 2u 1.215)
Ry2n   y2ns   y2n    15k
Vm3b   m3b    0      0

*---- network, break and OTA ---------------------------------------------
XSC    y2p y2n xp xn outp outn vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      selp selpb seln selnb vbn vcn vcp vbp vcn3 vcp3 vbp3
+      rst m3b p1c vdd 0                                                kv_sc3
Vtp    gp     xp     dc 0 ac 0
Vtn    xn     gn     dc 0 ac 0
Itp    0      xp     dc 0 ac 0
Itn    xn     0      dc 0 ac 0
XOTA   gp gn outp outn vbn vcn3 vcp3 vbp3 vcm c1 c1b c2 c2b vdd 0        kv_ota2

*---- next stage: second comparator -----------------------------------------
XCOMP  outp outn p1c d db vdd 0                                        kv_comp
Cd     d      0      20f
Cdb    db     0      20f
Cwp1c  p1c    0      5f

*---- bench-only DC paths ------------------------------------------------
* As in the second integrator's loop bench: the summing nodes go through
* 200 Mohm to vsum, set to their settled transient level, 10 Gohm across
* each Cint sets the output level at DC, and the CMFB node is held at its
* settled offset from the output common mode, sensed by an ideal source,
* through a resistor that the control section sets to 10 Mohm.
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
