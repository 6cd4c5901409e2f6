on-resistance of the Cs1 paths against their budgets
************************************************************************
* switch_r.sp  on-resistance of the Cs1 paths against their budgets
************************************************************************
* Each Cs1 path is held on and driven at 10 MHz from its far end, where
* Z = R + 1/(jwC), so R x C = -Re(Z)/(w Im(Z)) with the capacitor as
* simulated at the corner. The p2 paths run from the reference through the
* DAC switch and the bottom-plate gate to the summing node, which is swept
* from vcmi - 0.1 V to vcmi + 0.45 V. The p1 path runs from the input
* through the input gate and the bottom-plate gate to vcmi, the input swept
* from vrefn to vrefp.
.include benches/held_sources.inc

*---- network under test -----------------------------------------------
Vin    vin    0      dc 0.9 ac 0
Rin    vin    vinp   100
Vinn   vinn   0      0.9
Vx     xn     0      dc 0.7 ac 0
XSC    vinp vinn xp xn outp outn vrefp vrefn vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb rst vdd 0   kv_sc1
Rxp    xp     vcmi   1g
Rop    outp   0      1g
Ron    outn   0      1g

.control
set vddv = "$&vddv"
op
let vcmi0 = v(vcmi)
set vcmi0 = "$&vcmi0"
set offsets = ( -0.1 0 0.1 0.2 0.3 0.45 )

*---- p2, bit 1 and bit 0 ---------------------------------------------------
alter vp1 dc = 0
alter vp1d dc = 0
alter vp1b dc = $vddv
alter vp1db dc = $vddv
alter vp2 dc = $vddv
alter vp2d dc = $vddv
alter vp2b dc = 0
alter vp2db dc = 0
alter vx acmag = 1
foreach bit 1 0
  if $bit = 1
    alter vselp dc = $vddv
    alter vselpb dc = 0
    alter vseln dc = 0
    alter vselnb dc = $vddv
  else
    alter vselp dc = 0
    alter vselpb dc = $vddv
    alter vseln dc = $vddv
    alter vselnb dc = 0
  end
  set worst = 0
  foreach offset $offsets
    let level = $vcmi0 + $offset
    set level = "$&level"
    alter vx dc = $level
    ac lin 1 10meg 10meg
    let z = -1/i(vx)
    let tau = -real(z)/(2*pi*10e6*imag(z))
    let tau_ns = tau*1e9
    let r_ohm = real(z)
    echo "p2 bit $bit at $level V: R = $&r_ohm ohm, R x C = $&tau_ns ns"
    if tau_ns > $worst
      set worst = "$&tau_ns"
    end
  end
  echo "rc_p2_bit{$bit}_ns = $worst"
end
alter vx acmag = 0

*---- p1 ------------------------------------------------------------------
alter vp1 dc = $vddv
alter vp1d dc = $vddv
alter vp1b dc = 0
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2d dc = 0
alter vp2b dc = $vddv
alter vp2db dc = $vddv
alter vselp dc = 0
alter vselpb dc = $vddv
alter vseln dc = 0
alter vselnb dc = $vddv
alter vin acmag = 1
set worst = 0
foreach level 0.45 0.6 0.75 0.9 1.05 1.2 1.35
  alter vin dc = $level
  ac lin 1 10meg 10meg
  let z = -1/i(vin)
  let tau = -real(z)/(2*pi*10e6*imag(z))
  let tau_ns = tau*1e9
  let r_ohm = real(z)
  echo "p1 at $level V: R = $&r_ohm ohm, R x C = $&tau_ns ns"
  if tau_ns > $worst
    set worst = "$&tau_ns"
  end
end
echo "rc_p1_ns = $worst"
.endc
.end
