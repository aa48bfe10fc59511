* tile_ramp.sp -- effective capacitance of every VMEM of a tile
*
* EN is low at the operating point, so every neuron's reset holds its VMEM
* at VSS, and rises at 0.2 us. Every code is 0 and each column's own bench
* source drives iramp into its VMEM. cint_ff_K is the charge that iramp
* carries while VMEM_K rises from 20 % to 80 % of vtripK, over that step.
* A current drawn out of VMEM never crosses the levels, so the measures
* fail and nothing is printed. The parameters vtripK and iramp are given
* by altaxon.measure.characterise.

.csparam iramp = {iramp}
.csparam vlow_@k  = {0.2 * vtrip@k}
.csparam vhigh_@k = {0.8 * vtrip@k}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 pwl(0 0 0.2u 0 0.25u {vdd})
Vlow  low  0 0
Vhigh high 0 {vdd}
Iramp@k 0 vmem@k {iramp}

Xdut  @ports @cell

.options method=gear

.control
tran 5n 10u 0 10n
meas tran t_low_@k when v(vmem@k)=$&vlow_@k rise=1
meas tran t_high_@k when v(vmem@k)=$&vhigh_@k rise=1
let cint_ff_@k = 1e15 * iramp * (t_high_@k - t_low_@k) / (vhigh_@k - vlow_@k)
print cint_ff_@k
.endc

.end
