* frame_full.sp -- supply current of the 1x4 column over a whole 5 ms frame
*
* Every code is 7. EN is high for the first 250 us of the frame and low
* for the rest, and the transient starts from the disabled column. make
* frame-full runs this on the netlist of the split bench benches/frame.sp
* and compares the two means, which must agree within 2 %.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 dc 0 pwl(0 0 50n {vdd} 250u {vdd} 250.05u 0)
Vcode code 0 {vdd}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.options method=gear

.control
save vdd#branch
let frame_us = 5000
echo "frame_us = $&frame_us"

tran 10n 5m 0 10n
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata frame.txt idd
.endc

.end
