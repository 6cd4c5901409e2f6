************************************************************************
* model_held.inc  held-p2 runs of an integrator for the model
************************************************************************
* Needs the nets and sources of held_sources.inc and an *_net.inc. The
* break sources walk the outputs over +-0.4 V per side, and each point
* prints its differential output, OTA input and gain at 10 Hz as
* "walk y vid gain". The noise spectrum, referred to the OTA input, goes to
* noise.txt, and its white density is read at 1 MHz. ngspice has no
* periodic noise analysis, so the model takes these as estimates.
.control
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

*---- hold p2 with the CMFB in p2 ----------------------------------------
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

*---- output walk: static input and gain at 10 Hz ----------------------------
alter vtp acmag = 0.5
alter vtn acmag = 0.5
foreach offset -8e-3 -6e-3 -4e-3 -2e-3 0 2e-3 4e-3 6e-3 8e-3
  alter vtp dc = $offset
  alter vtn dc = $offset
  op
  let ydiff = v(outp) - v(outn)
  let vid = v(gp) - v(gn)
  set ydiff = "$&ydiff"
  set vid = "$&vid"
  ac lin 1 10 10
  let gain = abs((v(outp) - v(outn))/(v(gp) - v(gn)))
  echo "walk $ydiff $vid $&gain"
end
alter vtp dc = 0
alter vtn dc = 0
alter vtp acmag = 0
alter vtn acmag = 0

*---- noise referred to the OTA input --------------------------------------
* The swept noise run leaves the totals plot current and its spectrum just
* before it (plot numbers follow every earlier analysis). The one-point run
* leaves its spectrum current.
delete all
noise v(outp, outn) vtp dec 20 20 4k
let band_v2 = inoise_total^2
echo "band_v2 = $&band_v2"
setplot previous
wrdata noise.txt inoise_spectrum
noise v(outp, outn) vtp lin 1 1meg 1meg
let white_density_v = inoise_spectrum
echo "white_density_v = $&white_density_v"
.endc
