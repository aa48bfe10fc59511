v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tile_2x2 with every pin brought out to a port of the testbench} -170 -260 0 0 0.3 0.3 {}
C {tile_2x2.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=T_VDD}
C {iopin.sym} 0 200 0 0 {name=p2 lab=T_VSS}
C {ipin.sym} -170 -140 0 0 {name=p3 lab=T_EN}
C {iopin.sym} 170 -60 0 0 {name=p4 lab=T_VMEM_0}
C {ipin.sym} -170 -100 0 0 {name=p5 lab=T_S0_0_D1}
C {ipin.sym} -170 -80 0 0 {name=p6 lab=T_S0_0_D2}
C {ipin.sym} -170 -60 0 0 {name=p7 lab=T_S0_0_D3}
C {ipin.sym} -170 -40 0 0 {name=p8 lab=T_S0_1_D1}
C {ipin.sym} -170 -20 0 0 {name=p9 lab=T_S0_1_D2}
C {ipin.sym} -170 0 0 0 {name=p10 lab=T_S0_1_D3}
C {opin.sym} 170 -40 0 0 {name=p11 lab=T_SPIKE_0}
C {iopin.sym} 170 80 0 0 {name=p12 lab=T_VMEM_1}
C {ipin.sym} -170 40 0 0 {name=p13 lab=T_S1_0_D1}
C {ipin.sym} -170 60 0 0 {name=p14 lab=T_S1_0_D2}
C {ipin.sym} -170 80 0 0 {name=p15 lab=T_S1_0_D3}
C {ipin.sym} -170 100 0 0 {name=p16 lab=T_S1_1_D1}
C {ipin.sym} -170 120 0 0 {name=p17 lab=T_S1_1_D2}
C {ipin.sym} -170 140 0 0 {name=p18 lab=T_S1_1_D3}
C {opin.sym} 170 100 0 0 {name=p19 lab=T_SPIKE_1}
