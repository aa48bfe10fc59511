* disabled.sp -- supply current of the 1x4 column with EN low
*
* Every code is 7, so the figure holds the leakage of every switch and
* pull-up that EN cuts. VMEM has no bench source: the neuron's reset holds
* it at VSS while EN is low, as it does in the frame. The code bits have a
* source of their own, so Vdd carries the column's VDD current alone.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 0
Vcode code 0 {vdd}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.control
op
let idd_na = -1e9 * i(vdd)
echo "idd_na = $&idd_na"
.endc

.end
