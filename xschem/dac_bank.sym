v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="xschem/gen_dac.py writes this symbol; edit the generator, not this file"
}
P 4 5 -100 -1200 100 -1200 100 1200 -100 1200 -100 -1200 {}
T {@symname} -30 -25 0 0 0.25 0.25 {}
T {@name} -30 -8 0 0 0.25 0.25 {}
B 5 117.5 -1102.5 122.5 -1097.5 {name=TOP dir=inout}
L 4 120 -1100 100 -1100 {}
T {TOP} 96 -1106 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=S dir=inout}
L 4 120 100 100 100 {}
T {S} 96 94 0 1 0.2 0.2 {}
B 5 -122.5 -1102.5 -117.5 -1097.5 {name=B0 dir=in}
L 4 -120 -1100 -100 -1100 {}
T {B0} -96 -1106 0 0 0.2 0.2 {}
B 5 -122.5 -902.5 -117.5 -897.5 {name=B1 dir=in}
L 4 -120 -900 -100 -900 {}
T {B1} -96 -906 0 0 0.2 0.2 {}
B 5 -122.5 -702.5 -117.5 -697.5 {name=B2 dir=in}
L 4 -120 -700 -100 -700 {}
T {B2} -96 -706 0 0 0.2 0.2 {}
B 5 -122.5 -502.5 -117.5 -497.5 {name=B3 dir=in}
L 4 -120 -500 -100 -500 {}
T {B3} -96 -506 0 0 0.2 0.2 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=B4 dir=in}
L 4 -120 -300 -100 -300 {}
T {B4} -96 -306 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=B5 dir=in}
L 4 -120 -100 -100 -100 {}
T {B5} -96 -106 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=B6 dir=in}
L 4 -120 100 -100 100 {}
T {B6} -96 94 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=B7 dir=in}
L 4 -120 300 -100 300 {}
T {B7} -96 294 0 0 0.2 0.2 {}
B 5 -122.5 497.5 -117.5 502.5 {name=B8 dir=in}
L 4 -120 500 -100 500 {}
T {B8} -96 494 0 0 0.2 0.2 {}
B 5 -122.5 697.5 -117.5 702.5 {name=B9 dir=in}
L 4 -120 700 -100 700 {}
T {B9} -96 694 0 0 0.2 0.2 {}
B 5 -122.5 897.5 -117.5 902.5 {name=B10 dir=in}
L 4 -120 900 -100 900 {}
T {B10} -96 894 0 0 0.2 0.2 {}
B 5 -122.5 1097.5 -117.5 1102.5 {name=B11 dir=in}
L 4 -120 1100 -100 1100 {}
T {B11} -96 1094 0 0 0.2 0.2 {}
B 5 -42.5 1217.5 -37.5 1222.5 {name=SUBRST_H dir=in}
L 4 -40 1220 -40 1200 {}
T {SUBRST_H} -46 1196 3 0 0.2 0.2 {}
B 5 -2.5 1217.5 2.5 1222.5 {name=VCM dir=inout}
L 4 0 1220 0 1200 {}
T {VCM} -6 1196 3 0 0.2 0.2 {}
B 5 37.5 1217.5 42.5 1222.5 {name=VSSA dir=inout}
L 4 40 1220 40 1200 {}
T {VSSA} 34 1196 3 0 0.2 0.2 {}
