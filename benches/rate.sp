* rate.sp -- spike rate and energy per spike of the 1x4 column at 8 LSB
*
* Every synapse is at code 2 (D2 alone high), so the column integrates
* 8 LSB. The operating point comes first, with EN high and VMEM held at
* V_trip/2 through the bench switch Shold, and gives i_na, the current
* into VMEM. The transient starts from the sources' time-0 values, so the
* switch is open, VMEM is free and EN is low until 1 us. The figures come
* from altaxon.measure.rate, which reads i_na from this log and the
* waveform from rate.txt in the run's folder.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 dc {vdd} pwl(0 0 1u 0 1.05u {vdd})
Vlow  low  0 0
Vhigh high 0 {vdd}

Xdut  vdd vss en vmem low high low low high low low high low low high low spike column_1x4

* VMEM hold, closed for the operating point only
Vhold hold 0 {vtrip / 2}
Shold vmem hold close 0 holdswitch
Vclose close 0 dc 1 pwl(0 0 1 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
save vdd#branch vhold#branch v(vdd) v(spike)
op
let i_na = 1e9 * i(vhold)
echo "i_na = $&i_na"

tran 10n 140u 0 10n
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata rate.txt v(spike) v(vdd) idd
.endc

.end
