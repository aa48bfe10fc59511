* startup.sp -- bias start-up of the 1x4 column after EN rises
*
* Every code is 7 and VMEM is held at V_trip/2 of the corner table, so the
* 28 units of the four synapses carry 2.8 times the PSYN current into
* Vmem. The operating point of the enabled column comes first: Ven's dc
* value holds EN high there, while the transient starts from its
* waveform, with EN low until 10 us. The figures come from
* altaxon.measure.settle, which reads op_na from this log and the
* waveform from startup.txt in the run's folder.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 dc {vdd} pwl(0 0 10u 0 10.05u {vdd})
Vcode code 0 {vdd}
Vmem  vmem 0 {vtrip / 2}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.options method=gear

.control
op
let op_na = 1e9 * i(vmem) / 2.8
echo "op_na = $&op_na"

tran 10n 100u 0 50n
let bias_na = 1e9 * i(vmem) / 2.8
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) bias_na
.endc

.end
