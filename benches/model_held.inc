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
.include benches/hold_p2.inc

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
