* strike @STRIKE@ state @STATE@
@SET_INPUTS@
let au_lo = 0
let au_hi = @QMAX@
let au_q = @QMAX@
let au_step = -1
let au_none = 0
let au_flip = 0
let au_amp = 0
let au_charge = 0
@INIT_AMPLITUDE@
while au_step lt @STEPS@
  let au_amp = au_q / @TAU_SPAN@
@SET_AMPLITUDE@
@STOP_WHEN@  tran @TSTEP@ @TRAN_STOP@ 0 @TSTEP@
  meas tran au_vpre find v(@OBSERVE@) at=@TDELAY@
@READ_END@
  if au_step lt 0
@CHECK_STATE@
  end
  let au_flip = 0
  if au_vend @FLIP_TEST@ @HALF@
    let au_flip = 1
  end
  if au_step lt 0
    if au_flip eq 0
      let au_none = 1
      let au_step = @STEPS@
    else
      let au_step = 0
    end
  else
    if au_flip eq 1
      let au_hi = au_q
    else
      let au_lo = au_q
    end
    let au_step = au_step + 1
  end
  let au_q = (au_lo + au_hi) / 2
  destroy all
end
if au_none eq 0
  let au_amp = au_q / @TAU_SPAN@
@SET_AMPLITUDE@
  tran @TSTEP@ @CHARGE_STOP@ 0 @TSTEP@
  meas tran au_qint integ i(@SENSE@) from=0 to=@CHARGE_STOP@
  let au_charge = @SENSE_SIGN@ * au_qint
  destroy all
end
@CLEAR_AMPLITUDE@
if au_none eq 1
  echo qcrit @STRIKE@ @STATE@ = none
  echo bracket @STRIKE@ @STATE@ = $&au_hi none 0
  let au_done = au_done + 2
else
  echo qcrit @STRIKE@ @STATE@ = $&au_q
  echo bracket @STRIKE@ @STATE@ = $&au_lo $&au_hi @STEPS@
  echo charge @STRIKE@ @STATE@ = $&au_charge
  let au_done = au_done + 3
end
