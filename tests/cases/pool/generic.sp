* pool case with generic records
*spiceinit set ngbehavior=hsa
*spiceinit set num_threads=1
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a 0 1k
.control
tran 0.1n 4n
meas tran au_x find v(a) at=2.5n
echo flag = 1
echo span lo hi = 2.5e-9 $&au_x none
echo other lo = 1
echo amber_done 2
.endc
.end
