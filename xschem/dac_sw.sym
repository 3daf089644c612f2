v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname bit=@bit"
template="name=x1 bit=0"
generator="xschem/gen_dac.py writes this symbol; edit the generator, not this file"
}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
T {@symname} -30 -25 0 0 0.25 0.25 {}
T {@name} -30 -8 0 0 0.25 0.25 {}
T {bit=@bit} -30 9 0 0 0.25 0.25 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=UP dir=in}
L 4 -100 -20 -80 -20 {}
T {UP} -76 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DN dir=in}
L 4 -100 20 -80 20 {}
T {DN} -76 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=B dir=out}
L 4 100 0 80 0 {}
T {B} 76 -6 0 1 0.2 0.2 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VREFP dir=inout}
L 4 -40 -60 -40 -40 {}
T {VREFP} -46 -36 3 1 0.2 0.2 {}
B 5 -42.5 57.5 -37.5 62.5 {name=VREFN dir=inout}
L 4 -40 60 -40 40 {}
T {VREFN} -46 36 3 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VCM dir=inout}
L 4 0 60 0 40 {}
T {VCM} -6 36 3 0 0.2 0.2 {}
B 5 37.5 -62.5 42.5 -57.5 {name=VDDA dir=inout}
L 4 40 -60 40 -40 {}
T {VDDA} 34 -36 3 1 0.2 0.2 {}
B 5 37.5 57.5 42.5 62.5 {name=VSSA dir=inout}
L 4 40 60 40 40 {}
T {VSSA} 34 36 3 0 0.2 0.2 {}
