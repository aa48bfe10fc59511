* tile_trip.sp -- trip voltage of every column of a tile
*
* EN is high and every code is 0, so no synapse feeds any VMEM. Each
* column's own bench source ramps its VMEM at 0.1 V/us from 0.4 V, well
* below the trip point at every corner, to 1.1 V. vtrip_mv_K is VMEM_K at
* the first rising edge of SPIKE_K. The sources outlast the reset, so
* every SPIKE rises once and stays high. A column whose SPIKE never rises
* prints no figure. The deck is expanded by altaxon.measure.tile_deck.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}
Vmem@k vmem@k 0 pwl(0 0.4 7u 1.1)

Xdut  @ports @cell

.options method=gear

.control
tran 5n 7u 0 5n
meas tran vtrip_@k find v(vmem@k) when v(spike@k)=0.9 rise=1
let vtrip_mv_@k = 1e3 * vtrip_@k
print vtrip_mv_@k
.endc

.end
