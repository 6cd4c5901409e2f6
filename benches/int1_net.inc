************************************************************************
* int1_net.inc  first integrator opened at the OTA inputs
************************************************************************
* kv_sc1, kv_chop1 and kv_ota1 are joined through the injection sources of
* the loop measurement, the n side reversed so that equal magnitudes inject a
* differential signal, and the second integrator's network is the load. The
* chopper lines are held in the state that the deck's crossed parameter
* names (0 straight, 1 crossed). The
* input sits at the references with the bit at 1, so Cs1 carries no charge
* and the transient settles to the operating point the held benches use.

*---- input -------------------------------------------------------------
Vinp   vinps  0      dc {vrefp} pwl(0 0 2u {vrefp})
Rinp   vinps  vinp   100
Vinn   vinns  0      dc {vrefn} pwl(0 0 2u {vrefn})
Rinn   vinns  vinn   100

*---- network, chopper, break and OTA ------------------------------------
* Cs1's p2 gates meet the quad's OTA side (xp, xn), on the return side of
* the break.
XSC    vinp vinn sp sn xp xn outp outn vrefp vrefn vcmi
+      p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb
+      rst vdd 0                                                         kv_sc1
XCHOP  sp sn xp xn op on outp outn ch1 ch1b ch2 ch2b p1 p2 vdd 0         kv_chop1
Vtp    gp     xp     dc 0 ac 0
Vtn    xn     gn     dc 0 ac 0
Itp    0      xp     dc 0 ac 0
Itn    xn     0      dc 0 ac 0
XOTA   gp gn op on vbn vcn vcp vbp vcm c1 c1b c2 c2b vdd 0                kv_ota1

*---- chopper lines, held ----------------------------------------------------
Vch1   ch1s   0      dc {vdd*(1 - crossed)}
Vch1b  ch1bs  0      dc {vdd*crossed}
Vch2   ch2s   0      dc {vdd*crossed}
Vch2b  ch2bs  0      dc {vdd*(1 - crossed)}
Rch1   ch1s   ch1    50
Rch1b  ch1bs  ch1b   50
Rch2   ch2s   ch2    50
Rch2b  ch2bs  ch2b   50

*---- Cs1's gated lines, following the held phases in the same state --------
* Straight: p1d1 follows p1d and Cs1 takes selp, seln. Crossed: p1d2 follows
* p1d and the select lines swap, so with the bit at 1 Cs1 on inp, which then
* samples vrefn, goes to vrefn and still carries no charge.
* Parameters enter these expressions bare, because a term in braces turned
* the whole expression into a constant.
Bp1d1  p1d1s  0      v = (1 - crossed)*v(p1d)
Bp1d1b p1d1bs 0      v = (1 - crossed)*v(p1db) + crossed*vdd
Bp1d2  p1d2s  0      v = crossed*v(p1d)
Bp1d2b p1d2bs 0      v = crossed*v(p1db) + (1 - crossed)*vdd
Bscp   scps   0      v = (1 - crossed)*v(selp) + crossed*v(seln)
Bscpb  scpbs  0      v = (1 - crossed)*v(selpb) + crossed*v(selnb)
Bscn   scns   0      v = (1 - crossed)*v(seln) + crossed*v(selp)
Bscnb  scnbs  0      v = (1 - crossed)*v(selnb) + crossed*v(selpb)
Rp1d1  p1d1s  p1d1   50
Rp1d1b p1d1bs p1d1b  50
Rp1d2  p1d2s  p1d2   50
Rp1d2b p1d2bs p1d2b  50
Rscp   scps   selcp  50
Rscpb  scpbs  selcpb 50
Rscn   scns   selcn  50
Rscnb  scnbs  selcnb 50

*---- next stage: second integrator's network ------------------------------
XSC2   outp outn x2p x2n y2p y2n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst vdd 0   kv_sc2
Rx2p   x2p    vcmi   1g noisy=0
Rx2n   x2n    vcmi   1g noisy=0
Ry2p   y2p    vcm    1g noisy=0
Ry2n   y2n    vcm    1g noisy=0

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
Rdxp   sp     vsum   200meg noisy=0
Rdxn   sn     vsum   200meg noisy=0
Rdip   sn     outp   10g noisy=0
Rdin   sp     outn   10g noisy=0
Bcm    ocm    0      v = (v(outp) + v(outn))/2
Vbat   ocm    osrv   0
Rsrv   osrv   xota.cmfb  1e15 noisy=0

*---- loop openers and common-mode injection -------------------------------
Chp    outp    0      1e-21
Chn    outn    0      1e-21
Icm    0      xota.cmfb  dc 0 ac 0
