* point @SLEW@ s @LOAD@ F
alter @vau_in[pwl] = [ @PWL@ ]
alter cau_load = @LOAD@
stop when v(@OUTPUT@) @STOP_TEST@ @STOP_LEVEL@
tran @TSTEP@ @TSTOP@
meas tran au_delay trig v(@PIN@) val=@IN_LEVEL@ @INPUT_EDGE@=1 targ v(@OUTPUT@) val=@OUT_LEVEL@ @EDGE@=1
meas tran au_slew trig v(@OUTPUT@) val=@SLEW_FROM@ @EDGE@=1 targ v(@OUTPUT@) val=@SLEW_TO@ @EDGE@=1
echo delay @SLEW@ @LOAD@ = $&au_delay
echo slew @SLEW@ @LOAD@ = $&au_slew
destroy all
delete all
let au_done = au_done + 2
