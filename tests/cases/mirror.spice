* mirror.spice -- expected netlist of the nfet current mirror

.subckt mirror IN OUT VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends mirror
