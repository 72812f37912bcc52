* hold strike @STRIKE@ state @STATE@ at qmax, to the end of the window
@SET_INPUTS@
let au_amp = @QMAX@ / @TAU_SPAN@
@SET_AMPLITUDE@
tran @TSTEP@ @TRAN_STOP@ 0 @TSTEP@
meas tran au_vpre find v(@OBSERVE@) at=@TDELAY@
@CHECK_STATE@
@MEASURE@
destroy all
@CLEAR_AMPLITUDE@
let au_done = au_done + @RECORDS@
