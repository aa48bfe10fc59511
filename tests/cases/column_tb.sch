v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column_1x4 with every pin brought out to a port of the testbench} -170 -240 0 0 0.3 0.3 {}
C {column_1x4.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -180 0 0 {name=p1 lab=T_VDD}
C {iopin.sym} 0 180 0 0 {name=p2 lab=T_VSS}
C {ipin.sym} -170 -120 0 0 {name=p3 lab=T_EN}
C {ipin.sym} -170 -100 0 0 {name=p4 lab=T_S0_D1}
C {ipin.sym} -170 -80 0 0 {name=p5 lab=T_S0_D2}
C {ipin.sym} -170 -60 0 0 {name=p6 lab=T_S0_D3}
C {ipin.sym} -170 -40 0 0 {name=p7 lab=T_S1_D1}
C {ipin.sym} -170 -20 0 0 {name=p8 lab=T_S1_D2}
C {ipin.sym} -170 0 0 0 {name=p9 lab=T_S1_D3}
C {ipin.sym} -170 20 0 0 {name=p10 lab=T_S2_D1}
C {ipin.sym} -170 40 0 0 {name=p11 lab=T_S2_D2}
C {ipin.sym} -170 60 0 0 {name=p12 lab=T_S2_D3}
C {ipin.sym} -170 80 0 0 {name=p13 lab=T_S3_D1}
C {ipin.sym} -170 100 0 0 {name=p14 lab=T_S3_D2}
C {ipin.sym} -170 120 0 0 {name=p15 lab=T_S3_D3}
C {iopin.sym} 170 -10 0 0 {name=p16 lab=T_VMEM}
C {opin.sym} 170 10 0 0 {name=p17 lab=T_SPIKE}
