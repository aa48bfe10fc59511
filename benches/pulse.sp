* pulse.sp -- reset pulse width of the 1x4 column's neuron at 8 LSB
*
* Every synapse is at code 2, so 8 LSB feed VMEM. The operating point
* holds VMEM at 0.6 vtrip through the bench switch Shold, which opens 1 ns
* into the transient, so the neuron fires within 0.4 of a period. Held
* closer to the trip point, the operating point can land half-way
* through the reset and the first pulse is cut short.
* t_reset_ns is the width of the first SPIKE pulse at half of VDD, on a
* 1 ns step, taken by one trig/targ measure: the difference of two 'when'
* measures came out in whole picoseconds, and two extractions then differed
* by 1 to 2 ps. The parameter vtrip is given by altaxon.measure.characterise.

.csparam vhalf = {vdd / 2}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

Xdut  vdd vss en vmem low high low low high low low high low low high low spike column_1x4

* VMEM hold, closed at the operating point and opened at 1 ns
* The switch starts on. Started off, it left VMEM floating in the first Newton
* steps, and one tile_4x4 extraction needed gmin stepping, which printed an error
Vhold  hold  0 {0.6 * vtrip}
Shold  vmem  hold close 0 holdswitch on
Vclose close 0 pwl(0 1 1n 1 2n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
tran 1n 6u 0 1n
meas tran t_reset trig v(spike) val=$&vhalf rise=1 targ v(spike) val=$&vhalf fall=1
let t_reset_ns = 1e9 * t_reset
print t_reset_ns
.endc

.end
