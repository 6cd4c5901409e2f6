************************************************************************
* int2_cy3.inc  cascade stage's sampling network on the second integrator
************************************************************************
* With ord3 = 1, Cy3 samples y2 in p1 and loads OTA2 by 0.5 pF a side
* through its sampling and bottom-plate gates. The stage's summing nodes
* and outputs are held by ideal buffers of vcmi and vcm, which stand in
* for its OTA and draw nothing from the bias lines. The second DAC takes
* the first's select lines.
Vm3b   m3b    0      0
XSC3   outp outn x3p x3n o3p o3n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      selp selpb seln selnb vbn vcn vcp vbp vcn3 vcp3 vbp3
+      rst m3b p1c vdd 0                                                kv_sc3
Ex3p   x3p    0      vcmi   0      1
Ex3n   x3n    0      vcmi   0      1
Eo3p   o3p    0      vcm    0      1
Eo3n   o3n    0      vcm    0      1
Cwp1c  p1c    0      5f
