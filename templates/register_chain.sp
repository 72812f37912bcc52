* amber-upset timed path deck for amber_register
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

* supply, clock, reset and data
Vau_vpwr au_vpwr 0 @VDD@
Vau_clk clk 0 PWL(@CLOCK_WAVE@)
Vau_reset reset 0 PWL(@RESET_WAVE@)
Vau_data data 0 PWL(@DATA_WAVE@)

* register path
@STAGES@

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@

* launch state before each clock rise
@CHECKS@

* rising edge at q on the first clock rise
let au_rise = 0
meas tran au_rise trig v(clk) val=@CLOCK_INPUT@ td=@FIRST@ rise=1 targ v(d) val=@RISE_OUTPUT@ td=@FIRST@ fall=1
if au_rise gt 0
  echo path rise = $&au_rise
else
  echo error: the rise path was not measured, d never fell through @RISE_OUTPUT@ V
end

* falling edge at q on the second clock rise
let au_fall = 0
meas tran au_fall trig v(clk) val=@CLOCK_INPUT@ td=@SECOND@ rise=1 targ v(d) val=@FALL_OUTPUT@ td=@SECOND@ rise=1
if au_fall gt 0
  echo path fall = $&au_fall
else
  echo error: the fall path was not measured, d never rose through @FALL_OUTPUT@ V
end

echo amber_done 2
.endc
.end
