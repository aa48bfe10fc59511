* dnl.sp -- codes of the four synapses of the 1x4 column
*
* EN is high and VMEM is held at V_trip/2 of the corner table. Each
* synapse in turn steps through its eight codes with the other three at
* code 0, one operating point per code, and the current into Vmem is
* echoed as i_synS_codeK. altaxon.measure.dnl turns the 32 currents into
* DNL.

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vmem  vmem 0 {vtrip / 2}

Xdut  vdd vss en vmem s0d1 s0d2 s0d3 s1d1 s1d2 s1d3 s2d1 s2d2 s2d3 s3d1 s3d2 s3d3 spike column_1x4

* code bits at 0 or vdd, set by 0 or 1 on the control sources
Es0d1 s0d1 0 c0b1 0 {vdd}
Es0d2 s0d2 0 c0b2 0 {vdd}
Es0d3 s0d3 0 c0b3 0 {vdd}
Es1d1 s1d1 0 c1b1 0 {vdd}
Es1d2 s1d2 0 c1b2 0 {vdd}
Es1d3 s1d3 0 c1b3 0 {vdd}
Es2d1 s2d1 0 c2b1 0 {vdd}
Es2d2 s2d2 0 c2b2 0 {vdd}
Es2d3 s2d3 0 c2b3 0 {vdd}
Es3d1 s3d1 0 c3b1 0 {vdd}
Es3d2 s3d2 0 c3b2 0 {vdd}
Es3d3 s3d3 0 c3b3 0 {vdd}
Vc0b1 c0b1 0 0
Vc0b2 c0b2 0 0
Vc0b3 c0b3 0 0
Vc1b1 c1b1 0 0
Vc1b2 c1b2 0 0
Vc1b3 c1b3 0 0
Vc2b1 c2b1 0 0
Vc2b2 c2b2 0 0
Vc2b3 c2b3 0 0
Vc3b1 c3b1 0 0
Vc3b2 c3b2 0 0
Vc3b3 c3b3 0 0

.control
foreach synapse 0 1 2 3
  let code = 0
  while code < 8
    let bit1 = code - 2 * floor(code / 2)
    let bit2 = floor(code / 2) - 2 * floor(code / 4)
    let bit3 = floor(code / 4)
    let on0 = $synapse eq 0
    let on1 = $synapse eq 1
    let on2 = $synapse eq 2
    let on3 = $synapse eq 3
    alter vc0b1 dc = bit1 * on0
    alter vc0b2 dc = bit2 * on0
    alter vc0b3 dc = bit3 * on0
    alter vc1b1 dc = bit1 * on1
    alter vc1b2 dc = bit2 * on1
    alter vc1b3 dc = bit3 * on1
    alter vc2b1 dc = bit1 * on2
    alter vc2b2 dc = bit2 * on2
    alter vc2b3 dc = bit3 * on2
    alter vc3b1 dc = bit1 * on3
    alter vc3b2 dc = bit2 * on3
    alter vc3b3 dc = bit3 * on3
    op
    let i_out = i(vmem)
    echo "i_syn{$synapse}_code$&code = $&i_out"
    let code = code + 1
  end
end
.endc

.end
