* tile_ramp.sp -- effective capacitance of every VMEM of a tile
*
* EN is high and every code is 0. At the operating point each column's
* own bench switch holds its VMEM at 10 % of vtripK, where the bias has
* settled and the column's own iramp flows into the hold. The switches
* open 1 ns into the transient, so every VMEM rises from the enabled
* operating point and no start-up moves the lines beside it. cint_ff_K is
* the charge that iramp carries while VMEM_K rises from 20 % to 80 % of
* vtripK, over that step, timed by one trig/targ measure as in pulse.sp.
* A current drawn out of VMEM never crosses the levels, so the measure
* fails and nothing is printed. The parameters vtripK and iramp are given
* by altaxon.measure.characterise.

.csparam iramp = {iramp}
.csparam vlow_@k  = {0.2 * vtrip@k}
.csparam vhigh_@k = {0.8 * vtrip@k}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}
Iramp@k 0 vmem@k {iramp}

Xdut  @ports @cell

* VMEM holds, closed at the operating point and opened at 1 ns
* The switch starts on. Started off, it left VMEM floating in the first Newton
* steps, and one tile_4x4 extraction needed gmin stepping, which printed an error
Vhold@k hold@k 0 {0.1 * vtrip@k}
Shold@k vmem@k hold@k close 0 holdswitch on
Vclose  close  0 pwl(0 1 1n 1 2n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
tran 5n 6u 0 10n
meas tran t_ramp_@k trig v(vmem@k) val=$&vlow_@k rise=1 targ v(vmem@k) val=$&vhigh_@k rise=1
let cint_ff_@k = 1e15 * iramp * t_ramp_@k / (vhigh_@k - vlow_@k)
print cint_ff_@k
.endc

.end
