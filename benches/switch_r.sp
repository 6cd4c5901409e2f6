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
*
* Each chopper path is driven at 1 kHz from its summing-node or OTA end,
* with the other nodes of its quad held at the same level, and R = 1/Re(Y)
* is read from the current into the end that the state must reach, so a
* path closed to the wrong node reads open.
* Both quads are swept from 0.35 V to 1.35 V in both chopper states. That
* covers the summing nodes' jump at the start of p2 and the wrong-way
* excursion of the OTA outputs, which int1_step takes to 0.38 V at ss_hot.
*
* The Cy3 path of kv_sc3 runs from y2 through the p1y gate and the
* bottom-plate gate to vcmi, with p1y high as p1d holds it (ord3 = 1), and
* y2 is swept from vrefn to vrefp. Cq3 and Cr3 share the bottom plate, so
* the figure also carries their load through the p1 gate.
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

*---- Cy3 path under test ----------------------------------------------
Vy3    vy3    0      dc 0.9 ac 0
Ry3    vy3    y3in   100
Vy3n   y3inp  0      0.9
Vm3b   m3b    0      0
XSC3   y3inp y3in x3p x3n o3p o3n vrefp vrefn vcm vcmi
+      p1 p1b p1d p1db p2 p2b p2d p2db selp selpb seln selnb
+      selp selpb seln selnb vbn vcn vcp vbp vcn3 vcp3 vbp3
+      rst m3b p1c vdd 0                                                kv_sc3
Rx3p   x3p    vcmi   1g
Rx3n   x3n    vcmi   1g
Ro3p   o3p    0      1g
Ro3n   o3n    0      1g

*---- chopper quads under test -----------------------------------------
Vch1   ch1s   0      dc 0
Vch1b  ch1bs  0      dc 0
Vch2   ch2s   0      dc 0
Vch2b  ch2bs  0      dc 0
Rch1   ch1s   ch1    50
Rch1b  ch1bs  ch1b   50
Rch2   ch2s   ch2    50
Rch2b  ch2bs  ch2b   50
Vcsp   csp    0      dc 0.9 ac 0
Vcsn   csn    0      dc 0.9 ac 0
Vcip   cip    0      dc 0.9
Vcin   cin    0      dc 0.9
Vcop   cop    0      dc 0.9 ac 0
Vcon   con    0      dc 0.9 ac 0
Vcyp   cyp    0      dc 0.9
Vcyn   cyn    0      dc 0.9
XCH    csp csn cip cin cop con cyp cyn ch1 ch1b ch2 ch2b vdd 0   kv_chop1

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
alter vin acmag = 0

*---- Cy3 in p1 -------------------------------------------------------------
op
let p1y_level = v(xsc3.p1y)
echo "p1y held at $&p1y_level V"
alter vy3 acmag = 1
set worst = 0
foreach level 0.45 0.6 0.75 0.9 1.05 1.2 1.35
  alter vy3 dc = $level
  ac lin 1 10meg 10meg
  let z = -1/i(vy3)
  let tau = -real(z)/(2*pi*10e6*imag(z))
  let tau_ns = tau*1e9
  let r_ohm = real(z)
  echo "Cy3 at $level V: R = $&r_ohm ohm, R x C = $&tau_ns ns"
  if tau_ns > $worst
    set worst = "$&tau_ns"
  end
end
echo "rc_cy3_ns = $worst"
alter vy3 acmag = 0

*---- chopper quads, straight (ch1) and crossed (ch2) ---------------------
set worst_in = 0
set worst_out = 0
foreach line 1 2
  if $line = 1
    alter vch1 dc = $vddv
    alter vch1b dc = 0
    alter vch2 dc = 0
    alter vch2b dc = $vddv
  else
    alter vch1 dc = 0
    alter vch1b dc = $vddv
    alter vch2 dc = $vddv
    alter vch2b dc = 0
  end

  * input quad
  set step = 0
  while $step <= 40
    let sweep = 0.35 + 0.025*$step
    set level = "$&sweep"
    alter vcsp dc = $level
    alter vcsn dc = $level
    alter vcip dc = $level
    alter vcin dc = $level
    foreach side 1 2
      set end = sp
      set far = ip
      if $side = 2
        set end = sn
        set far = in
      end
      if $line = 2
        set far = in
        if $side = 2
          set far = ip
        end
      end
      alter vc{$end} acmag = 1
      ac lin 1 1k 1k
      let r_ohm = 1/abs(real(i(vc{$far})))
      echo "input quad, ch$line on, $end to $far at $level V: R = $&r_ohm ohm"
      if r_ohm > $worst_in
        set worst_in = "$&r_ohm"
      end
      alter vc{$end} acmag = 0
    end
    let sweep = $step + 1
    set step = "$&sweep"
  end

  * output quad
  set step = 0
  while $step <= 40
    let sweep = 0.35 + 0.025*$step
    set level = "$&sweep"
    alter vcop dc = $level
    alter vcon dc = $level
    alter vcyp dc = $level
    alter vcyn dc = $level
    foreach side 1 2
      set end = op
      set far = yp
      if $side = 2
        set end = on
        set far = yn
      end
      if $line = 2
        set far = yn
        if $side = 2
          set far = yp
        end
      end
      alter vc{$end} acmag = 1
      ac lin 1 1k 1k
      let r_ohm = 1/abs(real(i(vc{$far})))
      echo "output quad, ch$line on, $end to $far at $level V: R = $&r_ohm ohm"
      if r_ohm > $worst_out
        set worst_out = "$&r_ohm"
      end
      alter vc{$end} acmag = 0
    end
    let sweep = $step + 1
    set step = "$&sweep"
  end
end
echo "chop_in_ohm = $worst_in"
echo "chop_out_ohm = $worst_out"
.endc
.end
