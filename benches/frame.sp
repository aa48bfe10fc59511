* frame.sp -- supply charge of the 1x4 column over a 5 ms frame
*
* Every code is 7. The transient starts from the disabled column and EN
* rises at 50 ns. It runs through the bias's settling, 20 us after EN
* rises (the bias_settle limit), and then 13 hand periods of 28 LSB into
* cint to vtrip plus treset, so that about twelve whole periods of SPIKE
* follow the settling. altaxon.measure.frame scales the charge of
* those periods to the rest of the 250 us window and adds the current
* of the disabled column, from the operating point with EN low that
* follows, for the rest of the frame. It reads settle_us, window_us,
* tstop and idd_disabled_na from this log and the waveform from
* frame.txt in the run's folder. benches/frame_full.sp simulates the
* whole frame instead, for make frame-full.

.csparam cint   = {cint}
.csparam vtrip  = {vtrip}
.csparam treset = {treset}
.csparam ilsb   = {ilsb}

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 dc 0 pwl(0 0 50n {vdd})
Vcode code 0 {vdd}

Xdut  vdd vss en vmem code code code code code code code code code code code code spike column_1x4

.options method=gear

.control
save vdd#branch v(vdd) v(spike)
let settle = 20.05e-6
let window = 250e-6
let period = cint * vtrip / (28 * ilsb) + treset
let tstop = 1e-8 * ceil((settle + 13 * period) / 1e-8)
let settle_us = 1e6 * settle
let window_us = 1e6 * window
echo "settle_us = $&settle_us"
echo "window_us = $&window_us"
echo "tstop = $&tstop"

tran 10n $&tstop 0 10n
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(spike) v(vdd) idd

op
let idd_disabled_na = -1e9 * i(vdd)
echo "idd_disabled_na = $&idd_disabled_na"
.endc

.end
