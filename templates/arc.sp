* amber-upset arc deck for @CELL@ @PIN@ to @OUTPUT@ @EDGE@
*cell @CELL@
*arc @PIN@ @INPUT_EDGE@ to @OUTPUT@ @EDGE@ with @SIDE@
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

* supplies, side inputs, driver and load
Vau_vpwr au_vpwr 0 @VDD@
@SIDES@
Vau_in @PIN@ 0 pwl(0 @START@ 1 @START@)
Cau_load @OUTPUT@ 0 1f

* device under test
Xdut @PORTS@ @CELL@

.control
set num_threads=1
let au_done = 0
@POINTS@
echo amber_done $&au_done
.endc
.end
