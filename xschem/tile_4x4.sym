v {xschem version=3.4.7 file_version=1.2 -- tile_4x4.sym written by make views; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* tile_4x4 is defined by the netlist that make build writes, build/spice/tile_4x4.spice"
}
V {}
S {}
E {}
L 4 -150 -560 150 -560 {}
L 4 150 -560 150 560 {}
L 4 150 560 -150 560 {}
L 4 -150 560 -150 -560 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -150 -576 0 0 0.2 0.2 {}
B 5 -2.5 -582.5 2.5 -577.5 {name=VDD dir=inout}
L 4 0 -580 0 -560 {}
T {VDD} 2 -556 0 0 0.2 0.2 {}
B 5 -2.5 577.5 2.5 582.5 {name=VSS dir=inout}
L 4 0 560 0 580 {}
T {VSS} 2 546 0 0 0.2 0.2 {}
B 5 -172.5 -522.5 -167.5 -517.5 {name=EN dir=in}
L 4 -170 -520 -150 -520 {}
T {EN} -146 -524 0 0 0.2 0.2 {}
B 5 167.5 -382.5 172.5 -377.5 {name=VMEM_0 dir=inout}
L 4 150 -380 170 -380 {}
T {VMEM_0} 146 -384 0 1 0.2 0.2 {}
B 5 -172.5 -482.5 -167.5 -477.5 {name=S0_0_D1 dir=in}
L 4 -170 -480 -150 -480 {}
T {S0_0_D1} -146 -484 0 0 0.2 0.2 {}
B 5 -172.5 -462.5 -167.5 -457.5 {name=S0_0_D2 dir=in}
L 4 -170 -460 -150 -460 {}
T {S0_0_D2} -146 -464 0 0 0.2 0.2 {}
B 5 -172.5 -442.5 -167.5 -437.5 {name=S0_0_D3 dir=in}
L 4 -170 -440 -150 -440 {}
T {S0_0_D3} -146 -444 0 0 0.2 0.2 {}
B 5 -172.5 -422.5 -167.5 -417.5 {name=S0_1_D1 dir=in}
L 4 -170 -420 -150 -420 {}
T {S0_1_D1} -146 -424 0 0 0.2 0.2 {}
B 5 -172.5 -402.5 -167.5 -397.5 {name=S0_1_D2 dir=in}
L 4 -170 -400 -150 -400 {}
T {S0_1_D2} -146 -404 0 0 0.2 0.2 {}
B 5 -172.5 -382.5 -167.5 -377.5 {name=S0_1_D3 dir=in}
L 4 -170 -380 -150 -380 {}
T {S0_1_D3} -146 -384 0 0 0.2 0.2 {}
B 5 -172.5 -362.5 -167.5 -357.5 {name=S0_2_D1 dir=in}
L 4 -170 -360 -150 -360 {}
T {S0_2_D1} -146 -364 0 0 0.2 0.2 {}
B 5 -172.5 -342.5 -167.5 -337.5 {name=S0_2_D2 dir=in}
L 4 -170 -340 -150 -340 {}
T {S0_2_D2} -146 -344 0 0 0.2 0.2 {}
B 5 -172.5 -322.5 -167.5 -317.5 {name=S0_2_D3 dir=in}
L 4 -170 -320 -150 -320 {}
T {S0_2_D3} -146 -324 0 0 0.2 0.2 {}
B 5 -172.5 -302.5 -167.5 -297.5 {name=S0_3_D1 dir=in}
L 4 -170 -300 -150 -300 {}
T {S0_3_D1} -146 -304 0 0 0.2 0.2 {}
B 5 -172.5 -282.5 -167.5 -277.5 {name=S0_3_D2 dir=in}
L 4 -170 -280 -150 -280 {}
T {S0_3_D2} -146 -284 0 0 0.2 0.2 {}
B 5 -172.5 -262.5 -167.5 -257.5 {name=S0_3_D3 dir=in}
L 4 -170 -260 -150 -260 {}
T {S0_3_D3} -146 -264 0 0 0.2 0.2 {}
B 5 167.5 -362.5 172.5 -357.5 {name=SPIKE_0 dir=out}
L 4 150 -360 170 -360 {}
T {SPIKE_0} 146 -364 0 1 0.2 0.2 {}
B 5 167.5 -122.5 172.5 -117.5 {name=VMEM_1 dir=inout}
L 4 150 -120 170 -120 {}
T {VMEM_1} 146 -124 0 1 0.2 0.2 {}
B 5 -172.5 -222.5 -167.5 -217.5 {name=S1_0_D1 dir=in}
L 4 -170 -220 -150 -220 {}
T {S1_0_D1} -146 -224 0 0 0.2 0.2 {}
B 5 -172.5 -202.5 -167.5 -197.5 {name=S1_0_D2 dir=in}
L 4 -170 -200 -150 -200 {}
T {S1_0_D2} -146 -204 0 0 0.2 0.2 {}
B 5 -172.5 -182.5 -167.5 -177.5 {name=S1_0_D3 dir=in}
L 4 -170 -180 -150 -180 {}
T {S1_0_D3} -146 -184 0 0 0.2 0.2 {}
B 5 -172.5 -162.5 -167.5 -157.5 {name=S1_1_D1 dir=in}
L 4 -170 -160 -150 -160 {}
T {S1_1_D1} -146 -164 0 0 0.2 0.2 {}
B 5 -172.5 -142.5 -167.5 -137.5 {name=S1_1_D2 dir=in}
L 4 -170 -140 -150 -140 {}
T {S1_1_D2} -146 -144 0 0 0.2 0.2 {}
B 5 -172.5 -122.5 -167.5 -117.5 {name=S1_1_D3 dir=in}
L 4 -170 -120 -150 -120 {}
T {S1_1_D3} -146 -124 0 0 0.2 0.2 {}
B 5 -172.5 -102.5 -167.5 -97.5 {name=S1_2_D1 dir=in}
L 4 -170 -100 -150 -100 {}
T {S1_2_D1} -146 -104 0 0 0.2 0.2 {}
B 5 -172.5 -82.5 -167.5 -77.5 {name=S1_2_D2 dir=in}
L 4 -170 -80 -150 -80 {}
T {S1_2_D2} -146 -84 0 0 0.2 0.2 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=S1_2_D3 dir=in}
L 4 -170 -60 -150 -60 {}
T {S1_2_D3} -146 -64 0 0 0.2 0.2 {}
B 5 -172.5 -42.5 -167.5 -37.5 {name=S1_3_D1 dir=in}
L 4 -170 -40 -150 -40 {}
T {S1_3_D1} -146 -44 0 0 0.2 0.2 {}
B 5 -172.5 -22.5 -167.5 -17.5 {name=S1_3_D2 dir=in}
L 4 -170 -20 -150 -20 {}
T {S1_3_D2} -146 -24 0 0 0.2 0.2 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=S1_3_D3 dir=in}
L 4 -170 0 -150 0 {}
T {S1_3_D3} -146 -4 0 0 0.2 0.2 {}
B 5 167.5 -102.5 172.5 -97.5 {name=SPIKE_1 dir=out}
L 4 150 -100 170 -100 {}
T {SPIKE_1} 146 -104 0 1 0.2 0.2 {}
B 5 167.5 137.5 172.5 142.5 {name=VMEM_2 dir=inout}
L 4 150 140 170 140 {}
T {VMEM_2} 146 136 0 1 0.2 0.2 {}
B 5 -172.5 37.5 -167.5 42.5 {name=S2_0_D1 dir=in}
L 4 -170 40 -150 40 {}
T {S2_0_D1} -146 36 0 0 0.2 0.2 {}
B 5 -172.5 57.5 -167.5 62.5 {name=S2_0_D2 dir=in}
L 4 -170 60 -150 60 {}
T {S2_0_D2} -146 56 0 0 0.2 0.2 {}
B 5 -172.5 77.5 -167.5 82.5 {name=S2_0_D3 dir=in}
L 4 -170 80 -150 80 {}
T {S2_0_D3} -146 76 0 0 0.2 0.2 {}
B 5 -172.5 97.5 -167.5 102.5 {name=S2_1_D1 dir=in}
L 4 -170 100 -150 100 {}
T {S2_1_D1} -146 96 0 0 0.2 0.2 {}
B 5 -172.5 117.5 -167.5 122.5 {name=S2_1_D2 dir=in}
L 4 -170 120 -150 120 {}
T {S2_1_D2} -146 116 0 0 0.2 0.2 {}
B 5 -172.5 137.5 -167.5 142.5 {name=S2_1_D3 dir=in}
L 4 -170 140 -150 140 {}
T {S2_1_D3} -146 136 0 0 0.2 0.2 {}
B 5 -172.5 157.5 -167.5 162.5 {name=S2_2_D1 dir=in}
L 4 -170 160 -150 160 {}
T {S2_2_D1} -146 156 0 0 0.2 0.2 {}
B 5 -172.5 177.5 -167.5 182.5 {name=S2_2_D2 dir=in}
L 4 -170 180 -150 180 {}
T {S2_2_D2} -146 176 0 0 0.2 0.2 {}
B 5 -172.5 197.5 -167.5 202.5 {name=S2_2_D3 dir=in}
L 4 -170 200 -150 200 {}
T {S2_2_D3} -146 196 0 0 0.2 0.2 {}
B 5 -172.5 217.5 -167.5 222.5 {name=S2_3_D1 dir=in}
L 4 -170 220 -150 220 {}
T {S2_3_D1} -146 216 0 0 0.2 0.2 {}
B 5 -172.5 237.5 -167.5 242.5 {name=S2_3_D2 dir=in}
L 4 -170 240 -150 240 {}
T {S2_3_D2} -146 236 0 0 0.2 0.2 {}
B 5 -172.5 257.5 -167.5 262.5 {name=S2_3_D3 dir=in}
L 4 -170 260 -150 260 {}
T {S2_3_D3} -146 256 0 0 0.2 0.2 {}
B 5 167.5 157.5 172.5 162.5 {name=SPIKE_2 dir=out}
L 4 150 160 170 160 {}
T {SPIKE_2} 146 156 0 1 0.2 0.2 {}
B 5 167.5 397.5 172.5 402.5 {name=VMEM_3 dir=inout}
L 4 150 400 170 400 {}
T {VMEM_3} 146 396 0 1 0.2 0.2 {}
B 5 -172.5 297.5 -167.5 302.5 {name=S3_0_D1 dir=in}
L 4 -170 300 -150 300 {}
T {S3_0_D1} -146 296 0 0 0.2 0.2 {}
B 5 -172.5 317.5 -167.5 322.5 {name=S3_0_D2 dir=in}
L 4 -170 320 -150 320 {}
T {S3_0_D2} -146 316 0 0 0.2 0.2 {}
B 5 -172.5 337.5 -167.5 342.5 {name=S3_0_D3 dir=in}
L 4 -170 340 -150 340 {}
T {S3_0_D3} -146 336 0 0 0.2 0.2 {}
B 5 -172.5 357.5 -167.5 362.5 {name=S3_1_D1 dir=in}
L 4 -170 360 -150 360 {}
T {S3_1_D1} -146 356 0 0 0.2 0.2 {}
B 5 -172.5 377.5 -167.5 382.5 {name=S3_1_D2 dir=in}
L 4 -170 380 -150 380 {}
T {S3_1_D2} -146 376 0 0 0.2 0.2 {}
B 5 -172.5 397.5 -167.5 402.5 {name=S3_1_D3 dir=in}
L 4 -170 400 -150 400 {}
T {S3_1_D3} -146 396 0 0 0.2 0.2 {}
B 5 -172.5 417.5 -167.5 422.5 {name=S3_2_D1 dir=in}
L 4 -170 420 -150 420 {}
T {S3_2_D1} -146 416 0 0 0.2 0.2 {}
B 5 -172.5 437.5 -167.5 442.5 {name=S3_2_D2 dir=in}
L 4 -170 440 -150 440 {}
T {S3_2_D2} -146 436 0 0 0.2 0.2 {}
B 5 -172.5 457.5 -167.5 462.5 {name=S3_2_D3 dir=in}
L 4 -170 460 -150 460 {}
T {S3_2_D3} -146 456 0 0 0.2 0.2 {}
B 5 -172.5 477.5 -167.5 482.5 {name=S3_3_D1 dir=in}
L 4 -170 480 -150 480 {}
T {S3_3_D1} -146 476 0 0 0.2 0.2 {}
B 5 -172.5 497.5 -167.5 502.5 {name=S3_3_D2 dir=in}
L 4 -170 500 -150 500 {}
T {S3_3_D2} -146 496 0 0 0.2 0.2 {}
B 5 -172.5 517.5 -167.5 522.5 {name=S3_3_D3 dir=in}
L 4 -170 520 -150 520 {}
T {S3_3_D3} -146 516 0 0 0.2 0.2 {}
B 5 167.5 417.5 172.5 422.5 {name=SPIKE_3 dir=out}
L 4 150 420 170 420 {}
T {SPIKE_3} 146 416 0 1 0.2 0.2 {}
