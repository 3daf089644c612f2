* Sampling bench with plain capacitors in place of the comparator
.param vdd=3.3 vddl=1.8 vcm=1.25
.param cground=30f cdiff=0

* Supplies
* IBIAS and the output loads are left out, because their nodes float without the comparator.
VA VDDA 0 {vdd}
VL VDDL 0 {vddl}

* Sources of the sampling bench
.param span=1.1 ramp=2u sample_level={vddl}
VC CLKC 0 0
VS SAMPLE 0 {sample_level}
VCM CM 0 {vcm}
VP INP CM pwl(0 {-span/2} {ramp} {span/2})
VM CM INN pwl(0 {-span/2} {ramp} {span/2})

* Input capacitors
CGP INP 0 {cground}
CGN INN 0 {cground}
CD INP INN {cdiff}

.control
tran 2n 2u
let qp = integ(-i(vp))
let qn = integ(i(vm))
wrdata sampling_held.txt v(inp)-v(inn) qp-qn
alterparam sample_level=0
reset
tran 2n 2u
let qp = integ(-i(vp))
let qn = integ(i(vm))
wrdata sampling_on.txt v(inp)-v(inn) qp-qn
.endc
.end
