* amber-upset input capacitance deck for @CELL@
*cell @CELL@
*models @MODELS_KIND@ @SECTION@
*ngspice @NGSPICE@
*models-manifest @MANIFEST@
*spiceinit set ngbehavior=hsa
*spiceinit set ng_nomodcheck
*spiceinit set num_threads=1

@MODELS@
.temp @TEMP@

* cell netlist
@NETLIST@

* supplies, inputs and load
Vau_vpwr au_vpwr 0 @VDD@
@INPUTS@
@LOADS@

* device under test
Xdut @PORTS@ @CELL@

.control
set num_threads=1
let au_done = 0
@EDGES@
echo amber_done $&au_done
.endc
.end
