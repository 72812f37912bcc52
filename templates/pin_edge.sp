* pin @PIN@ @EDGE@
@SET_INPUTS@
alter @vau_in_@SOURCE@[pwl] = [ @PWL@ ]
tran @TSTEP@ @TSTOP@
meas tran au_charge integ i(vau_in_@SOURCE@) from=0 to=@TSTOP@
echo charge @PIN@ @EDGE@ = $&au_charge
destroy all
let au_done = au_done + 1
