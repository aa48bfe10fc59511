* disabled.sp -- supply current of the 1x4 column with EN low
*
* Every code is 7 and VMEM is held at 0.45 V, as in the startup bench, so
* the figure holds the leakage of every switch and pull-up that EN cuts.
* The code bits and VMEM have sources of their own, so Vdd carries the
* column's VDD current alone.

.param vmem = 0.45

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 0
Vcode code 0 {vdd}
Vmem  vmem 0 {vmem}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.control
op
let idd_na = -1e9 * i(vdd)
echo "idd_na = $&idd_na"
.endc

.end
