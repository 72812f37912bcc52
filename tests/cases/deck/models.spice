* Small flat models for the deck tests
.include "corner/tt.spice"
.param au_test_vth0 = 0.45
