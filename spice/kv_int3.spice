************************************************************************
* kv_int3.spice  third integrator, the cascade's second stage
************************************************************************
.subckt kv_int3 inp inn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+ sel2p sel2pb sel2n sel2nb vbn vcn vcp vbp rst m3b p1c vdd vss

* The OTA's cascode and load lines pass through kv_sc3's mode switches.
XSC   inp inn xp xn outp outn vrefp vrefn vcm vcmi
+     p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+     sel2p sel2pb sel2n sel2nb vbn vcn vcp vbp vcn3 vcp3 vbp3
+     rst m3b p1c vdd vss                                             kv_sc3
XOTA  xp xn outp outn vbn vcn3 vcp3 vbp3 vcm p1 p1b p2 p2b vdd vss    kv_ota2
.ends kv_int3
