* pair.sp -- VGS and copy error of the bias pair at 200 nA
*
* Device A is diode-connected and fed 200 nA, with both sources at VSS.
* Device B shares the gate, and its drain is held at the gate voltage by a
* bench source, so the copy error of B against A is mismatch alone.

.param iin = 200n

Vdd   vdd 0 {vdd}
Vss   vss 0 0
Xdut  g g db vss vss vss pair
Iin   vdd g {iin}
Edb   db 0 g 0 1

.control
op
let vgs_mv = 1000 * v(g)
let copy_error_pct = 100 * (-i(edb) / 200e-9 - 1)
echo "vgs_mv = $&vgs_mv"
echo "copy_error_pct = $&copy_error_pct"
.endc

.end
