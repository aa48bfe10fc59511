* model_neuron.sp -- behavioural neuron fed the extracted column's 8 LSB current
*
* altaxon.measure.model loads the corner's card and gives iin, the current
* that the extracted column delivers into VMEM held at V_trip/2, and
* tstop. EN is low until 1 us, as in the rate bench, so the model starts
* from reset. The compiled model is loaded by signoff's start-up file.

.csparam tstop = {tstop}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 pwl(0 0 1u 0 1.05u {vdd})
Iin   vdd  vmem {iin}

Nneuron vdd vss en vmem spike neuron_card

.options method=gear

.control
save v(vdd) v(spike)
tran 1n $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata neuron.txt v(spike) v(vdd)
.endc

.end
