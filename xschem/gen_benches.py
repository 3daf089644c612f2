"""Comparator testbench generator"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gen_comparator import symbol  # noqa: E402

MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"

SUPPLIES = """.param vdd=3.3 vddl=1.8 vcm=1.25
VA VDDA 0 {vdd}
VL VDDL 0 {vddl}
IB IBIAS 0 10u
CP OUTP 0 10f
CN OUTN 0 10f"""

NOISE = SUPPLIES + """
VC CLKC 0 {vddl}
VS SAMPLE 0 0
VN INN 0 {vcm}
VD INP INN dc 0 ac 1
* Hold the latch in reset with the preamplifier released, the state between the clock edge and the latch start
VF LEBF 0 {vdd}
RF LEBF xdut.LEB 1
.control
op
* Show that the forced enable took hold: the latch outputs must sit at their reset level
let latch_reset_v = max(v(xdut.lx), v(xdut.ly))
print latch_reset_v
noise v(xdut.pop, xdut.pon) VD dec 20 1k 100G 1
setplot noise1
let preamp_gain = onoise_spectrum[0]/inoise_spectrum[0]
print preamp_gain
setplot noise2
let noise_uv = 1e6*onoise_total/noise1.preamp_gain
print noise_uv
.endc"""

# Find the trip point on a slow ramp, then time two decisions 1 mV past it. The first comes after a 50 ns sampling
# phase and the 20 ns reset, the second 15 ns after a saturating decision of the other sign.
# The ramp's first rise is looked for after two decisions, so that the power-up state of the SR latch is not taken
# for one, and a trip point outside the ramp leaves first_high failed.
TDEC = SUPPLIES + """
.option klu
.param overdrive=1m hold=1 span=5m steps=64 period=35n trip=0 ramping=1 pattern=0
VC CLKC 0 pwl(0 0 10n 0 10.1n {vddl} 30n {vddl} 30.1n 0 105n 0 105.1n {vddl} 125n {vddl} 125.1n 0 140n 0 140.1n {vddl} 160n {vddl} 160.1n 0 175n 0 175.1n {vddl} 195n {vddl} 195.1n 0 r=0)
VS SAMPLE 0 pwl(0 {vddl} 5n {vddl} 5.1n 0 35n 0 35.1n {vddl*pattern} 85n {vddl*pattern} 85.1n 0)
VN INN 0 {vcm}
VR INP MID pwl(0 {-span*ramping} {steps*period} {span*ramping})
VD MID INN pwl(0 {pattern*(trip-hold)} 32n {pattern*(trip-hold)} 32.1n {pattern*(trip+overdrive)} 127n {pattern*(trip+overdrive)} 127.1n {pattern*(trip+hold)} 162n {pattern*(trip+hold)} 162.1n {pattern*(trip-overdrive)})
.control
alterparam trip=0
alterparam ramping=1
alterparam pattern=0
reset
tran 0.1n 2.24u
let half = v(vddl)[0]/2
meas tran first_high when v(outp)=$&half td=45n rise=1
let step = floor((first_high - 10n)/35n)
* The decision of step k sees the ramp about 4 ns after its clock edge
let trip_v = -5m + 10m*(step - 0.39)/64
let trip_mv = 1e3*trip_v
print trip_mv
alterparam trip=$&trip_v
alterparam ramping=0
alterparam pattern=1
reset
tran 20p 200n
let half = v(vddl)[0]/2
meas tran tdec_rise trig v(clkc) val=$&half rise=2 targ v(outp) val=$&half td=104n rise=1
meas tran tdec_fall trig v(clkc) val=$&half rise=4 targ v(outn) val=$&half td=174n rise=1
let tdec_rise_ns = 1e9*tdec_rise
let tdec_fall_ns = 1e9*tdec_fall
let tdec_ns = (tdec_rise_ns + tdec_fall_ns + abs(tdec_rise_ns - tdec_fall_ns))/2
print tdec_rise_ns tdec_fall_ns tdec_ns
.endc"""

# A slow differential ramp while SAMPLE is high, then the same with the preamplifier on
SAMPLING = SUPPLIES + """
.param span=1.1 ramp=2u sample_level={vddl}
VC CLKC 0 0
VS SAMPLE 0 {sample_level}
VCM CM 0 {vcm}
VP INP CM pwl(0 {-span/2} {ramp} {span/2})
VM CM INN pwl(0 {-span/2} {ramp} {span/2})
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
.endc"""

# The static noise case: four copies of the comparator at DC levels a fraction of the .noise figure either side of the
# trip point, each with its own trnoise source sized from that figure, and 400 decisions each at a 12 ns bit period.
# That period holds only where a decision takes under 8 ns, as at tt; the ramp's trip point is wrong where it does not.
# The trnoise step is kept off the clock grid, because coincident breakpoints stop the transient.
STATIC = SUPPLIES + """
.param rforce=1 na=0 nt=0.3013n period=12n thigh=8n trip=0 sigma=200u ramping=1 span=5m steps=64
VC CLKC 0 dc {vddl} pulse(0 {vddl} {period-thigh} 0.1n 0.1n {thigh-0.1n} {period})
VS SAMPLE 0 0
VN INN 0 {vcm}
VF LEBF 0 {vdd}
RF LEBF xdut.LEB {rforce}
VR RAMP 0 dc 0 pwl(0 {-span*ramping} {steps*period} {span*ramping})
VD INP N0 dc {trip-1.5*sigma*(1-ramping)} ac 1
VN0 N0 RAMPN dc 0 trnoise({na} {nt} 0 0)
VD1 INP1 N1 dc {trip-0.5*sigma*(1-ramping)}
VN1 N1 RAMPN dc 0 trnoise({na} {nt} 0 0)
VD2 INP2 N2 dc {trip+0.5*sigma*(1-ramping)}
VN2 N2 RAMPN dc 0 trnoise({na} {nt} 0 0)
VD3 INP3 N3 dc {trip+1.5*sigma*(1-ramping)}
VN3 N3 RAMPN dc 0 trnoise({na} {nt} 0 0)
ER RAMPN INN RAMP 0 1
XDUT1 VDDA 0 VDDL INP1 INN IBIAS1 CLKC SAMPLE OUTP1 OUTN1 comparator
XDUT2 VDDA 0 VDDL INP2 INN IBIAS2 CLKC SAMPLE OUTP2 OUTN2 comparator
XDUT3 VDDA 0 VDDL INP3 INN IBIAS3 CLKC SAMPLE OUTP3 OUTN3 comparator
IB1 IBIAS1 0 10u
IB2 IBIAS2 0 10u
IB3 IBIAS3 0 10u
CP1 OUTP1 0 10f
CP2 OUTP2 0 10f
CP3 OUTP3 0 10f
.control
op
noise v(xdut.pop, xdut.pon) VD dec 20 1k 100G 1
setplot noise1
let gain2 = onoise_spectrum[0]^2/inoise_spectrum[0]^2
let shape = onoise_spectrum^2/inoise_spectrum^2
let enbw = integ(shape)/gain2
setplot noise2
let noise_uv = 1e6*onoise_total/sqrt(noise1.gain2)
print noise_uv
* Size the trnoise density so that the preamplifier passes the .noise figure
let sigma_v = 1e-6*noise_uv
let na_v = sigma_v/sqrt(2*0.3013n*noise1.enbw[length(noise1.enbw)-1])
set sigma_s = $&sigma_v
set na_s = $&na_v
* Find the trip point on a slow ramp with the latch running
alterparam rforce=1e12
reset
tran 0.1n 0.768u
let half = v(vddl)[0]/2
meas tran first_high when v(outp)=$&half td=30n rise=1
let step = floor((first_high - 4n)/12n)
let trip_v = -5m + 10m*(step - 0.33)/64
let trip_mv = 1e3*trip_v
print trip_mv
set trip_s = $&trip_v
alterparam trip=$trip_s
alterparam sigma=$sigma_s
alterparam na=$na_s
alterparam ramping=0
reset
tran 12n 4.8117u 11.7n 0.3013n
let half = v(vddl)[0]/2
set half_s = $&half
linearize v(outp) v(outp1) v(outp2) v(outp3)
let static_level0 = $trip_s - 1.5*$sigma_s
let static_level1 = $trip_s - 0.5*$sigma_s
let static_level2 = $trip_s + 0.5*$sigma_s
let static_level3 = $trip_s + 1.5*$sigma_s
let static_decisions0 = length(v(outp))
let static_decisions1 = length(v(outp1))
let static_decisions2 = length(v(outp2))
let static_decisions3 = length(v(outp3))
let static_ones0 = mean(v(outp) gt $half_s)*static_decisions0
let static_ones1 = mean(v(outp1) gt $half_s)*static_decisions1
let static_ones2 = mean(v(outp2) gt $half_s)*static_decisions2
let static_ones3 = mean(v(outp3) gt $half_s)*static_decisions3
print static_level0 static_ones0 static_decisions0
print static_level1 static_ones1 static_decisions1
print static_level2 static_ones2 static_decisions2
print static_level3 static_ones3 static_decisions3
.endc"""

BENCHES = {
    "tb_comparator_noise": NOISE,
    "tb_comparator_tdec": TDEC,
    "tb_comparator_sampling": SAMPLING,
    "tb_comparator_static": STATIC,
}


def schematic(text):
    lines, slots = symbol()
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Generated by xschem/gen_benches.py; edit the generator, not this file} -200 -200 0 0 0.4 0.4 {}",
           "C {comparator.sym} 0 0 0 0 {name=xdut}"]
    for (net, kind), (side, index) in slots.items():
        x, y = (-80 if side == "left" else 80), index * 20
        # Mark the bench nets as top-level pins, since their sources sit in the code block
        kind = "lab_pin" if net == "VSSA" else "ipin"
        label = "0" if net == "VSSA" else net
        out.append(f"C {{{kind}.sym}} {x} {y} 0 {0 if side == 'left' else 1} {{name=l{net} sig_type=std_logic lab={label}}}")
    body = "\n".join([MODELS, text]).replace("\\", "\\\\").replace('"', '\\"').replace("{", "\\{").replace("}", "\\}")
    out.append(f'C {{devices/code_shown.sym}} -200 200 0 0 {{name=bench only_toplevel=false value="{body}"}}')
    return "\n".join(out) + "\n"


def main(folder):
    for name, text in BENCHES.items():
        (Path(folder) / f"{name}.sch").write_text(schematic(text))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
