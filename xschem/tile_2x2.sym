v {xschem version=3.4.7 file_version=1.2 -- tile_2x2.sym written by make views; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* tile_2x2 is defined by the netlist that make build writes, build/spice/tile_2x2.spice"
}
V {}
S {}
E {}
L 4 -150 -180 150 -180 {}
L 4 150 -180 150 180 {}
L 4 150 180 -150 180 {}
L 4 -150 180 -150 -180 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -150 -196 0 0 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
L 4 0 -200 0 -180 {}
T {VDD} 2 -176 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 180 0 200 {}
T {VSS} 2 166 0 0 0.2 0.2 {}
B 5 -172.5 -142.5 -167.5 -137.5 {name=EN dir=in}
L 4 -170 -140 -150 -140 {}
T {EN} -146 -144 0 0 0.2 0.2 {}
B 5 167.5 -62.5 172.5 -57.5 {name=VMEM_0 dir=inout}
L 4 150 -60 170 -60 {}
T {VMEM_0} 146 -64 0 1 0.2 0.2 {}
B 5 -172.5 -102.5 -167.5 -97.5 {name=S0_0_D1 dir=in}
L 4 -170 -100 -150 -100 {}
T {S0_0_D1} -146 -104 0 0 0.2 0.2 {}
B 5 -172.5 -82.5 -167.5 -77.5 {name=S0_0_D2 dir=in}
L 4 -170 -80 -150 -80 {}
T {S0_0_D2} -146 -84 0 0 0.2 0.2 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=S0_0_D3 dir=in}
L 4 -170 -60 -150 -60 {}
T {S0_0_D3} -146 -64 0 0 0.2 0.2 {}
B 5 -172.5 -42.5 -167.5 -37.5 {name=S0_1_D1 dir=in}
L 4 -170 -40 -150 -40 {}
T {S0_1_D1} -146 -44 0 0 0.2 0.2 {}
B 5 -172.5 -22.5 -167.5 -17.5 {name=S0_1_D2 dir=in}
L 4 -170 -20 -150 -20 {}
T {S0_1_D2} -146 -24 0 0 0.2 0.2 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=S0_1_D3 dir=in}
L 4 -170 0 -150 0 {}
T {S0_1_D3} -146 -4 0 0 0.2 0.2 {}
B 5 167.5 -42.5 172.5 -37.5 {name=SPIKE_0 dir=out}
L 4 150 -40 170 -40 {}
T {SPIKE_0} 146 -44 0 1 0.2 0.2 {}
B 5 167.5 77.5 172.5 82.5 {name=VMEM_1 dir=inout}
L 4 150 80 170 80 {}
T {VMEM_1} 146 76 0 1 0.2 0.2 {}
B 5 -172.5 37.5 -167.5 42.5 {name=S1_0_D1 dir=in}
L 4 -170 40 -150 40 {}
T {S1_0_D1} -146 36 0 0 0.2 0.2 {}
B 5 -172.5 57.5 -167.5 62.5 {name=S1_0_D2 dir=in}
L 4 -170 60 -150 60 {}
T {S1_0_D2} -146 56 0 0 0.2 0.2 {}
B 5 -172.5 77.5 -167.5 82.5 {name=S1_0_D3 dir=in}
L 4 -170 80 -150 80 {}
T {S1_0_D3} -146 76 0 0 0.2 0.2 {}
B 5 -172.5 97.5 -167.5 102.5 {name=S1_1_D1 dir=in}
L 4 -170 100 -150 100 {}
T {S1_1_D1} -146 96 0 0 0.2 0.2 {}
B 5 -172.5 117.5 -167.5 122.5 {name=S1_1_D2 dir=in}
L 4 -170 120 -150 120 {}
T {S1_1_D2} -146 116 0 0 0.2 0.2 {}
B 5 -172.5 137.5 -167.5 142.5 {name=S1_1_D3 dir=in}
L 4 -170 140 -150 140 {}
T {S1_1_D3} -146 136 0 0 0.2 0.2 {}
B 5 167.5 97.5 172.5 102.5 {name=SPIKE_1 dir=out}
L 4 150 100 170 100 {}
T {SPIKE_1} 146 96 0 1 0.2 0.2 {}
