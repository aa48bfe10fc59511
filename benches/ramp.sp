* ramp.sp -- effective capacitance of VMEM from a known current
*
* EN is low at the operating point, so the neuron's reset holds VMEM at
* VSS, and rises at 0.2 us. Every code is 0 and a bench source drives
* iramp into VMEM. cint_ff is the charge that iramp carries while VMEM
* rises from 20 % to 80 % of vtrip, over that step. A current drawn out of
* VMEM never crosses the levels, so the measures fail and nothing is
* printed. The parameters vtrip and iramp are given by
* altaxon.measure.characterise.

.csparam iramp = {iramp}
.csparam vlow  = {0.2 * vtrip}
.csparam vhigh = {0.8 * vtrip}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 pwl(0 0 0.2u 0 0.25u {vdd})
Vcode code 0 0
Iramp 0    vmem {iramp}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.options method=gear

.control
tran 5n 10u 0 10n
meas tran t_low when v(vmem)=$&vlow rise=1
meas tran t_high when v(vmem)=$&vhigh rise=1
let cint_ff = 1e15 * iramp * (t_high - t_low) / (vhigh - vlow)
print cint_ff
.endc

.end
