* ilsb.sp -- unit synapse current of the 1x4 column
*
* EN is high and VMEM is held at half of vtrip. Every synapse is at code
* 2, so eight units feed VMEM, and i_lsb_na is the current into VMEM over
* eight. The parameter vtrip is given by altaxon.measure.characterise.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}
Vmem  vmem 0 {vtrip / 2}

Xdut  vdd vss en vmem low high low low high low low high low low high low spike column_1x4

.control
op
let i_lsb_na = 1e9 * i(vmem) / 8
print i_lsb_na
.endc

.end
