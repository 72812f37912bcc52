* Device cards for the deck tests
.model au_test_nmos nmos level=1 vto=0.45
.model au_test_pmos pmos level=1 vto=-0.45
