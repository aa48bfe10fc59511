* dnl.sp -- codes of the four synapses of the 1x4 column
*
* EN is high and VMEM is held at V_trip/2 of the corner table. Each
* synapse in turn steps through its eight codes with the other three at
* code 0, and the current into Vmem is echoed as i_synS_codeK.
* altaxon.measure.dnl turns the 32 currents into DNL.
*
* The 32 codes are one DC sweep of Vstep from 0.5 to 31.5: step k sets
* synapse floor(k/8) to code k mod 8. Each point starts from the solution
* of the one before. The first starts from the nodesets of start.nodeset,
* the state that benches/dnl_start.sp reached from EN low, which
* altaxon.measure.deck --start writes in the run's folder.
*
* rshunt puts 1 TOhm from every node to ground. Without it Newton's
* iterates on the extracted column reached 1e+130 V and beyond under
* mismatch, where the kit's resistor body source reports 'out of range
* for ^' and the run is void: in 20 of 40 samples at tt with one
* operating point per code, and in 13 of 40 with this sweep (doc/column.rst,
* section 5). With it none of the 43 runs reported an error. At tt the
* shunts moved the full scale I(7) - I(0) from 71.586 to 71.619 nA
* (0.05 %) and the code-0 current from 16 pA to 0.5 pA.

.options rshunt=1e12
.include start.nodeset

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Ven   en   0 {vdd}
Vmem  vmem 0 {vtrip / 2}

Xdut  vdd vss en vmem s0d1 s0d2 s0d3 s1d1 s1d2 s1d3 s2d1 s2d2 s2d3 s3d1 s3d2 s3d3 spike column_1x4

* code bits at 0 or vdd; the half steps keep floor() away from its jumps
Vstep step 0 0.5
Bs0d1 s0d1 0 V = {vdd} * (floor(v(step) / 8) == 0) * (floor(v(step)) - 2 * floor(v(step) / 2))
Bs0d2 s0d2 0 V = {vdd} * (floor(v(step) / 8) == 0) * (floor(v(step) / 2) - 2 * floor(v(step) / 4))
Bs0d3 s0d3 0 V = {vdd} * (floor(v(step) / 8) == 0) * (floor(v(step) / 4) - 2 * floor(v(step) / 8))
Bs1d1 s1d1 0 V = {vdd} * (floor(v(step) / 8) == 1) * (floor(v(step)) - 2 * floor(v(step) / 2))
Bs1d2 s1d2 0 V = {vdd} * (floor(v(step) / 8) == 1) * (floor(v(step) / 2) - 2 * floor(v(step) / 4))
Bs1d3 s1d3 0 V = {vdd} * (floor(v(step) / 8) == 1) * (floor(v(step) / 4) - 2 * floor(v(step) / 8))
Bs2d1 s2d1 0 V = {vdd} * (floor(v(step) / 8) == 2) * (floor(v(step)) - 2 * floor(v(step) / 2))
Bs2d2 s2d2 0 V = {vdd} * (floor(v(step) / 8) == 2) * (floor(v(step) / 2) - 2 * floor(v(step) / 4))
Bs2d3 s2d3 0 V = {vdd} * (floor(v(step) / 8) == 2) * (floor(v(step) / 4) - 2 * floor(v(step) / 8))
Bs3d1 s3d1 0 V = {vdd} * (floor(v(step) / 8) == 3) * (floor(v(step)) - 2 * floor(v(step) / 2))
Bs3d2 s3d2 0 V = {vdd} * (floor(v(step) / 8) == 3) * (floor(v(step) / 2) - 2 * floor(v(step) / 4))
Bs3d3 s3d3 0 V = {vdd} * (floor(v(step) / 8) == 3) * (floor(v(step) / 4) - 2 * floor(v(step) / 8))

.control
dc vstep 0.5 31.5 1
let i_out = i(vmem)
let k = 0
while k < 32
  let synapse = floor(k / 8)
  let code = k - 8 * synapse
  let i_k = i_out[k]
  echo "i_syn{$&synapse}_code$&code = $&i_k"
  let k = k + 1
end
.endc

.end
