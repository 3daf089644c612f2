v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="xschem/gen_dac.py writes this symbol; edit the generator, not this file"
}
P 4 5 -120 -80 120 -80 120 80 -120 80 -120 -80 {}
T {@symname} -30 -25 0 0 0.25 0.25 {}
T {@name} -30 -8 0 0 0.25 0.25 {}
B 5 137.5 -42.5 142.5 -37.5 {name=TOPP dir=inout}
L 4 140 -40 120 -40 {}
T {TOPP} 116 -46 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=TOPN dir=inout}
L 4 140 40 120 40 {}
T {TOPN} 116 34 0 1 0.2 0.2 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VREFP dir=inout}
L 4 -60 -100 -60 -80 {}
T {VREFP} -66 -76 3 1 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VREFN dir=inout}
L 4 -60 100 -60 80 {}
T {VREFN} -66 76 3 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VCM dir=inout}
L 4 0 100 0 80 {}
T {VCM} -6 76 3 0 0.2 0.2 {}
B 5 57.5 -102.5 62.5 -97.5 {name=VDDA dir=inout}
L 4 60 -100 60 -80 {}
T {VDDA} 54 -76 3 1 0.2 0.2 {}
B 5 57.5 97.5 62.5 102.5 {name=VSSA dir=inout}
L 4 60 100 60 80 {}
T {VSSA} 54 76 3 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDL dir=inout}
L 4 0 -100 0 -80 {}
T {VDDL} -6 -76 3 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=SUBRST dir=in}
L 4 -140 40 -120 40 {}
T {SUBRST} -116 34 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=P[11:0] dir=in}
L 4 -140 -40 -120 -40 {}
T {P[11:0]} -116 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=N[11:0] dir=in}
L 4 -140 0 -120 0 {}
T {N[11:0]} -116 -6 0 0 0.2 0.2 {}
