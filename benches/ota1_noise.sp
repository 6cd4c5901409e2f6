first OTA noise in the integrating phase, .noise estimate
************************************************************************
* ota1_noise.sp  first OTA noise in the integrating phase, .noise estimate
************************************************************************
* Noise is referred to the OTA's differential input through the break
* source and integrated over 20 Hz to 4 kHz. White noise is the density at
* 1 MHz, where flicker noise is negligible; flicker is the band integral
* less that white part. ngspice has no periodic noise analysis, so these
* are estimates for the held p2 network only.
.include benches/held_sources.inc
.include benches/int1_net.inc

.control
set vddv = "$&vddv"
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
op
let battery = (v(outp) + v(outn))/2 - v(xota.cmfb)

*---- input-referred spectrum ---------------------------------------------
noise v(outp, outn) vtp dec 20 10 10meg
setplot noise1
let density = inoise_spectrum
let white = density[vecmax(frequency) ge 1e6]
meas noise white_density find inoise_spectrum at=1e6
noise v(outp, outn) vtp dec 50 20 4k
setplot noise3
print inoise_total
.endc
.end
