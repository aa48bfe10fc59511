* trip.sp -- trip voltage of the 1x4 column's neuron
*
* EN is high and every code is 0, so no synapse feeds VMEM. A bench source
* ramps VMEM at 0.1 V/us from 0.4 V, well below the trip point at every
* corner, to 1.1 V. vtrip_mv is VMEM at the first rising edge of SPIKE.
* The source outlasts the reset, so SPIKE rises once and stays high. When
* SPIKE never rises the measure fails and nothing is printed.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vcode code 0 0
Vmem  vmem 0 pwl(0 0.4 7u 1.1)

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.options method=gear

.control
tran 5n 7u 0 5n
meas tran vtrip find v(vmem) when v(spike)=0.9 rise=1
let vtrip_mv = 1e3 * vtrip
print vtrip_mv
.endc

.end
