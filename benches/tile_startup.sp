* tile_startup.sp -- bias start-up of every column of @cell after EN rises
*
* Every code is 7 and each VMEM_k is held at V_trip/2 of its own column
* by its own source, so column k's 7 units per synapse carry 0.7 times
* the PSYN current per synapse into VMEM_k. Ven's dc value holds EN high
* for the operating point, while the transient starts from its waveform,
* with EN low until 10 us. The parameter synapses, the tile's M, is
* given by altaxon.measure.tile_bench, which reads op_na_k from this log
* and the waveform from startup.txt in the run's folder.

.csparam units = {0.7 * synapses}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 dc {vdd} pwl(0 0 10u 0 10.05u {vdd})
Vlow  low  0 0
Vhigh high 0 {vdd}
Vmem@k vmem@k 0 {vtrip@k / 2}

Xdut  @ports @cell

.options method=gear

.control
save v(en) @all{vmem@k#branch}
op
let op_na_@k = 1e9 * i(vmem@k) / units
echo "op_na_@k = $&op_na_@k"

tran 10n 100u 0 50n
let bias_na_@k = 1e9 * i(vmem@k) / units
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) @all{bias_na_@k}
.endc

.end
