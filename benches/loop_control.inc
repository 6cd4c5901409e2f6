************************************************************************
* loop_control.inc  held-phase loop gain runs, four phase cases
************************************************************************
* Needs the nets outp, outn, xp, xn, gp, gn, the OTA instance XOTA and the
* sources of held_sources.inc. Each case writes the Tian runs of the
* differential loop (case_v, case_i) and the driving-point impedances of
* the CMFB node with the outputs free and held (case_zc, case_zo).
.control
set vddv = "$&vddv"
set wr_singlescale
set wr_vecnames
option numdgt=15
save v(xp) v(xn) v(outp) v(outn) v(xota.cmfb) v(gp) v(gn) i(vtp) i(vtn)
run

*---- settled values at the end of each phase ------------------------------
foreach ph 1 2
  if $ph = 1
    let tend = tclk + 23.5*tper - 15n
  else
    let tend = tclk + 24*tper - 15n
  end
  meas tran rxp find v(xp) at=$&tend
  meas tran rxn find v(xn) at=$&tend
  meas tran rop find v(outp) at=$&tend
  meas tran ron find v(outn) at=$&tend
  meas tran rcm find v(xota.cmfb) at=$&tend
  set xp$ph = "$&rxp"
  set xn$ph = "$&rxn"
  set op$ph = "$&rop"
  set on$ph = "$&ron"
  set cm$ph = "$&rcm"
end

alter rsrv = 10meg

*---- held cases ----------------------------------------------------------
set worst_error = 0
foreach ip 2 1
  foreach cp 2 1
    if $ip = 1
      set on = $vddv
      set off = 0
      set rxp = $xp1
      set rxn = $xn1
      set rop = $op1
      set ron = $on1
      set rcm = $cm1
    else
      set on = 0
      set off = $vddv
      set rxp = $xp2
      set rxn = $xn2
      set rop = $op2
      set ron = $on2
      set rcm = $cm2
    end
    if $cp = 1
      set cmon = $vddv
      set cmoff = 0
    else
      set cmon = 0
      set cmoff = $vddv
    end
    alter vp1 dc = $on
    alter vp1d dc = $on
    alter vp1b dc = $off
    alter vp1db dc = $off
    alter vp2 dc = $off
    alter vp2d dc = $off
    alter vselp dc = $off
    alter vp2b dc = $on
    alter vp2db dc = $on
    alter vselpb dc = $on
    alter vc1 dc = $cmon
    alter vc1b dc = $cmoff
    alter vc2 dc = $cmoff
    alter vc2b dc = $cmon
    let battery = ($rop + $ron)/2 - $rcm
    alter vbat dc = $&battery
    let summing = ($rxp + $rxn)/2
    alter vsum dc = $&summing

    op
    let err = abs(v(xp) - $rxp)
    let err = err + abs(v(xn) - $rxn) - min(err, abs(v(xn) - $rxn))
    let err = err + abs(v(outp) - $rop) - min(err, abs(v(outp) - $rop))
    let err = err + abs(v(outn) - $ron) - min(err, abs(v(outn) - $ron))
    let err = err + abs(v(xota.cmfb) - $rcm) - min(err, abs(v(xota.cmfb) - $rcm))
    let err_mv = 1e3*err
    let opxp = v(xp)
    let opop = v(outp)
    let opon = v(outn)
    let opcm = v(xota.cmfb)
    echo "case i{$ip}c{$cp} op against transient: xp $&opxp/$rxp outp $&opop/$rop outn $&opon/$ron cmfb $&opcm/$rcm"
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
