* rate.sp -- spike rate and energy per spike of the 1x4 column at 8 LSB
*
* Every synapse is at code 2 (D2 alone high), so the column integrates
* 8 LSB. The operating point holds VMEM at V_trip/2 through the bench
* switch Shold with EN high and gives i_na, the current into VMEM. The
* switch opens 1 ns into the transient, so the column starts from its
* enabled operating point and fires after about half a period. The
* window tstop is seven periods of the corner's fixed 8 LSB current
* ifixed into cint to vtrip plus treset. It is taken from ifixed and not
* from i_na, so that a wrong current can't stretch or shrink it. The
* figures come from altaxon.measure.rate, which reads i_na and tstop from
* this log and the waveform from rate.txt in the run's folder.

.csparam cint   = {cint}
.csparam vtrip  = {vtrip}
.csparam treset = {treset}
.csparam ifixed = {ifixed}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

Xdut  vdd vss en vmem low high low low high low low high low low high low spike column_1x4

* VMEM hold, closed at the operating point and opened at 1 ns
Vhold  hold  0 {vtrip / 2}
Shold  vmem  hold close 0 holdswitch
Vclose close 0 pwl(0 1 1n 1 2n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
save vdd#branch vhold#branch v(vdd) v(spike)
op
let i_na = 1e9 * i(vhold)
echo "i_na = $&i_na"
let period = cint * vtrip / ifixed + treset
let tstop = 1e-8 * ceil(7 * period / 1e-8)
echo "tstop = $&tstop"

tran 10n $&tstop 0 10n
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata rate.txt v(spike) v(vdd) idd
.endc

.end
