* mirror.sp -- VSG and copy error of the bias mirror at 200 nA
*
* 200 nA is drawn from the diode-connected input. The output is held at
* 1.0 V, near NBIAS in the bias, so the copy error holds the drain-voltage
* difference as well as any mismatch of the sample.

.param iin  = 200n
.param vout = 1.0

Vdd   vdd 0 {vdd}
Xdut  vdd in out mirror
Iin   in  0 {iin}
Vout  out 0 {vout}

.control
op
let vsg_mv = 1000 * (v(vdd) - v(in))
let copy_error_pct = 100 * (i(vout) / 200e-9 - 1)
echo "vsg_mv = $&vsg_mv"
echo "copy_error_pct = $&copy_error_pct"
.endc

.end
