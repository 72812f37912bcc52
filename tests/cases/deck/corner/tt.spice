* Typical corner parameters for the deck tests
.include "../lib/devices.spice"
.param au_test_tox = 4.1e-9
