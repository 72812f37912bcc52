* pool case with three strikes
*spiceinit set ngbehavior=hsa
*spiceinit set ng_nomodcheck
*spiceinit set num_threads=1
v1 a 0 1
r1 a 0 1k
.control
op
let q_y_a0 = 1.00586e-14
echo qcrit Y a0 = $&q_y_a0
echo bracket Y a0 = 9.8e-15 1.03e-14 6
echo qcrit Y a1 = 2.5e-15
echo bracket Y a1 = 2.4e-15 2.6e-15 5
echo qcrit N1+N2 a0 = none
echo bracket N1+N2 a0 = 5e-13 none 0
echo amber_done 6
.endc
.end
