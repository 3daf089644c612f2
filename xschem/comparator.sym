v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="xschem/gen_comparator.py writes this symbol; edit the generator, not this file"
}
B 4 -60 -20 60 100 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDDA dir=inout}
L 4 80 0 60 0 {}
T {VDDA} 56 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VSSA dir=inout}
L 4 80 20 60 20 {}
T {VSSA} 56 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VDDL dir=inout}
L 4 80 40 60 40 {}
T {VDDL} 56 34 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
L 4 -80 0 -60 0 {}
T {INP} -56 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
L 4 -80 20 -60 20 {}
T {INN} -56 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=inout}
L 4 -80 40 -60 40 {}
T {IBIAS} -56 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CLKC dir=in}
L 4 -80 60 -60 60 {}
T {CLKC} -56 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SAMPLE dir=in}
L 4 -80 80 -60 80 {}
T {SAMPLE} -56 74 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=OUTP dir=out}
L 4 80 60 60 60 {}
T {OUTP} 56 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=OUTN dir=out}
L 4 80 80 60 80 {}
T {OUTN} 56 74 0 1 0.2 0.2 {}
