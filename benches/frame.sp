* frame.sp -- mean supply current of the 1x4 column over a 5 ms frame
*
* Every code is 7. EN is high for the first 250 us of the frame and low
* for the rest of the window, and the transient starts from the disabled
* column. The operating point with EN low that follows gives the current
* for the part of the frame after the window. altaxon.measure.frame reads
* window_us and idd_disabled_na from this log and the VDD current from
* frame.txt in the run's folder.
*
* The window is 300 us in CI. make frame-full sets window=5m, so that the
* whole frame is simulated and compared with this split.

.param window = 300u

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 dc 0 pwl(0 0 50n {vdd} 250u {vdd} 250.05u 0)
Vcode code 0 {vdd}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.options method=gear
.csparam window = {window}

.control
save vdd#branch
let window_us = 1e6 * window
echo "window_us = $&window_us"

tran 10n $&window 0 10n
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata frame.txt idd

op
let idd_disabled_na = -1e9 * i(vdd)
echo "idd_disabled_na = $&idd_disabled_na"
.endc

.end
