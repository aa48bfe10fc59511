* mim_array.sp -- small-signal capacitance of the MiM array
*
* TOP is driven by 1 V of AC at 1 MHz with BOT at ground; the figure is
* the imaginary part of the current over 2 pi f.

Vtop  top 0 dc 0 ac 1
Xdut  top 0 mim_array

.control
ac lin 1 1e6 1e6
let c_ff = 1e15 * imag(-i(vtop)) / (2 * pi * 1e6)
echo "c_ff = $&c_ff"
.endc

.end
