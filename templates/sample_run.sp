  let au_amp = au_q / @TAU_SPAN@
@SET_AMPLITUDE@
@STOP_WHEN@  tran @TSTEP@ @TRAN_STOP@ 0 @TSTEP@
  meas tran au_vpre find v(@OBSERVE@) at=@TDELAY@
@READ_END@
  if au_checked eq 0
@CHECK_STATE@
    let au_checked = 1
  end
  let au_flip = 0
  if au_vend @FLIP_TEST@ @HALF@
    let au_flip = 1
  end
  destroy all
