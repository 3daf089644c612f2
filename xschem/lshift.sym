v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="xschem/gen_dac.py writes this symbol; edit the generator, not this file"
}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
T {@symname} -30 -25 0 0 0.25 0.25 {}
T {@name} -30 -8 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 4 -80 0 -60 0 {}
T {IN} -56 -6 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
L 4 80 -20 60 -20 {}
T {OUT} 56 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=OUTB dir=out}
L 4 80 20 60 20 {}
T {OUTB} 56 14 0 1 0.2 0.2 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VDDA dir=inout}
L 4 20 -60 20 -40 {}
T {VDDA} 14 -36 3 1 0.2 0.2 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDDL dir=inout}
L 4 -20 -60 -20 -40 {}
T {VDDL} -26 -36 3 1 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSSA dir=inout}
L 4 0 60 0 40 {}
T {VSSA} -6 36 3 0 0.2 0.2 {}
