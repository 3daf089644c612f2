* trnoise density against an RC low-pass
V1 a 0 dc 0 trnoise(1 0.3013n 0 0)
R1 a b 1k
C1 b 0 10p
.control
tran 0.3013n 40u
meas tran rms_b rms v(b) from=1u to=40u
.endc
.end
