* Fingers that must and must not share one instance
.subckt cell A B G H VDD VSS
X0 A__t0 G__t0 B__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5
X1 B__t1 G__t1 A__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X2 A__t2 G__t2 B__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X3 A__t3 G__t3 B__t3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 A__t4 G__t4 B__t4 VSS sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 A__t5 H__t0 B__t5 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 A__t6 G__t5 B__t6 VDD sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 A__t7 G__t6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X8 B__t7 G__t7 B__t8 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X9 B__t9 G__t8 B__t10 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
R0 A A__t0 1
R1 A A__t1 2
R2 A A__t2 1
R3 A A__t3 1
R4 A A__t4 1
R5 A A__t5 1
R6 A A__t6 1
R7 A A__t7 1
R8 B B__t0 1
R9 B B__t1 2
R10 B B__t2 1
R11 B B__t3 1
R12 B B__t4 1
R13 B B__t5 1
R14 B B__t6 1
R15 B B__t7 1
R16 B B__t8 1
R17 B B__t9 1
R18 B B__t10 1
R19 G G__t0 50
R20 G G__t1 GATE
R21 G G__t2 50
R22 G G__t3 50
R23 G G__t4 50
R24 G G__t5 50
R25 G G__t6 50
R26 G G__t7 50
R27 G G__t8 50
R28 H H__t0 50
C0 A VSS 1e-15
C1 B VSS 1e-15
C2 G VSS 1e-15
C3 H VSS 1e-15
.ends cell
