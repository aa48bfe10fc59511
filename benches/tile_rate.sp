* tile_rate.sp -- spike rate of every neuron of @cell at 8 LSB
*
* Every synapse takes the code that gives its column 8 LSB. The operating
* point holds each VMEM_k at V_trip/2 of its own column through its own
* bench switch Shold_k with EN high, and gives i_na_k, the current into
* VMEM_k. The switches open 1 ns into the transient, so every column
* starts from its enabled operating point and fires after about half a
* period. The window tstop is six periods of the slowest column at the
* corner's fixed 8 LSB current, so that a wrong current can't stretch or
* shrink it. It is given by altaxon.measure.tile_bench, which reads i_na_k
* from this log and the waveform from rate.txt in the run's folder.

.csparam tstop = {tstop}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}

Xdut  @ports @cell

* VMEM holds, closed at the operating point and opened at 1 ns
Vhold@k hold@k 0 {vtrip@k / 2}
Shold@k vmem@k hold@k close 0 holdswitch
Vclose  close  0 pwl(0 1 1n 1 2n 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
save v(vdd) @all{vhold@k#branch} @all{v(spike@k)}
op
let i_na_@k = 1e9 * i(vhold@k)
echo "i_na_@k = $&i_na_@k"

tran 10n $&tstop 0 10n
set wr_singlescale
set wr_vecnames
wrdata rate.txt v(vdd) @all{v(spike@k)}
.endc

.end
