* bank.sp -- bank DNL at 10 nA per unit
*
* The reference unit takes the bench current. Each bit line is steered by
* ideal switches either to OUT or to a dump, both held at 0.45 V, so that
* every line sees the same voltage at every code. The eight codes are eight
* operating points; altaxon.dnl turns the printed currents into DNL.

.param iunit = 10n
.param vout = 0.45

Vdd   vdd  0 {vdd}
Xdut  vdd ref b1 b2 b3 bank
Iref  ref  0 {iunit}

Vout  out  0 {vout}
Vdump dump 0 {vout}

* steering, one pair of switches per bit
S1on  b1 out  c1 0 steer
S1off b1 dump 0 c1 steer
S2on  b2 out  c2 0 steer
S2off b2 dump 0 c2 steer
S3on  b3 out  c3 0 steer
S3off b3 dump 0 c3 steer
Vc1   c1 0 0
Vc2   c2 0 0
Vc3   c3 0 0
.model steer sw vt=0 vh=0.1 ron=1 roff=1e15

.options method=gear

.control
let code = 0
while code < 8
  let bit1 = code - 2 * floor(code / 2)
  let bit2 = floor(code / 2) - 2 * floor(code / 4)
  let bit3 = floor(code / 4)
  alter vc1 dc = 2 * bit1 - 1
  alter vc2 dc = 2 * bit2 - 1
  alter vc3 dc = 2 * bit3 - 1
  op
  let i_out = i(vout)
  echo "i_code$&code = $&i_out"
  let code = code + 1
end
.endc

.end
