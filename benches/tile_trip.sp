* tile_trip.sp -- trip voltage of every column of a tile
*
* EN is high and every code is 0, so no synapse feeds any VMEM. Each
* column's own bench source ramps its VMEM at 0.1 V/us from 0.4 V, well
* below the trip point at every corner, to 1.1 V, column K's ramp starting
* K * stagger after column 0's, so the columns trip one after another.
* vtrip_mv_K is VMEM_K at the first rising edge of SPIKE_K. Once SPIKE_K
* has passed 1.3 V, the switch Spk_K empties pk_K, which holds near 0 V for
* the rest of the run, and Sramp_K cuts the source off VMEM_K; the neuron
* then resets VMEM_K as it resets C_int, and SPIKE_K falls. t_rise_K and
* t_fall_K are the edges of that pulse, which altaxon.measure.characterise
* holds apart from every other column's. A source left on VMEM feeds the
* reset device of its tripped column, and that current in the tile's VSS
* lines raised the trip point of the columns still to trip (doc/tiles.rst,
* section 4). A column whose SPIKE never rises or never falls prints no
* edge. The deck is expanded by altaxon.measure.tile_deck.

.param stagger = 300n
.csparam tstop = {7u + (@columns - 1) * stagger}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

* each ramp is cut off its VMEM once that column's SPIKE has risen
Vramp@k ramp@k 0 pwl(0 0.4 {@k * stagger} 0.4 {7u + @k * stagger} 1.1)
Sramp@k vmem@k ramp@k pk@k 0 cutswitch on
Spk@k   pk@k 0 spike@k 0 latchswitch
Rpk@k   vdd pk@k 1e9
Cpk@k   pk@k 0 1p
.model cutswitch sw vt=0.9 vh=0.1 ron=1 roff=1e15
.model latchswitch sw vt=1.2 vh=0.1 ron=1 roff=1e15

Xdut  @ports @cell

.options method=gear

.control
tran 5n $&tstop 0 5n
meas tran vtrip_@k find v(vmem@k) when v(spike@k)=0.9 rise=1
meas tran t_rise_@k when v(spike@k)=0.9 rise=1
meas tran t_fall_@k when v(spike@k)=0.9 fall=1
let vtrip_mv_@k = 1e3 * vtrip_@k
print vtrip_mv_@k
.endc

.end
