* A resistor that joins two nets
.subckt cell IN OUT
X0 OUT IN__t0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 IN IN__t0 12
R1 IN__t0 OUT 5
C0 IN OUT 1e-15
.ends cell
