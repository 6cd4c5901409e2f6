************************************************************************
* loop_control.inc  held-phase loop gain runs, four phase cases
************************************************************************
* Needs the nets outp, outn, xp, xn, gp, gn, the OTA instance XOTA and the
* sources of held_sources.inc. Each case writes the Tian runs of the
* differential loop (case_v, case_i) and the driving-point impedances of
* the CMFB node with the outputs free and held (case_zc, case_zo).
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xp) v(xn) v(outp) v(outn) v(xota.cmfb)
run

*---- settled values at the end of each phase ------------------------------
let tend1 = tclk + 23.5*tper - 15n
let tend2 = tclk + 24*tper - 15n
foreach ph 1 2
  meas tran rxp find v(xp) at=$&tend$ph
  meas tran rxn find v(xn) at=$&tend$ph
  meas tran rop find v(outp) at=$&tend$ph
  meas tran ron find v(outn) at=$&tend$ph
  meas tran rcm find v(xota.cmfb) at=$&tend$ph
  if $ph = 1
    set xp1 = "$&rxp" xn1 = "$&rxn" op1 = "$&rop" on1 = "$&ron" cm1 = "$&rcm"
  else
    set xp2 = "$&rxp" xn2 = "$&rxn" op2 = "$&rop" on2 = "$&ron" cm2 = "$&rcm"
  end
end

*---- held cases ----------------------------------------------------------
set worst_error = 0
foreach ip 2 1
  foreach cp 2 1
    if $ip = 1
      set a = $vddv b = 0 rxp = $xp1 rxn = $xn1 rop = $op1 ron = $on1 rcm = $cm1
    else
      set a = 0 b = $vddv rxp = $xp2 rxn = $xn2 rop = $op2 ron = $on2 rcm = $cm2
    end
    if $cp = 1
      set c = $vddv d = 0
    else
      set c = 0 d = $vddv
    end
    alter vp1 dc = $a
    alter vp1d dc = $a
    alter vp1b dc = $b
    alter vp1db dc = $b
    alter vp2 dc = $b
    alter vp2d dc = $b
    alter vselp dc = $b
    alter vp2b dc = $a
    alter vp2db dc = $a
    alter vselpb dc = $a
    alter vc1 dc = $c
    alter vc1b dc = $d
    alter vc2 dc = $d
    alter vc2b dc = $c
    let battery = ($rop + $ron)/2 - $rcm
    alter vbat dc = $&battery

    op
    let err = abs(v(xp) - $rxp)
    let err = err + abs(v(xn) - $rxn) - min(err, abs(v(xn) - $rxn))
    let err = err + abs(v(outp) - $rop) - min(err, abs(v(outp) - $rop))
    let err = err + abs(v(outn) - $ron) - min(err, abs(v(outn) - $ron))
    let err = err + abs(v(xota.cmfb) - $rcm) - min(err, abs(v(xota.cmfb) - $rcm))
    let err_mv = 1e3*err
    echo "op_error_i{$ip}c{$cp}_mv = $&err_mv"
    if err_mv > $worst_error
      set worst_error = "$&err_mv"
    end

    alter vtp acmag = 0.5
    alter vtn acmag = 0.5
    ac dec 20 100 2g
    let ivtn = -i(vtn)
    wrdata loop_i{$ip}c{$cp}_v.txt v(gp) v(gn) v(xp) v(xn) i(vtp) ivtn
    alter vtp acmag = 0
    alter vtn acmag = 0
    alter itp acmag = 0.5
    alter itn acmag = 0.5
    ac dec 20 100 2g
    let ivtn = -i(vtn)
    wrdata loop_i{$ip}c{$cp}_i.txt v(gp) v(gn) v(xp) v(xn) i(vtp) ivtn
    alter itp acmag = 0
    alter itn acmag = 0
    alter icm acmag = 1
    ac dec 20 100 2g
    wrdata loop_i{$ip}c{$cp}_zc.txt v(xota.cmfb)
    alter chp = 1
    alter chn = 1
    ac dec 20 100 2g
    wrdata loop_i{$ip}c{$cp}_zo.txt v(xota.cmfb)
    alter chp = 1e-21
    alter chn = 1e-21
    alter icm acmag = 0
  end
end
echo "op_error_mv = $worst_error"
.endc
