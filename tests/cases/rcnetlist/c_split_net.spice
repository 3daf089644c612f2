* cell, extracted by Magic
.subckt cell IN OUT VDD VSS
X0 mid IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.4 as=0.2 ps=2.4 w=2 l=0.15
X2 OUT mid VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X3 OUT mid_b VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.4 as=0.2 ps=2.4 w=2 l=0.15
Cw0 IN VSS 1e-15
Cw1 IN mid 2e-16
Cw2 VSS mid 3e-15
Cw3 OUT mid 5e-16
Cw4 OUT VSS 2e-15
.ends cell
