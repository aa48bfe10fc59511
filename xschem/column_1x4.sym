v {xschem version=3.4.7 file_version=1.2 -- column_1x4.sym written by make views; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* column_1x4 is defined by the netlist that make build writes, build/spice/column_1x4.spice"
}
V {}
S {}
E {}
L 4 -150 -160 150 -160 {}
L 4 150 -160 150 160 {}
L 4 150 160 -150 160 {}
L 4 -150 160 -150 -160 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -150 -176 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
L 4 0 -180 0 -160 {}
T {VDD} 2 -156 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 160 0 180 {}
T {VSS} 2 146 0 0 0.2 0.2 {}
B 5 -172.5 -122.5 -167.5 -117.5 {name=EN dir=in}
L 4 -170 -120 -150 -120 {}
T {EN} -146 -124 0 0 0.2 0.2 {}
B 5 167.5 -12.5 172.5 -7.5 {name=VMEM dir=inout}
L 4 150 -10 170 -10 {}
T {VMEM} 146 -14 0 1 0.2 0.2 {}
B 5 -172.5 -102.5 -167.5 -97.5 {name=S0_D1 dir=in}
L 4 -170 -100 -150 -100 {}
T {S0_D1} -146 -104 0 0 0.2 0.2 {}
B 5 -172.5 -82.5 -167.5 -77.5 {name=S0_D2 dir=in}
L 4 -170 -80 -150 -80 {}
T {S0_D2} -146 -84 0 0 0.2 0.2 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=S0_D3 dir=in}
L 4 -170 -60 -150 -60 {}
T {S0_D3} -146 -64 0 0 0.2 0.2 {}
B 5 -172.5 -42.5 -167.5 -37.5 {name=S1_D1 dir=in}
L 4 -170 -40 -150 -40 {}
T {S1_D1} -146 -44 0 0 0.2 0.2 {}
B 5 -172.5 -22.5 -167.5 -17.5 {name=S1_D2 dir=in}
L 4 -170 -20 -150 -20 {}
T {S1_D2} -146 -24 0 0 0.2 0.2 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=S1_D3 dir=in}
L 4 -170 0 -150 0 {}
T {S1_D3} -146 -4 0 0 0.2 0.2 {}
B 5 -172.5 17.5 -167.5 22.5 {name=S2_D1 dir=in}
L 4 -170 20 -150 20 {}
T {S2_D1} -146 16 0 0 0.2 0.2 {}
B 5 -172.5 37.5 -167.5 42.5 {name=S2_D2 dir=in}
L 4 -170 40 -150 40 {}
T {S2_D2} -146 36 0 0 0.2 0.2 {}
B 5 -172.5 57.5 -167.5 62.5 {name=S2_D3 dir=in}
L 4 -170 60 -150 60 {}
T {S2_D3} -146 56 0 0 0.2 0.2 {}
B 5 -172.5 77.5 -167.5 82.5 {name=S3_D1 dir=in}
L 4 -170 80 -150 80 {}
T {S3_D1} -146 76 0 0 0.2 0.2 {}
B 5 -172.5 97.5 -167.5 102.5 {name=S3_D2 dir=in}
L 4 -170 100 -150 100 {}
T {S3_D2} -146 96 0 0 0.2 0.2 {}
B 5 -172.5 117.5 -167.5 122.5 {name=S3_D3 dir=in}
L 4 -170 120 -150 120 {}
T {S3_D3} -146 116 0 0 0.2 0.2 {}
B 5 167.5 7.5 172.5 12.5 {name=SPIKE dir=out}
L 4 150 10 170 10 {}
T {SPIKE} 146 6 0 1 0.2 0.2 {}
