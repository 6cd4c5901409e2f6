************************************************************************
* hold_p2.inc  integrator settled, then held in p2
************************************************************************
* Control lines for a deck that includes held_sources.inc and an *_net.inc:
* the transient settles the network, p2 and the CMFB's p2 are then held by
* the break sources, and the operating point is checked against the end of
* the transient.
set vddv = "$&vddv"
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(xp) v(xn) v(outp) v(outn) v(xota.cmfb) v(gp) v(gn) i(vtp) i(vtn)
run

*---- settled values at the end of p2 ------------------------------------
let tend = tclk + 24*tper - 15n
meas tran rxp find v(xp) at=$&tend
meas tran rxn find v(xn) at=$&tend
meas tran rop find v(outp) at=$&tend
meas tran ron find v(outn) at=$&tend
meas tran rcm find v(xota.cmfb) at=$&tend
set rxp = "$&rxp" rxn = "$&rxn" rop = "$&rop" ron = "$&ron" rcm = "$&rcm"

alter rsrv = 10meg

*---- hold p2 ------------------------------------------------------------
alter vp1 dc = 0
alter vp1d dc = 0
alter vp1b dc = $vddv
alter vp1db dc = $vddv
alter vp2 dc = $vddv
alter vp2d dc = $vddv
alter vselp dc = $vddv
alter vp2b dc = 0
alter vp2db dc = 0
alter vselpb dc = 0
alter vc1 dc = 0
alter vc1b dc = $vddv
alter vc2 dc = $vddv
alter vc2b dc = 0
let battery = ($rop + $ron)/2 - $rcm
alter vbat dc = $&battery
let summing = ($rxp + $rxn)/2
alter vsum dc = $&summing

*---- operating point against the transient --------------------------------
op
let err = abs(v(xp) - $rxp)
let err = err + abs(v(xn) - $rxn) - min(err, abs(v(xn) - $rxn))
let err = err + abs(v(outp) - $rop) - min(err, abs(v(outp) - $rop))
let err = err + abs(v(outn) - $ron) - min(err, abs(v(outn) - $ron))
let err = err + abs(v(xota.cmfb) - $rcm) - min(err, abs(v(xota.cmfb) - $rcm))
let err_mv = 1e3*err
echo "op_error_mv = $&err_mv"
