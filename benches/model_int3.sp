third integrator held in p2 for the model: gain, offset and noise
************************************************************************
* model_int3.sp  third integrator held in p2 for the model
************************************************************************
* kv_sc3 and a kv_ota2 as kv_int3 joins them, opened at the OTA inputs and
* loaded by the second comparator on its gated clock, with ord3 = 1 and
* reset released. Both DAC bits are held at 1 (the second DAC's select
* pins share the first's lines, so the hold sets them too), and y2 stands
* at -0.63 V, where Cy3 balances Cr3 less Cq3 and the transient settles.
.include spice/kv_bias.spice
.include spice/kv_sc3.spice
.include spice/kv_comp.spice
.include benches/held_sources.inc

*---- input from the second integrator --------------------------------------
* 2 kohm stands for OTA2's closed-loop output impedance, as in int2_net.inc
Vy2p   y2ps   0      dc 0.585 pwl(0 0 2u 0.585)
Ry2p   y2ps   y2p    2k
Vy2n   y2ns   0      dc 1.215 pwl(0 0 2u 1.215)
Ry2n   y2ns   y2n    2k

*---- mode: cascade running ---------------------------------------------------
Vm3b   m3b    0      0

*---- network, break and OTA ------------------------------------------------
XSC    y2p y2n xp xn outp outn vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      selp selpb seln selnb vbn rst m3b p1c vdd 0                         kv_sc3
Vtp    gp     xp     dc 0 ac 0
Vtn    xn     gn     dc 0 ac 0
Itp    0      xp     dc 0 ac 0
Itn    xn     0      dc 0 ac 0
XOTA   gp gn outp outn vbn vcn vcp vbp vcm c1 c1b c2 c2b vdd 0            kv_ota2

*---- next stage: second comparator -------------------------------------------
XCOMP  outp outn p1c d db vdd 0                                        kv_comp
Cd     d      0      20f
Cdb    db     0      20f
Cwop   outp   0      10f    $ wire to the comparator, as in kv_mod
Cwon   outn   0      10f

*---- bench-only DC paths, as in int2_net.inc ----------------------------------
Vsum   vsum   0      dc 0.8
Rdxp   xp     vsum   200meg noisy=0
Rdxn   xn     vsum   200meg noisy=0
Rdip   xn     outp   10g noisy=0
Rdin   xp     outn   10g noisy=0
Bcm    ocm    0      v = (v(outp) + v(outn))/2
Vbat   ocm    osrv   0
Rsrv   osrv   xota.cmfb  1e15 noisy=0

*---- loop openers and common-mode injection -----------------------------------
Chp    outp   0      1e-21
Chn    outn   0      1e-21
Icm    0      xota.cmfb  dc 0 ac 0

.tran 2n {ttran}

.include benches/model_held.inc
.end
