* tile_pulse.sp -- reset pulse width of every column of a tile at 8 LSB
*
* The codes give 8 LSB per column. The operating point holds each VMEM at
* 0.6 of its column's vtripK through that column's own bench switch.
* Column K's switch opens at 1 ns + K * stagger, so each neuron fires
* within 0.4 of a period of its release and the columns fire one after
* another. Held closer to the trip point, the operating point can land
* half-way through the reset and the first pulse is cut short. With every
* switch opened at 1 ns, the columns of tile_4x4 fired within 16 ns of one
* another at ff_hot, and a pulse that met another column's edge came out
* 2 ns short. t_reset_ns_K is the width of the first SPIKE_K pulse at half
* of VDD, on a 1 ns step, taken by one trig/targ measure as in pulse.sp;
* t_rise_K and t_fall_K are its edges, which altaxon.measure.characterise
* holds apart from every other column's. The parameters vtripK are given by
* altaxon.measure.characterise.

.param stagger = 300n
.csparam vhalf = {vdd / 2}
.csparam tstop = {6u + (@columns - 1) * stagger}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

Xdut  @ports @cell

* VMEM holds, closed at the operating point and opened one column after another
* The switch starts on. Started off, it left VMEM floating in the first Newton
* steps, and one tile_4x4 extraction needed gmin stepping, which printed an error
Vhold@k  hold@k  0 {0.6 * vtrip@k}
Shold@k  vmem@k  hold@k close@k 0 holdswitch on
Vclose@k close@k 0 pwl(0 1 {1n + @k * stagger} 1 {2n + @k * stagger} 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
tran 1n $&tstop 0 1n
meas tran t_rise_@k when v(spike@k)=$&vhalf rise=1
meas tran t_fall_@k when v(spike@k)=$&vhalf fall=1
meas tran t_reset_@k trig v(spike@k) val=$&vhalf rise=1 targ v(spike@k) val=$&vhalf fall=1
let t_reset_ns_@k = 1e9 * t_reset_@k
print t_reset_ns_@k
.endc

.end
