************************************************************************
* held_sources.inc  supplies, bias and phases for held-phase benches
************************************************************************
* Phase sources toggle in the transient and take their DC value in op and
* ac, where the control section sets them to the case held. Network phases
* (p*) and the OTA's own CMFB phases (c*) are separate so that the CMFB
* can be held in either phase under either integrator phase.
.param tper  = {1/fclk}
.param tclk  = 3u
.param thigh = {tper/2 - 10n}
.param ttran = {tclk + 24*tper}
.csparam tper  = {tper}
.csparam tclk  = {tclk}
.csparam vddv  = {vdd}

*---- supply and references ----------------------------------------------
Vdd    vdd    0      dc {vdd} pwl(0 0 2u {vdd})
Vrefps vrefps 0      dc {vrefp} pwl(0 0 2u {vrefp})
Rrefp  vrefps vrefp  50
Vrefns vrefns 0      dc {vrefn} pwl(0 0 2u {vrefn})
Rrefn  vrefns vrefn  50
Iref   vdd    iref   dc {iref} pwl(0 0 2u {iref})
Riref  vdd    iref   10meg
Ciref  iref   0      1p
XBIAS  iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd 0   kv_bias

*---- reset, released before the reference transient -----------------------
Vrst   rsts   0      dc 0 pwl(0 0 2u {vdd} {tclk + 3.875*tper} {vdd} {tclk + 3.875*tper + 1n} 0)
Rrst   rsts   rst    50

*---- network phases: p1 while clk is high, delayed copies fall 3 ns late --
Vp1    p1s    0      dc 0 pulse(0 {vdd} {tclk} 1n 1n {thigh} {tper})
Vp1b   p1bs   0      dc 0 pulse({vdd} 0 {tclk} 1n 1n {thigh} {tper})
Vp1d   p1ds   0      dc 0 pulse(0 {vdd} {tclk} 1n 1n {thigh + 3n} {tper})
Vp1db  p1dbs  0      dc 0 pulse({vdd} 0 {tclk} 1n 1n {thigh + 3n} {tper})
Vp2    p2s    0      dc 0 pulse(0 {vdd} {tclk + tper/2} 1n 1n {thigh} {tper})
Vp2b   p2bs   0      dc 0 pulse({vdd} 0 {tclk + tper/2} 1n 1n {thigh} {tper})
Vp2d   p2ds   0      dc 0 pulse(0 {vdd} {tclk + tper/2} 1n 1n {thigh + 3n} {tper})
Vp2db  p2dbs  0      dc 0 pulse({vdd} 0 {tclk + tper/2} 1n 1n {thigh + 3n} {tper})
Rp1    p1s    p1     50
Rp1b   p1bs   p1b    50
Rp1d   p1ds   p1d    50
Rp1db  p1dbs  p1db   50
Rp2    p2s    p2     50
Rp2b   p2bs   p2b    50
Rp2d   p2ds   p2d    50
Rp2db  p2dbs  p2db   50

*---- DAC selects: bit held at 1, so selp follows p2d ----------------------
Vselp  selps  0      dc 0 pulse(0 {vdd} {tclk + tper/2} 1n 1n {thigh + 3n} {tper})
Vselpb selpbs 0      dc 0 pulse({vdd} 0 {tclk + tper/2} 1n 1n {thigh + 3n} {tper})
Rselp  selps  selp   50
Rselpb selpbs selpb  50
Vseln  seln   0      0
Vselnb selnb  0      dc {vdd}

*---- CMFB phases of the OTA under test ----------------------------------
Vc1    c1s    0      dc 0 pulse(0 {vdd} {tclk} 1n 1n {thigh} {tper})
Vc1b   c1bs   0      dc 0 pulse({vdd} 0 {tclk} 1n 1n {thigh} {tper})
Vc2    c2s    0      dc 0 pulse(0 {vdd} {tclk + tper/2} 1n 1n {thigh} {tper})
Vc2b   c2bs   0      dc 0 pulse({vdd} 0 {tclk + tper/2} 1n 1n {thigh} {tper})
Rc1    c1s    c1     50
Rc1b   c1bs   c1b    50
Rc2    c2s    c2     50
Rc2b   c2bs   c2b    50
