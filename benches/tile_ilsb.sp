* tile_ilsb.sp -- unit synapse current of every column of a tile
*
* EN is high and each column's own bench source holds its VMEM at half of
* vtripK. The codes give 8 LSB per column, so i_lsb_na_K is the current
* into VMEM_K over eight. The parameters vtripK are given by
* altaxon.measure.characterise.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vlow  low  0 0
Vhigh high 0 {vdd}
Vmem@k vmem@k 0 {vtrip@k / 2}

Xdut  @ports @cell

.control
op
let i_lsb_na_@k = 1e9 * i(vmem@k) / 8
print i_lsb_na_@k
.endc

.end
