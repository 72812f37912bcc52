* Top file that reaches the sectioned library
.lib "library.lib" tt
.param au_test_top = 1
