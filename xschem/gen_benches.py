"""Comparator testbench generator"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gen_comparator import symbol  # noqa: E402

MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"

VCM = 1.25

SUPPLIES = f""".param vdd=3.3 vddl=1.8 vcm={VCM}
VA VDDA 0 {{vdd}}
VL VDDL 0 {{vddl}}
IB IBIAS 0 10u
CP OUTP 0 10f
CN OUTN 0 10f"""

NOISE = SUPPLIES + """
.option reltol=1e-4 trtol=1
.param clk=1 rforce=1 step=0
VC CLKC 0 dc {vddl*clk} pwl(0 0 20n 0 20.1n {vddl})
VS SAMPLE 0 0
VN INN 0 {vcm}
VD INP INN dc 0 ac 1 pwl(0 0 30n 0 30.01n {step})
* Hold the latch in reset with the preamplifier released, the state between the clock edge and the latch start
VF LEBF 0 {vdd}
RF LEBF xdut.LEB {rforce}
.control
set num_threads=1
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

* Take the preamplifier time constant from the pole of its differential gain
ac dec 50 1k 100G
let gain = mag(v(xdut.pop) - v(xdut.pon))
let dc_gain = gain[0]
meas ac pole when gain=$&dc_gain/sqrt(2) fall=1
let tau_ns = 1e9/(2*pi*pole)
print tau_ns
set tau_s = $&tau_ns

* Check the time constant on the 63 % point of a step response, 10 ns after the short opens
alterparam step=1m
reset
tran 20p 60n 0 0.2n
let swing = v(xdut.pop) - v(xdut.pon)
let settled = swing[length(swing) - 1]
let level = swing[0] + 0.6321*(settled - swing[0])
meas tran crossing when swing=$&level cross=1
let tau_step_ns = 1e9*(crossing - 30.005n)
print tau_step_ns
alterparam step=0

* Gain while the output short is on
alterparam clk=0
reset
ac lin 1 1k 1k
let reset_gain = mean(mag(v(xdut.pop) - v(xdut.pon)))
print reset_gain

* Time the latch start from the release of the short, with the latch running
* The short is taken as open once CKB is down to a quarter of VDDA, and the latch as started once LEB is a quarter
* of VDDA below the supply, where the latch tail begins to conduct, so that both ends shorten the delay.
alterparam clk=1
alterparam rforce=1e12
reset
tran 20p 40n 0 0.2n
let opened = 0.25*v(vdda)[0]
let enabled = 0.75*v(vdda)[0]
meas tran release when v(xdut.ckb)=$&opened fall=1
meas tran start when v(xdut.leb)=$&enabled fall=1
let latch_delay_ns = 1e9*(start - release)
let latch_start_tau = latch_delay_ns/$tau_s
print latch_delay_ns latch_start_tau
.endc"""

# Operating timing of the SAR control at 200 MHz, in ns
SAMPLE_HIGH, RESET, HIGH, LOW, OUTPUT, EDGE, INPUT_DELAY = 50, 20, 20, 15, 25, 0.1, 1

# The timing run. S is saturating, d lies 1 mV past the trip point of the decision before it, so that d+ and d- each
# follow S+, S-, d+ and d-. The last d follows a sampling phase and lies 1 mV past the mean trip point. The run starts
# from the operating point in reset, with no sampling phase, because a sampling phase before each half, or two more
# saturating decisions before them, left both trip points unchanged at tt and ss_hot.
PLAN = ["S+", "d+", "S-", "d-", "d-", "d+", "d+", "d-", "S+", "d-", "S-", "d+", "sample", "d-"]

# The trip-point search runs the first two slots of the plan alone, a saturating decision and then the test. Both
# inputs are set by altering the PWL of VP and VM from a vector, which needs no reset and keeps every digit, where a DC
# source in series stopped the operating point of Magic's full rc netlist. The search after high starts from +-5 mV,
# the one after low from just under half the closing width either side of the trip point after high, and a side
# that does not decide as expected is widened tenfold. Once both sides are known, the next input lies a gap beyond
# the zero of LY - LX, interpolated between the bracket ends at the latest instant where both are under
# LATCH_LINEAR_V, on the far side from the bound that moved last. The gap is WIDE_GAP of the bracket down to
# NARROW_MV and just under half the closing width below it, held within the closing width of the bound that moved
# last, so that one more decision the other way closes the search. Where one bound moved twice in a row, the next
# input is the middle instead.
BRACKET_MV, SEARCH_WIDTH_MV, SEARCH_LIMIT = 5, 0.01, 16
WIDE_GAP, NARROW_MV, LATCH_LINEAR_V = 0.02, 2, 0.3

# Both runs take their steps from the local truncation error at trtol 1, with the step held under MAX_STEP_NS. At
# SEARCH_RELTOL the test decided every input of a 2 uV grid about the trip point as a fixed 25 ps step did (ff_cold,
# 3.6 V), where a fixed 0.1 ns step moved the trip point by 7 uV. The two ends at +-5 mV only check the bracket
# and run at ENDS_RELTOL. At TIMING_RELTOL every edge of the timing run lay within 11 ps of a fixed 10 ps step (tt).
SEARCH_GRID_NS, TIMING_STEP_NS, MAX_STEP_NS = 0.1, 0.05, 0.5
SEARCH_RELTOL, ENDS_RELTOL, TIMING_RELTOL = 1e-4, 1e-3, 3e-4


def timeline():
    """SAMPLE and CLKC rising edges of the plan, and its end, in ns."""
    samples, rises, now = [], [], RESET
    for entry in PLAN:
        if entry == "sample":
            now += OUTPUT - LOW
            samples.append(now)
            now += SAMPLE_HIGH + RESET
        else:
            rises.append(now)
            now += HIGH + LOW
    return samples, rises, now


def pulses(starts, width, level):
    points = ["0 0"]
    for start in starts:
        points.append(f"{start}n 0 {start + EDGE:g}n {level} {start + width:g}n {level} {start + width + EDGE:g}n 0")
    return f"pwl({' '.join(points)})"


def input_pwl(side):
    """Each slot's differential input, stepped 1 ns after the CLKC edge that ends the slot before."""
    def level(slot):
        return f"{{vcm{side}in{slot}/2}}"

    points = [f"0 {level(0)}"]
    for slot, rise in enumerate(RISES[:-1], 1):
        start = rise + HIGH + INPUT_DELAY
        points.append(f"{start}n {level(slot - 1)} {start + EDGE:g}n {level(slot)}")
    return f"pwl({' '.join(points)})"


def plan_inputs():
    """The differential input of each decision, as alterparam values."""
    values, history = [], None
    for entry in PLAN:
        if entry == "sample":
            history = "m"
            continue
        kind, sign = entry
        if kind == "S":
            values.append("1" if sign == "+" else "-1")
        else:
            values.append(f"$&{'plus' if sign == '+' else 'minus'}_{history}")
        history = "h" if sign == "+" else "l"
    return values


def alterparams(values, indent=""):
    return "\n".join(f"{indent}alterparam in{slot}={value}" for slot, value in values)


SAMPLES, RISES, END = timeline()
SEARCH_END = RISES[1] + HIGH
TEST_FIRST, TEST_READ = round(RISES[1] / SEARCH_GRID_NS), round((RISES[1] + HIGH - EDGE) / SEARCH_GRID_NS)
SATURATING_READ = round((RISES[0] + HIGH - EDGE) / SEARCH_GRID_NS)


def search(key, name, sign, centre, reach, coarse):
    """Control lines of one history's search: a saturating decision of that sign, then the test, until it closes.
    The first coarse inputs run at ENDS_RELTOL."""
    change = RISES[0] + HIGH + INPUT_DELAY
    return f"""
* Search the trip point after {name}, from {centre} with the ends {reach} mV either side
let wave_p = vector(6)
let wave_n = vector(6)
let wave_p[2] = {change:g}e-9
let wave_p[4] = {change + EDGE:g}e-9
let wave_p[1] = {VCM} {sign} 0.5
let wave_p[3] = wave_p[1]
let wave_n[2] = wave_p[2]
let wave_n[4] = wave_p[4]
let wave_n[1] = {VCM} {"-" if sign == "+" else "+"} 0.5
let wave_n[3] = wave_n[1]
let centre = {centre}

* Start with both bounds unknown
let lo = -1e3
let hi = 1e3
let ylo = vector({TEST_READ - TEST_FIRST + 1})
let yhi = vector({TEST_READ - TEST_FIRST + 1})
let reach = {reach}
let moved = 0
let twice = 0
let open = 1
let step = 0
repeat {SEARCH_LIMIT}

* Choose the input: the two ends first, then widen a side that is missing, then close in
  option reltol={SEARCH_RELTOL:g}
  if step lt {coarse}
    option reltol={ENDS_RELTOL:g}
  end
  let probe = centre - reach
  if step eq 1
    let probe = centre + reach
  end
  if step ge 2 and hi gt 999
    let reach = 10*reach
    let probe = lo + reach
    if probe gt {BRACKET_MV}
      let probe = {BRACKET_MV}
    end
  end
  if step ge 2 and lo lt -999
    let reach = 10*reach
    let probe = hi - reach
    if probe lt -{BRACKET_MV}
      let probe = -{BRACKET_MV}
    end
  end
  if step ge 2 and hi lt 999 and lo gt -999
    let width = hi - lo
    let estimate = (lo + hi)/2
    let usable = (abs(ylo) le linear)*(abs(yhi) le linear)*(ylo lt 0)*(yhi gt 0)
    if vecmax(usable) gt 0
      let latest = vecmax(usable*ramp)
      let estimate = lo - width*ylo[latest]/(yhi[latest] - ylo[latest])
    end
    let gap = gap_least
    if width gt {NARROW_MV}
      let gap = width*{WIDE_GAP}
    end
    let probe = estimate - moved*gap
    let closing = lo + {0.95 * SEARCH_WIDTH_MV:g}
    if width le {NARROW_MV} and moved eq -1 and closing gt estimate
      let probe = (probe + closing - abs(probe - closing))/2
    end
    let closing = hi - {0.95 * SEARCH_WIDTH_MV:g}
    if width le {NARROW_MV} and moved eq 1 and closing lt estimate
      let probe = (probe + closing + abs(probe - closing))/2
    end
    if twice eq 1
      let probe = (lo + hi)/2
    end
    let margin = 0.05*(gap + width - abs(gap - width))/2
    if margin lt 2e-5
      let margin = 2e-5
    end
    let probe = (probe + lo + margin + abs(probe - lo - margin))/2
    let probe = (probe + hi - margin - abs(probe - hi + margin))/2
  end
  let probe = floor(probe*1e5 + 0.5)/1e5

* Apply it and run the saturating decision and the test
  let wave_p[5] = {VCM} + probe/2000
  let wave_n[5] = {VCM} - probe/2000
  alter @vp[pwl] = wave_p
  alter @vm[pwl] = wave_n
  tran {SEARCH_GRID_NS}n {SEARCH_END:g}n 0 {MAX_STEP_NS}n
  let half = v(vddl)[0]/2
  linearize v(outp) v(outn) v(xdut.lx) v(xdut.ly)
  let outp_read = v(outp)[{TEST_READ}]
  let outn_read = v(outn)[{TEST_READ}]
  let decided = outp_read gt half
  let saturated = v(outp)[{SATURATING_READ}] gt half
  let difference = v(xdut.ly)[{TEST_FIRST},{TEST_READ}] - v(xdut.lx)[{TEST_FIRST},{TEST_READ}]
  echo tdec_search {name} $&step $&probe $&decided $&outp_read $&outn_read
  if saturated ne {1 if sign == "+" else 0}
    echo Error: tdec search step $&step gave a wrong saturating decision before the test after {name}
    let failed = 1
  end

* Move the bound that the decision gives
  if decided eq 1
    let hi = probe
    let yhi = difference
    let twice = moved eq 1
    let moved = 1
  else
    let lo = probe
    let ylo = difference
    let twice = moved eq -1
    let moved = -1
  end
  destroy all
  let step = step + 1
  if hi - lo le {SEARCH_WIDTH_MV * 1.0001:g}
    let open = 0
  end
  if failed eq 1 or open eq 0
    break
  end
end
if open eq 1 and failed eq 0
  echo Error: tdec search: the bracket after {name} is still open after $&step steps
  let failed = 1
end
let trip_{key} = (lo + hi)/2"""


TDEC = SUPPLIES + f"""
.option klu trtol=1
.param {' '.join(f'in{slot}=0' for slot in range(len(RISES)))}
VC CLKC 0 {pulses(RISES, HIGH, "{vddl}")}
VS SAMPLE 0 {pulses(SAMPLES, SAMPLE_HIGH, "{vddl}")}
VP INP 0 {input_pwl("+")}
VM INN 0 {input_pwl("-")}
.control
set num_threads=1
let ramp = vector({TEST_READ - TEST_FIRST + 1})
let linear = {LATCH_LINEAR_V}
let gap_least = {0.45 * SEARCH_WIDTH_MV:g}
let half = 0
let failed = 0
let trip_h = 0
let trip_l = 0
{search("h", "high", "+", 0, BRACKET_MV, 2)}
if failed eq 0
{search("l", "low", "-", "trip_h", f"{0.45 * SEARCH_WIDTH_MV:g}", 0)}
end

* Print the trip points once both searches closed
if failed eq 0
  let trip_high_mv = trip_h
  let trip_low_mv = trip_l
  let trip_mv = (trip_high_mv + trip_low_mv)/2
  let memory_mv = floor(1e6*(trip_high_mv - trip_low_mv) + 0.5)/1e6
  print trip_high_mv trip_low_mv trip_mv memory_mv

* Run the timed decisions 1 mV past the trip point of their history
  let plus_h = (trip_high_mv + 1)/1000
  let minus_h = (trip_high_mv - 1)/1000
  let plus_l = (trip_low_mv + 1)/1000
  let minus_l = (trip_low_mv - 1)/1000
  let plus_m = (trip_mv + 1)/1000
  let minus_m = (trip_mv - 1)/1000
  echo tdec_plan {' '.join(PLAN)}
{alterparams(enumerate(plan_inputs()), "  ")}
  reset
  option reltol={TIMING_RELTOL:g}
  tran {TIMING_STEP_NS}n {END:g}n 0 {MAX_STEP_NS}n
  rusage time traniter
  let vdda_level = v(vdda)[0]
  let vddl_level = v(vddl)[0]
  echo tdec_supplies $&vdda_level $&vddl_level

* Write the waveforms for the post script
  let lx = v(xdut.lx)
  let ly = v(xdut.ly)
  let vin = v(inp) - v(inn)
  let ck_h = v(xdut.ck_h)
  let smp_h = v(xdut.smp_h)
  set wr_singlescale
  set wr_vecnames
  wrdata tdec_wave.txt clkc outp outn lx ly vin ck_h smp_h sample
end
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
