* Sectioned library for the deck tests
.lib tt
.include "corner/tt.spice"
.endl tt

.lib ff
.include "corner/ff.spice"
.endl ff
