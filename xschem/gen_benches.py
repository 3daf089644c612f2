"""Comparator testbench generator"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(ROOT / "src"))
from gen_comparator import DEVICES, symbol  # noqa: E402
from jelsa.rtlparams import read_parameters  # noqa: E402

MODELS = ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"

VCM = 1.25

SUPPLIES = f""".param vdd=3.3 vddl=1.8 vcm={VCM}
VA VDDA 0 {{vdd}}
VL VDDL 0 {{vddl}}
IB IBIAS 0 10u
CP OUTP 0 10f
CN OUTN 0 10f"""

NOISE = SUPPLIES + """
{replicas}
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
let angle = pi*frequency*{ts}
let passed = integ((sin(angle)/angle)^2*onoise_spectrum^2/inoise_spectrum^2)
setplot noise2
let noise_uv = 1e6*onoise_total/noise1.preamp_gain
print noise_uv

* Size the static case's input source so that the preamplifier passes the .noise figure
let static_source_uv = 1e6*onoise_total/sqrt(2*{ts}*noise1.passed[length(noise1.passed) - 1])
print static_source_uv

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
{latch_noise}
.endc"""



def control_timing(path):
    """Phase lengths of the SAR control in ns: sampling, LSB reset, evaluate, settle and output."""
    parameters, clock = read_parameters(path)
    return tuple(round(parameters[f"{name}_CYCLES"] * 1e3 / clock, 6)
                 for name in ("SAMPLE", "RESET", "EVALUATE", "SETTLE", "OUTPUT"))


# Operating timing of the SAR control, in ns
SAMPLE_HIGH, RESET, HIGH, LOW, OUTPUT = (int(value) if value == int(value) else value
                                         for value in control_timing(ROOT / "sizing" / "dac.json"))
EDGE, INPUT_DELAY = 0.1, 1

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


def both_searches():
    """Control lines that search the trip point after high, then after low from it."""
    return f"""let ramp = vector({TEST_READ - TEST_FIRST + 1})
let linear = {LATCH_LINEAR_V}
let gap_least = {0.45 * SEARCH_WIDTH_MV:g}
let half = 0
let failed = 0
let trip_h = 0
let trip_l = 0
{search("h", "high", "+", 0, BRACKET_MV, 2)}
if failed eq 0
{search("l", "low", "-", "trip_h", f"{0.45 * SEARCH_WIDTH_MV:g}", 0)}
end"""


TDEC = SUPPLIES + f"""
.option klu trtol=1
.param {' '.join(f'in{slot}=0' for slot in range(len(RISES)))}
VC CLKC 0 {pulses(RISES, HIGH, "{vddl}")}
VS SAMPLE 0 {pulses(SAMPLES, SAMPLE_HIGH, "{vddl}")}
VP INP 0 {input_pwl("+")}
VM INN 0 {input_pwl("-")}
.control
set num_threads=1
{both_searches()}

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

# The static noise case runs at the operating timing: a noise-free input alternating between two DC levels a window
# at a time, LEVEL_SIGMAS .noise sigmas either side of the trip point found with the sources off, and DECISIONS
# decisions in all. Every noise source is a trrandom sequence held for NOISE_STEP_NS and offset from the clock grid by
# NOISE_DELAY_NS, because coincident breakpoints stop the transient. The noise bench sizes the sources, and
# jelsa.noisebench passes them on as parameters: the input source so that the preamplifier passes the .noise figure
# (the density 2 sigma^2 Ts sinc^2(pi f Ts) weighted by the .noise gain shape), and a drain current source for each
# latch device from the kit's noise of a replica at the latch's bias where LEB falls through a quarter of VDDA. A held
# source is almost constant over the latch's short integration window, so its sigma is set for the window's variance,
# S/(2 T) = sigma^2 (1 - T/(3 Ts)) for T under Ts, T being the time from that instant to LP reaching half VDDA.
# At STATIC_RELTOL a run of 260 decisions at tt decided as one at 1e-4 but for 2, with the same noise sequence.
DECISIONS, LEVEL_SIGMAS = 300, 1.57
NOISE_STEP_NS, NOISE_DELAY_NS, LATCH_NOISE_HZ = 0.6013, 0.0271, 1e9
STATIC_RELTOL, STATIC_STEP_NS = 1e-3, 0.1
STATIC_END = RESET + DECISIONS * (HIGH + LOW) - LOW + 1
LATCH_DEVICES = ("MPL1", "MPL2", "MPL3", "MPL4", "MNL3", "MNL4")
BIAS_NETS = ("lt", "lp", "lq", "lx", "ly", "pop", "pon")


def device_sizes(path=ROOT / "sizing" / "comparator.json"):
    return json.loads(Path(path).read_text())["devices"]


def replica(name):
    """A latch device's copy at bench level, each terminal held at the bias, its drain current read through H."""
    _, group, drain, gate, source, body = next(entry for entry in DEVICES if entry[0] == name)
    device = device_sizes()[group]
    width, length, fingers = device["W"], device["L"], device["nf"]
    finger = width / fingers

    def area(count):
        return f"{count * finger * 0.29:.6g}"

    def perimeter(count):
        return f"{2 * count * (finger + 0.29):.6g}"

    def bias(net):
        return {"VDDA": "{vdd}", "VSSA": "0"}.get(net, "{b_" + net.lower() + "}")

    key = name.lower()
    return "\n".join([
        f"XR{key} RD{key} RG{key} RS{key} RB{key} sky130_fd_pr__{device['model']} L={length} W={width} nf={fingers} "
        f"ad={area((fingers + 1) // 2)} as={area((fingers + 2) // 2)} pd={perimeter((fingers + 1) // 2)} "
        f"ps={perimeter((fingers + 2) // 2)} nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} sa=0 sb=0 sd=0 mult=1 m=1",
        f"VRD{key} RD{key} RE{key} 0",
        f"VRE{key} RE{key} 0 {bias(drain)}",
        f"VRG{key} RG{key} 0 dc {bias(gate)} ac 1",
        f"VRS{key} RS{key} 0 {bias(source)}",
        f"VRB{key} RB{key} 0 {bias(body)}",
        f"HR{key} RN{key} 0 VRD{key} 1"])


def latch_source(name):
    """A latch device's drain noise: a unit trrandom voltage into a G source, because ngspice holds the first value
    of a trrandom current source for the whole run."""
    _, _, drain, _, source, _ = next(entry for entry in DEVICES if entry[0] == name)
    ends = [f"xdut.{net.lower()}" if net != "VSSA" else "0" for net in (source, drain)]
    key = name.lower()
    return (f"VN{key} NZ{key} 0 dc 0 trrandom(2 {{ts}} {NOISE_DELAY_NS}n 1 0)\n"
            f"GN{key} {ends[0]} {ends[1]} NZ{key} 0 {{noise*latch*nl_{key}}}")


def latch_sizing(name):
    key = name.lower()
    return f"""noise v(rn{key}) vrg{key} lin 1 {LATCH_NOISE_HZ:g} {LATCH_NOISE_HZ:g}
let density = mean(onoise_spectrum)
let current = density/sqrt(2*$latch_window_s*(1 - $latch_window_s/(3*{NOISE_STEP_NS}e-9)))
let static_latch_{key}_pa = 1e12*density
let static_latch_{key}_na = 1e9*current
print static_latch_{key}_pa static_latch_{key}_na
destroy all"""


LATCH_NOISE = f"""
* Read the latch bias where LEB falls through a quarter of VDDA, and the integration window up to LP at half VDDA
let quarter = v(vdda)[0]/4
let middle = v(vdda)[0]/2
meas tran bias_time when v(xdut.leb)=$&quarter fall=1
meas tran integrated_time when v(xdut.lp)=$&middle rise=1
let window = integrated_time - bias_time
let static_latch_window_ns = 1e9*window
print static_latch_window_ns
if window le 0 or window ge {NOISE_STEP_NS}e-9
  echo Error: the latch window lies outside 0 to {NOISE_STEP_NS} ns
end
set latch_window_s = $&window
{chr(10).join(f"meas tran bias_{net} find v(xdut.{net}) at=bias_time" + chr(10) + f"alterparam b_{net} = $&bias_{net}" for net in BIAS_NETS)}

* Size each latch device's source from its replica's drain noise at that bias
alterparam rforce=1
reset
{chr(10).join(latch_sizing(name) for name in LATCH_DEVICES)}"""

NOISE = (NOISE.replace("{replicas}", "\n".join(replica(name) for name in LATCH_DEVICES) + f"\n.param ts={NOISE_STEP_NS}n "
                       + " ".join(f"b_{net}=0" for net in BIAS_NETS))
         .replace("{latch_noise}", LATCH_NOISE).replace("{ts}", f"{NOISE_STEP_NS}e-9"))

STATIC = SUPPLIES + f"""
.option klu trtol=1
.param rforce=1e12 noise=0 latch=1 sigma=0 ts={NOISE_STEP_NS}n na=0 low=0 high=0
.param {' '.join(f'nl_{name.lower()}=0' for name in LATCH_DEVICES)}
.csparam sigma_v = {{sigma}}
VC CLKC 0 pulse(0 {{vddl}} {RESET:g}n {EDGE:g}n {EDGE:g}n {HIGH - EDGE:g}n {HIGH + LOW:g}n)
VS SAMPLE 0 0
* The search alters VP and VM, the two levels alternate through VAP and VAN, and the noise enters through VZ
VP INS 0 pwl(0 {{vcm+low/2}} 1n {{vcm+low/2}})
VAP INA INS pulse(0 {{(high-low)/2}} {RESET + HIGH + INPUT_DELAY:g}n {EDGE:g}n {EDGE:g}n {HIGH + LOW - EDGE:g}n {2 * (HIGH + LOW):g}n)
VZ INP INA dc 0 trrandom(2 {{ts}} {NOISE_DELAY_NS}n {{noise*na}} 0)
VM INM 0 pwl(0 {{vcm-low/2}} 1n {{vcm-low/2}})
VAN INM INN pulse(0 {{(high-low)/2}} {RESET + HIGH + INPUT_DELAY:g}n {EDGE:g}n {EDGE:g}n {HIGH + LOW - EDGE:g}n {2 * (HIGH + LOW):g}n)
{chr(10).join(latch_source(name) for name in LATCH_DEVICES)}
.control
set num_threads=1

* Search the trip point with the sources off
{both_searches()}
if failed eq 0
  let static_trip_uv = 500*(trip_h + trip_l)
  print static_trip_uv

* Run the decisions with every source on, at the two levels about the trip point
  let low_v = 1e-6*static_trip_uv - {LEVEL_SIGMAS}*sigma_v
  let high_v = 1e-6*static_trip_uv + {LEVEL_SIGMAS}*sigma_v
  set low_s = $&low_v
  set high_s = $&high_v
  alterparam low = $low_s
  alterparam high = $high_s
  alterparam noise = 1
  reset
  option reltol={STATIC_RELTOL:g}
  tran {STATIC_STEP_NS}n {STATIC_END:g}n 0 {MAX_STEP_NS}n
  rusage time traniter
  let static_vdda = v(vdda)[0]
  let static_vddl = v(vddl)[0]
  let static_level_low_uv = 1e6*low_v
  let static_level_high_uv = 1e6*high_v
  let static_noise_uv = 1e6*sigma_v
  print static_vdda static_vddl static_level_low_uv static_level_high_uv static_noise_uv

* Write the waveforms for the fit
  let lx = v(xdut.lx)
  let ly = v(xdut.ly)
  let vin = v(ina) - v(inn)
  set wr_singlescale
  set wr_vecnames
  set numdgt=12
  wrdata static_wave.txt clkc outp outn lx ly vin
end
.endc"""

# The second simulation of the input source: the preamplifier held in its .noise state, its input driven by the
# trrandom source as the static case sizes it, and the output's variance over SOURCE_NS read back to the input
SOURCE_NS = 10000
SOURCE = SUPPLIES + f"""
.option trtol=1 reltol=1e-4
.param na=0
VC CLKC 0 {{vddl}}
VS SAMPLE 0 0
VN INN 0 {{vcm}}
VD INP INZ dc 0
VZ INZ INN dc 0 ac 1 trrandom(2 {NOISE_STEP_NS}n {NOISE_DELAY_NS}n {{na}} 0)
* Hold the latch in reset with the preamplifier released, as in the noise bench
VF LEBF 0 {{vdd}}
RF LEBF xdut.LEB 1
.control
set num_threads=1

* Size the source as the noise bench does
op
noise v(xdut.pop, xdut.pon) VZ dec 20 1k 100G 1
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let angle = pi*frequency*{NOISE_STEP_NS}e-9
let passed = integ((sin(angle)/angle)^2*onoise_spectrum^2/inoise_spectrum^2)
setplot noise2
let source_noise_uv = 1e6*onoise_total/noise1.gain
let source_uv = 1e6*onoise_total/sqrt(2*{NOISE_STEP_NS}e-9*noise1.passed[length(noise1.passed) - 1])
print source_noise_uv source_uv
set gain_s = $&noise1.gain
set noise_s = $&source_noise_uv
let source_v = 1e-6*source_uv
set source_s = $&source_v
destroy all

* Drive the held preamplifier with it and read the output's variance back to the input
alterparam na = $source_s
reset
tran {STATIC_STEP_NS}n {20 + SOURCE_NS}n 0 {MAX_STEP_NS}n
rusage time traniter
let swing = v(xdut.pop) - v(xdut.pon)
meas tran swing_rms rms swing from=20n to={20 + SOURCE_NS}n
meas tran swing_mean avg swing from=20n to={20 + SOURCE_NS}n
let delivered_uv = 1e6*sqrt(swing_rms^2 - swing_mean^2)/$gain_s
let delivered_ratio = delivered_uv/$noise_s
print delivered_uv delivered_ratio
.endc"""

BENCHES = {
    "tb_comparator_noise": NOISE,
    "tb_comparator_tdec": TDEC,
    "tb_comparator_sampling": SAMPLING,
    "tb_comparator_static": STATIC,
    "tb_comparator_source": SOURCE,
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
