first OTA noise in the integrating phase, .noise estimate
************************************************************************
* ota1_noise.sp  first OTA noise in the integrating phase, .noise estimate
************************************************************************
* Noise is referred to the OTA's differential input through the break
* source and integrated over 20 Hz to 4 kHz. White noise is taken from the
* density at 1 MHz, where flicker noise is negligible, and flicker noise is
* the band total less that white part. ngspice has no periodic noise
* analysis, so these are estimates for the held p2 network. Bench-only
* resistors are noiseless.
.param crossed = 0
.include benches/held_sources.inc
.include benches/int1_net.inc
.tran 2n {ttran}

.control
set vddv = "$&vddv"
save v(outp) v(outn) v(xota.cmfb) v(xp) v(xn)
run
let tend = tclk + 24*tper - 15n
meas tran rop find v(outp) at=$&tend
meas tran ron find v(outn) at=$&tend
meas tran rcm find v(xota.cmfb) at=$&tend
meas tran rxp find v(xp) at=$&tend
meas tran rxn find v(xn) at=$&tend
let battery = (rop + ron)/2 - rcm
alter vbat dc = $&battery
let summing = (rxp + rxn)/2
alter vsum dc = $&summing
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

*---- band total and white density ----------------------------------------
delete all
noise v(outp, outn) vtp dec 50 20 4k
setplot noise2
let band_v2 = inoise_total^2
set band_v2 = "$&band_v2"
noise v(outp, outn) vtp lin 1 1meg 1meg
setplot noise3
let white_density = inoise_spectrum
let white_v2 = white_density^2*(4000 - 20)
let flicker_v2 = $band_v2 - white_v2
echo "noise_band_v2 = $band_v2"
echo "noise_white_v2 = $&white_v2"
echo "noise_flicker_v2 = $&flicker_v2"
let white_nv = 1e9*white_density
echo "white_density_nv = $&white_nv"
.endc
.end
