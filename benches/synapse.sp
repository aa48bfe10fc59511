* synapse.sp -- synapse codes on a bench reference unit
*
* A kit pfet of the unit's size, diode-connected and fed 10 nA, sets PSYN
* as one unit of the column's PSYN diode would. OUT is held at 0.45 V and
* the code bits step through the eight codes as eight operating points.

.param iunit = 10n
.param vout = 0.45

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Xdut  vdd vss psyn d1 d2 d3 out synapse
XMref psyn psyn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8
Iref  psyn 0 {iunit}
Vout  out  0 {vout}

* code bits at 0 or vdd, set by 0 or 1 on c1 to c3
Ed1   d1 0 c1 0 {vdd}
Ed2   d2 0 c2 0 {vdd}
Ed3   d3 0 c3 0 {vdd}
Vc1   c1 0 0
Vc2   c2 0 0
Vc3   c3 0 0

.options method=gear

.control
let code = 0
while code < 8
  let bit1 = code - 2 * floor(code / 2)
  let bit2 = floor(code / 2) - 2 * floor(code / 4)
  let bit3 = floor(code / 4)
  alter vc1 dc = bit1
  alter vc2 dc = bit2
  alter vc3 dc = bit3
  op
  let i_out = i(vout)
  echo "i_code$&code = $&i_out"
  let code = code + 1
end
.endc

.end
