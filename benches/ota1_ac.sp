first OTA differential gain in the integrating phase
************************************************************************
* ota1_ac.sp  first OTA differential gain in the integrating phase
************************************************************************
* kv_ota1 sits in the first integrator's p2 network with its CMFB in p2.
* The gain is read gate to output at 10 Hz, well under the OTA's own pole.
* The DC part of the break sources then walks the outputs over the swing
* (about 51 times the differential source, set by the bench-only 10G and
* 200M paths).
.include spice/kv_bias.spice
.include spice/kv_sc1.spice
.include spice/kv_chop1.spice
.include spice/kv_sc2.spice
.param crossed = 0
.include benches/held_sources.inc
.include benches/int1_net.inc
.tran 2n {ttran}

.control
.include benches/hold_p2.inc

*---- gain at the centre and over the swing --------------------------------
alter vtp acmag = 0.5
alter vtn acmag = 0.5
set worst = 1e3
set reach = 0
foreach offset 0 -3e-3 3e-3 -6e-3 6e-3
  alter vtp dc = $offset
  alter vtn dc = $offset
  op
  let swing = (v(outp) - v(outn))/2
  let reached = abs(swing)
  set swing = "$&swing"
  if reached > $reach
    set reach = "$&reached"
  end
  ac lin 1 10 10
  let gain = db(abs((v(outp) - v(outn))/(v(gp) - v(gn))))
  echo "gain at $swing V per side: $&gain dB"
  if gain < $worst
    set worst = "$&gain"
  end
  if $offset = 0
    echo "gain_db = $&gain"
  end
end
echo "gain_swing_db = $worst"
echo "swing_reached_v = $reach"

*---- response at the centre, for the datasheet -------------------------------
alter vtp dc = 0
alter vtn dc = 0
op
ac dec 20 10 1g
let response = (v(outp) - v(outn))/(v(gp) - v(gn))
let gain_curve = db(abs(response))
let phase_curve = 180/pi*cph(response)
wrdata ota1_bode.txt gain_curve phase_curve
.endc
.end
