* amber-upset write check deck: @DRIVER@ drives D of @LATCH@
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

* supply, driver input and gate
Vau_vpwr au_vpwr 0 @VDD@
Vau_in in 0 PWL(@INPUT_WAVE@)
Vau_gate gate 0 PWL(@GATE_WAVE@)

* driver and latch
@STAGES@
Cau_load q 0 @LOAD@

.control
set num_threads=1
tran @TSTEP@ @TSTOP@

* levels of D and Q after each event
@READS@

echo amber_done @COUNT@
.endc
.end
