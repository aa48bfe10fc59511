* ramp.sp -- effective capacitance of VMEM from a known current
*
* EN is high and every code is 0. At the operating point a bench switch
* holds VMEM at 10 % of vtrip, where the bias has settled and iramp flows
* into the hold. The switch opens 1 ns into the transient, so VMEM rises
* from the enabled operating point and no start-up moves the lines beside
* it. cint_ff is the charge that iramp carries while VMEM rises from 20 %
* to 80 % of vtrip, over that step, timed by one trig/targ measure as in
* pulse.sp. A current drawn out of VMEM never crosses the levels, so the
* measure fails and nothing is printed. The parameters vtrip and iramp are
* given by altaxon.measure.characterise.

.csparam iramp = {iramp}
.csparam vlow  = {0.2 * vtrip}
.csparam vhigh = {0.8 * vtrip}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vcode code 0 0
Iramp 0    vmem {iramp}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

* VMEM hold, closed at the operating point and opened at 1 ns
* The switch starts on. Started off, it left VMEM floating in the first Newton
* steps, and one tile_4x4 extraction needed gmin stepping, which printed an error
Vhold  hold  0 {0.1 * vtrip}
Shold  vmem  hold close 0 holdswitch on
Vclose close 0 pwl(0 1 1n 1 2n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
tran 5n 6u 0 10n
meas tran t_ramp trig v(vmem) val=$&vlow rise=1 targ v(vmem) val=$&vhigh rise=1
let cint_ff = 1e15 * iramp * t_ramp / (vhigh - vlow)
print cint_ff
.endc

.end
