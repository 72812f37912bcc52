* amber-upset constraint deck for @CELL@ @KIND@ of @PIN@ @EDGE@ against @RELATED@
*cell @CELL@
*criterion @CRITERION@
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

* supplies, inputs, load and state switches
Vau_vpwr au_vpwr 0 @VDD@
@INPUTS@
Cau_load @OUTPUT@ 0 @LOAD@
@SWITCHES@

* device under test
Xdut @PORTS@ @CELL@

.control
set num_threads=1
let au_done = 0
let au_pass = 0
@WRITES@
@POINTS@
echo amber_done $&au_done
.endc
.end
