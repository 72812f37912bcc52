* Fast corner parameters for the deck tests
.param au_test_tox = 4.0e-9
