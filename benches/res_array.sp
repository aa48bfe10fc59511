* res_array.sp -- resistance of the bias resistor
*
* 1 V across A and B with the substrate terminal at B; the figure is V/I.

Vab   a 0 1
Xdut  a 0 0 res_array

.control
op
let r_kohm = 1 / (-i(vab)) / 1000
echo "r_kohm = $&r_kohm"
.endc

.end
