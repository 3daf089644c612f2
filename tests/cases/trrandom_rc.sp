* trrandom through an RC low-pass
.option seed=1
V1 a 0 dc 0 trrandom(2 0.6013n 0 1 0)
R1 a b 1k
C1 b 0 1p

.control
* Keep the step at 0.05n, because a 0.2n step raises the rms by 0.5 %
tran 0.05n 3.2u
* Measure from 20 ns on, a span that gives the variance a 3 % statistical error
meas tran rms_b rms v(b) from=20n to=3.2u
meas tran avg_b avg v(b) from=20n to=3.2u
.endc
.end
