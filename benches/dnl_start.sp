* dnl_start.sp -- settled state of the 1x4 column for the dnl sweep
*
* The column starts disabled with every code at 0 and VMEM held at
* V_trip/2, as the first point of benches/dnl.sp has them. EN rises at
* 1 us and the transient ends 20 us later, the bias_settle limit, with
* the node voltages written to start.ic. altaxon.measure.deck --start
* turns them into the nodesets that dnl.sp includes, so the sweep's
* first operating point begins where the column itself settles and not
* from zero, where Newton can reach a false state (doc/column.rst,
* section 6). The code nodes carry the names of dnl.sp, so that every
* nodeset names a node of that deck.

.options rshunt=1e12 method=gear

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 dc 0 pwl(0 0 1u 0 1.05u {vdd})
Vmem  vmem 0 {vtrip / 2}
Vs0d1 s0d1 0 0
Vs0d2 s0d2 0 0
Vs0d3 s0d3 0 0
Vs1d1 s1d1 0 0
Vs1d2 s1d2 0 0
Vs1d3 s1d3 0 0
Vs2d1 s2d1 0 0
Vs2d2 s2d2 0 0
Vs2d3 s2d3 0 0
Vs3d1 s3d1 0 0
Vs3d2 s3d2 0 0
Vs3d3 s3d3 0 0

Xdut  vdd vss en vmem s0d1 s0d2 s0d3 s1d1 s1d2 s1d3 s2d1 s2d2 s2d3 s3d1 s3d2 s3d3 spike column_1x4

.control
tran 10n 21u 0 10n
wrnodev start.ic
.endc

.end
