* A chain, a star and nodes that must stay, in the form that python -m jelsa.rcnetlist writes
.subckt cell IN OUT VDD VSS
X0 mid__t0 IN__t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
X1 mid__t1 IN__t2 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.4 as=0.2 ps=2.4 w=2 l=0.15
X2 OUT__t0 mid__t2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.15
R0 IN IN__n0 10
R1 IN__n0 IN__n1 20
R2 IN__n1 IN__t1 30
R3 IN__n1 IN__t2 40
R4 mid__n0 mid__t0 100
R5 mid__n0 mid__t1 200
R6 mid__n0 mid 400
R7 mid__t2 mid__n1 5
R8 mid__n1 mid 7
R9 mid__n1 mid__n2 1000
R10 OUT__t0 OUT__n0 3
R11 OUT__n0 OUT 4
R12 OUT OUT__n1 6
R13 OUT__n1 OUT__n2 8
R14 OUT__n2 OUT__n3 12
C0 IN VSS 1e-15
C1 mid VSS 2e-15
C2 OUT__n2 VSS 3e-15
C3 OUT mid 5e-16
.ends cell
