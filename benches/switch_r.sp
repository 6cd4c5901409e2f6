on-resistance of the Cs1 paths against their budgets
************************************************************************
* switch_r.sp  on-resistance of the Cs1 paths against their budgets
************************************************************************
* Each Cs1 path is held on and driven at 10 MHz from one end. With
* Z = R + 1/(jwC), R x C = -Re(Z)/(w Im(Z)) with the capacitor as simulated
* at the corner. A path whose C is under 1.2 pF or over 2.7 pF is not one
* Cs1 (2 pF, 11% low at ff_hot and 12% high at the slow corners) and reads
* open, so a gate closed to the wrong node fails.
* The p2 paths run from a summing node through the input quad, the p2 gate
* to the OTA input, Cs1 and the DAC switch to the reference, in both chopper
* states, with Cs1's select lines set as kv_modectl sets them. Z is the drive
* over the current into kv_sc1's reference pin, read through a 0 V probe, so
* the loads on the driven summing node stay out of it. Both summing nodes are
* swept together from vcmi - 0.1 V to vcmi + 0.45 V. The p1 paths run from
* an input through its straight or crossed gate, Cs1 and the bottom-plate
* gate to vcmi, the input swept from vrefn to vrefp, and Z is read at the
* input, since vcmi also carries the other Cs1.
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
Vinp   vinps  0      dc 0.9 ac 0
Rinp   vinps  vinp   100
Vinn   vinns  0      dc 0.9 ac 0
Rinn   vinns  vinn   100
Vxp    xp     0      dc 0.7 ac 0
Vxn    xn     0      dc 0.7 ac 0
XSC    vinp vinn xp xn gp gn outp outn vrefpq vrefnq vcmiq
+      p1 p1b p1d1 p1d1b p1d2 p1d2b p2 p2b p2d p2db selcp selcpb selcn selcnb
+      rst vdd 0                                                         kv_sc1
XCHS   xp xn gp gn oap oan outp outn ch1 ch1b ch2 ch2b p1 p2 vdd 0      kv_chop1
Vqrp   vrefpq vrefp  0
Vqrn   vrefnq vrefn  0
Vqcm   vcmiq  vcmi   0
Rop    outp   0      1g
Ron    outn   0      1g
Roap   oap    0      1g
Roan   oan    0      1g

*---- Cs1's gated lines, held by the control section ----------------------
Vp1d1  p1d1   0      dc 0
Vp1d1b p1d1b  0      dc {vdd}
Vp1d2  p1d2   0      dc 0
Vp1d2b p1d2b  0      dc {vdd}
Vscp   selcp  0      dc 0
Vscpb  selcpb 0      dc {vdd}
Vscn   selcn  0      dc 0
Vscnb  selcnb 0      dc {vdd}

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
XCH    csp csn cip cin cop con cyp cyn ch1 ch1b ch2 ch2b p1 p2 vdd 0   kv_chop1

.control
set vddv = "$&vddv"
op
let vcmi0 = v(vcmi)
set vcmi0 = "$&vcmi0"
set offsets = ( -0.1 0 0.1 0.2 0.3 0.45 )

*---- p2: quad, p2 gate, Cs1 and DAC switch, both states and both bits ------
* Driven from xn, the path reaches Cs1 on inp straight and Cs1 on inn crossed,
* and ends at vrefp with the bit at 1. From xp it ends at vrefn.
alter vp1 dc = 0
alter vp1d dc = 0
alter vp1d1 dc = 0
alter vp1d2 dc = 0
alter vp1b dc = $vddv
alter vp1db dc = $vddv
alter vp1d1b dc = $vddv
alter vp1d2b dc = $vddv
alter vp2 dc = $vddv
alter vp2d dc = $vddv
alter vp2b dc = 0
alter vp2db dc = 0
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
  foreach state 1 2
    if $state = 1
      alter vch1 dc = $vddv
      alter vch1b dc = 0
      alter vch2 dc = 0
      alter vch2b dc = $vddv
      let own = $bit
    else
      alter vch1 dc = 0
      alter vch1b dc = $vddv
      alter vch2 dc = $vddv
      alter vch2b dc = 0
      let own = 1 - $bit
    end
    if own = 1
      alter vscp dc = $vddv
      alter vscpb dc = 0
      alter vscn dc = 0
      alter vscnb dc = $vddv
    else
      alter vscp dc = 0
      alter vscpb dc = $vddv
      alter vscn dc = $vddv
      alter vscnb dc = 0
    end
    foreach offset $offsets
      let level = $vcmi0 + $offset
      set level = "$&level"
      alter vxp dc = $level
      alter vxn dc = $level
      foreach side 1 2
        if $side = 1
          set node = xn
        else
          set node = xp
        end
        let pick = $side + $bit
        if pick = 2
          set probe = vqrp
        else
          set probe = vqrn
        end
        alter v{$node} acmag = 1
        ac lin 1 10meg 10meg
        let z = 1/i({$probe})
        let reach_pf = -1e12/(2*pi*10e6*imag(z))
        let tau_ns = -1e9*real(z)/(2*pi*10e6*imag(z))
        let r_ohm = real(z)
        if reach_pf < 1.2
          let tau_ns = 1e9
        end
        if reach_pf > 2.7
          let tau_ns = 1e9
        end
        echo "p2 bit $bit, ch$state on, from $node to $probe at $level V: R = $&r_ohm ohm, C = $&reach_pf pF, R x C = $&tau_ns ns"
        if tau_ns > $worst
          set worst = "$&tau_ns"
        end
        alter v{$node} acmag = 0
      end
    end
  end
  echo "rc_p2_bit{$bit}_ns = $worst"
end

*---- p1: input gate, Cs1 and bottom-plate gate, straight and crossed -------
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
alter vscp dc = 0
alter vscpb dc = $vddv
alter vscn dc = 0
alter vscnb dc = $vddv
foreach state 1 2
  if $state = 1
    alter vp1d1 dc = $vddv
    alter vp1d1b dc = 0
    alter vp1d2 dc = 0
    alter vp1d2b dc = $vddv
  else
    alter vp1d1 dc = 0
    alter vp1d1b dc = $vddv
    alter vp1d2 dc = $vddv
    alter vp1d2b dc = 0
  end
  set worst = 0
  foreach side p n
    foreach level 0.45 0.6 0.75 0.9 1.05 1.2 1.35
      alter vin{$side} dc = $level
      alter vin{$side} acmag = 1
      ac lin 1 10meg 10meg
      let z = -1/i(vin{$side})
      let reach_pf = -1e12/(2*pi*10e6*imag(z))
      let tau_ns = -1e9*real(z)/(2*pi*10e6*imag(z))
      let r_ohm = real(z)
      if reach_pf < 1.2
        let tau_ns = 1e9
      end
      if reach_pf > 2.7
        let tau_ns = 1e9
      end
      echo "p1 state $state from in$side at $level V: R = $&r_ohm ohm, C = $&reach_pf pF, R x C = $&tau_ns ns"
      if tau_ns > $worst
        set worst = "$&tau_ns"
      end
      alter vin{$side} acmag = 0
    end
    alter vin{$side} dc = 0.9
  end
  if $state = 1
    echo "rc_p1_ns = $worst"
  else
    echo "rc_p1_crossed_ns = $worst"
  end
end
alter vp1d1 dc = 0
alter vp1d1b dc = $vddv
alter vp1d2 dc = 0
alter vp1d2b dc = $vddv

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
