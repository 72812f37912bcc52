* amber-upset timed path deck for @DESIGN@
*cell @CELLS@
*models @MODELS_KIND@ @SECTION@
*ngspice @NGSPICE@
*models-manifest @MANIFEST@
*spiceinit set ngbehavior=hsa
*spiceinit set ng_nomodcheck
*spiceinit set num_threads=1

@MODELS@
.temp @TEMP@

* cell netlists
@NETLISTS@

* supply and input
Vau_vpwr au_vpwr 0 @VDD@
Vau_in in 0 PWL(@RISE_WAVE@)

* chain
@STAGES@
Cau_load out 0 @LOAD@

.control
set num_threads=1

* rising edge at in
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let au_rise = 0
meas tran au_rise trig v(in) val=@RISE_INPUT@ rise=1 targ v(out) val=@RISE_OUTPUT@ td=@SETTLE@ fall=1
if au_rise gt 0
  echo path rise = $&au_rise
else
  echo error: the rise path was not measured, out never fell through @RISE_OUTPUT@ V
end

* falling edge at in
alter @vau_in[pwl] = [ @FALL_WAVE@ ]
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let au_fall = 0
meas tran au_fall trig v(in) val=@FALL_INPUT@ fall=1 targ v(out) val=@FALL_OUTPUT@ td=@SETTLE@ rise=1
if au_fall gt 0
  echo path fall = $&au_fall
else
  echo error: the fall path was not measured, out never rose through @FALL_OUTPUT@ V
end

echo amber_done 2
.endc
.end
