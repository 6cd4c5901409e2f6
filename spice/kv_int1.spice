************************************************************************
* kv_int1.spice  first integrator
************************************************************************
.subckt kv_int1 inp inn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb
+ ch1 ch1b ch2 ch2b vbn vcn vcp vbp rst vdd vss

XSC   inp inn xp xn gp gn outp outn vrefp vrefn vcmi
+     p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb
+     rst vdd vss                                                      kv_sc1
XCHOP xp xn gp gn op on outp outn ch1 ch1b ch2 ch2b p1 p2 vdd vss       kv_chop1
XOTA  gp gn op on vbn vcn vcp vbp vcm p1 p1b p2 p2b vdd vss            kv_ota1
.ends kv_int1
