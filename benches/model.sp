* model.sp -- spike rate of the extracted 1x4 column for the model row
*
* Every synapse is at code 2, so the column integrates 8 LSB. The
* operating point holds VMEM at V_trip/2 through the bench switch Shold
* with EN high and gives i_na, the current into VMEM. The switch opens
* 1 ns into the transient, so the column starts from its enabled
* operating point and fires after about half a period. The window tstop
* is seven periods of i_na into cint to vtrip plus treset, so six whole
* periods follow the first spike. altaxon.measure.model gives vtrip, cint
* and treset from the corner table and feeds i_na to the behavioural
* neuron of model_neuron.sp.

.csparam cint   = {cint}
.csparam vtrip  = {vtrip}
.csparam treset = {treset}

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
save vhold#branch v(vdd) v(spike)
op
let i_na = 1e9 * i(vhold)
echo "i_na = $&i_na"
let period = cint * vtrip / (1e-9 * i_na) + treset
let tstop = 1e-8 * ceil(7 * period / 1e-8)
echo "tstop = $&tstop"

tran 10n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata column.txt v(spike) v(vdd)
.endc

.end
