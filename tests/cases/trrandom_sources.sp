* trrandom in a current source and through a G source
.option seed=1
I1 0 a dc 0 trrandom(2 0.6013n 0.0271n 1 0)
Ra a 0 1
V2 u 0 dc 0 trrandom(2 0.6013n 0.0271n 1 0)
G2 0 b u 0 1
Rb b 0 1
V3 w 0 dc 0 trrandom(2 0.6013n 0.0271n 1 0)
G3 0 c w 0 1
Rc c 0 1

.control
tran 0.05n 3u 0 0.1n
meas tran rms_a rms v(a) from=1n to=3u
meas tran avg_a avg v(a) from=1n to=3u
meas tran rms_b rms v(b) from=1n to=3u
meas tran avg_b avg v(b) from=1n to=3u
let product = v(b)*v(c)
meas tran avg_bc avg product from=1n to=3u
.endc
.end
