* core.spice -- delta-VBE/R core of the bias with 1 TOhm shunts
*
* The devices of build/spice/bias.spice without its NREF branch: the
* lvt PMOS mirror, the NMOS pair, four res_xhigh_po_0p35 segments from RT
* to E2, one pnp on E1 and eight on E2, and the start-up of bias_control.
* EN is high at the operating point and rises at 1 us in a transient.

.options rshunt=1e12 method=gear

Vdd vdd 0 1.8
Vss vss 0 0
Ven en  0 dc 1.8 pwl(0 0 1u 0 1.05u 1.8)

* mirror
XMI1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMI2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMO1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XMO2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8

* pair
XNA1 nbias nbias e1 vss sky130_fd_pr__nfet_01v8 w=2 l=6
XNA2 nbias nbias e1 vss sky130_fd_pr__nfet_01v8 w=2 l=6
XNB1 pbias nbias rt vss sky130_fd_pr__nfet_01v8 w=2 l=6
XNB2 pbias nbias rt vss sky130_fd_pr__nfet_01v8 w=2 l=6

* resistor
XR1 rt n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=9.285
XR2 n1 n2 vss sky130_fd_pr__res_xhigh_po_0p35 l=9.285
XR3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=9.285
XR4 n3 e2 vss sky130_fd_pr__res_xhigh_po_0p35 l=9.285

* pnps
XQ1   vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* start-up
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XMPB pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XMNB nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XMPY y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XMDT y nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
XMSU pbias y su vss sky130_fd_pr__nfet_01v8 w=0.5 l=4
XMSE su en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
