* pool case with a failing measurement
*spiceinit set ngbehavior=hsa
*spiceinit set num_threads=1
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a 0 1k
.control
tran 0.1n 20n
meas tran au_vend when v(a)=5 rise=1
echo qcrit Y a0 = 1e-14
echo bracket Y a0 = 9e-15 1.1e-14 4
echo amber_done 2
.endc
.end
