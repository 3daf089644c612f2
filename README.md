# jelsa-sizer

jelsa-sizer sizes, draws and signs off two blocks of a radiation-sensor readout chip on SKY130 with the 3.3 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1, with nfet_01v8 only inside level shifters). The chip runs from 3.0 V to 3.6 V and from -40 °C to 125 °C. The first block is the analog core of an oversampled 12-bit SAR ADC with first-order error-feedback mismatch error shaping (EF MES) at 2 MS/s and OSR 16, laid out whole in Magic. The second is the charge-sensitive amplifier (CSA) and CR-RC2 shaper that feed the ADC, sized and simulated at schematic level. The project is the Python package `jelsa` together with the design sources that it sizes.

## Status

The comparator cell is drawn, passes DRC, LVS and extraction, and meets its noise, static noise, decision-time, memory, latch-start and sampling-charge rows at every corner on its reduced netlist with wire resistance. Nothing is signed off yet: the verdict is SIGNOFF OPEN, and one comparator row (pair_input_cap) is unmet and listed. The cell contains the CLKC and SAMPLE level shifters, the preamplifier, the latch with a delay starved from IBIAS, the two inverters that buffer each latch output, the NOR SR latch, the output stage and the guard rings. `jelsa tables` builds the gm/ID tables that the sizing commands will read. `jelsa size dac` sizes the split-capacitor DAC into sizing/dac.json, `jelsa model` runs the behavioural SAR ADC with EF MES on that sizing, and the SAR and EF control in Verilog passes its Icarus testbench against the model's codes. The DAC is drawn as an xschem hierarchy and meets its settling, settle-slot and shifter rows on the schematic (see DAC settling bench), while its layout, the rest of the analog core, the CSA and the commands `jelsa size comparator`, `jelsa size csa` and `jelsa check` are not built yet. signoff/pending lists every open item, and doc/design_review.rst gives the test that covers each design-review finding.

## Comparator figures

These are the worst figures over the nine corners (and VDDA 3.0 V and 3.6 V where the row asks for both) on the reduced rc netlist (see Comparator extraction), from the `signoff run signoff/adc_core.toml` of `.ci/run` on a clean clone of commit 2e59d33 with an empty HOME. Every comparator row is met but pair_input_cap, which stays on the pending list, and the four faults are caught. The two prediction errors compare the run with the predictions that `python3 -m jelsa.firstcut` wrote at commit 517fc82.

| row | worst | limit | where |
| --- | --- | --- | --- |
| noise (.noise, latch held in reset) | 164.6 uV (0.16 LSB) | 350 uV | ff_hot, 3.0 V |
| noise_static, decision sigma of the static case over the .noise figure | 0.894 to 1.028 (standard error 0.067 to 0.076) | 0.8 to 1.25 | ss_cold and sf_cold |
| decision_sigma (own row), fitted decision sigma | 163.0 uV | 350 uV | ff_hot |
| decision_time, 1 mV past the trip point of each history | 11.94 ns | 15 ns | ss_hot, 3.0 V |
| decision_memory (own row), trip after high minus trip after low | 0 mV, resolved to 0.01 mV | within 0.1 mV | every point |
| latch_start (own row), latch delay over the preamplifier time constant | 3.19 | at least 2.5 | sf_hot, 3.0 V |
| reset_gain (own row), gain while the output short is on | 0.130 | 0.2 | fs_hot, 3.0 V |
| noise_prediction, against the first cut with its wire-load estimate | 3.1 % | 25 % | ss_hot |
| decision_time_prediction, against the same | 13.3 % | 25 % | ff_cold |
| sampling_charge (own row) | 0.38 fC | 0.5 fC | fs_hot |
| pair_input_cap (own row), capacitance one input sees | 52.2 fF, unmet | 34 fF | ff_cold, SAMPLE high |
| area of the cell (lvs) | 3,858 um2 | | |

The trip point (stretch row trip_point) lies between -1.32 mV and -0.32 mV. The CLKC and SAMPLE level shifters are slowest at sf_cold 3.6 V (1.08 ns and 2.17 ns). At fs 3.6 V, the shifter's worst case in this kit, they take 0.81 ns and 1.67 ns (fs_hot).

## Setting up

PDK_ROOT must point at the folder that holds sky130A, because the Makefile reads the kit's Magic rc file from it. Then run:

```
make
make test
```

`make` builds the main flow with its defaults. It first makes a Python environment under build/venv with the package and its test extra (numpy, pytest and klayout from PyPI), so that the command is `build/venv/bin/jelsa` (or `jelsa` once you activate the environment). It then builds the gm/ID tables (or loads them from the cache), writes the netlists from the xschem schematics into build/xschem, draws the Magic layout into build/gds and extracts and reduces the comparator with wire resistance (see Comparator extraction). `make test` builds the same targets first, then runs pytest, the Icarus testbench of the control (`make test-rtl`), the project's guard-ring check on the comparator GDS, the shaping check of the model on fixture weights (`make check-shaping`) and `signoff run` on both configurations (signoff/adc_core.toml and signoff/csa.toml).

## Comparator extraction

signoff simulates the comparator on build/extracted/comparator_rc.spice, a reduced netlist with wire resistance, which `make` builds from build/gds/comparator.gds in four steps:

1. `signoff extract` writes Magic's netlist with capacitance only into build/extracted/comparator.spice.
2. layout/extract_rc.tcl extracts the GDS again with the same settings and with wire resistance on every net but VSSA, VDDA and VDDL, into build/extracted/comparator_rc/comparator.spice.
3. `python -m jelsa.rcnetlist` keeps the devices and resistors of the second netlist, drops its capacitors and places each capacitor of the first between the main pieces of its two nets. This is the full rc netlist, build/extracted/comparator_rc_full.spice.
4. `python -m jelsa.rcreduce` merges the fingers of each device and removes the resistor nodes that carry no device terminal, capacitor or port, into build/extracted/comparator_rc.spice.

The capacitors come from the first netlist because Magic's resistance extraction counts coupling capacitance twice. A net keeps its schematic name on its main piece, which is Magic's labelled node or else the piece that holds most of Magic's own capacitance, and its other pieces are named NET__n3 or NET__t4 after Magic's node names. The nets are matched through the device terminals, because Magic writes the devices of both netlists in the same order. The merge stops with the file and line on a line that it can't read, on a net of the c netlist that the rc netlist lacks, on a port list or order that differs and on a device that differs in model or size.

### Reduction

Devices with the same model, W and L, the same gate and bulk nets and the same pair of channel nets are the fingers of one device. The reduction joins the pieces that carry their terminals into one node and writes the fingers as one instance with `m` and `mult` set to their count, so that the kit's mismatch model sees the whole area, and with the drain and source areas and perimeters averaged (a finger drawn the other way round enters with its drain and source swapped). Pieces that lie more than 2 kOhm apart are never joined (`--max-ohms`), and the limit holds for the whole group of pieces that a merge joins, since one piece can carry the terminals of two devices. A device with drain and source on one net is never merged. Then every node that carries no device terminal, capacitor or port is removed exactly, the one with fewest resistors first: a dangling end drops, a chain becomes one resistor and a star becomes the mesh between its neighbours. The capacitors are kept as they are.

| netlist | devices | resistors | nodes | capacitance |
| --- | --- | --- | --- | --- |
| full rc (build/extracted/comparator_rc_full.spice) | 122 | 1,082 | 883 | 562.3 fF |
| reduced (build/extracted/comparator_rc.spice) | 69 | 399 | 191 | 562.3 fF |

The joins are the only step that is not exact. The largest resistance that they remove lies between the gate pieces of the nfet_01v8 pull-downs of the two level shifters (1.09 kOhm). Across the input pair it is 868 Ohm on the gates, 409 Ohm on the drains and 129 Ohm on the common source. `python -m jelsa.rcreduce` prints each merge with the largest resistance that it removes at each terminal. signoff's LVS matches the reduced netlist to the schematic (69 devices), and its pex check reads the same 562.3 fF and 399 resistors. The reduction also removes the milliohm resistors of Magic's netlist, its smallest resistor being 14.9 Ohm, and with them the stiffness that stops the decision-time bench's transients on the full netlist (see below).

To run a bench on the full rc netlist, add `-D comparator_rc=build/extracted/comparator_rc_full.spice` to `signoff sim`, and to run it on Magic's c netlist, add `-D comparator_rc=`.

The table compares the full and reduced netlists at tt and the two extreme corners, each at its own supply. The noise, latch start and time constant come from `signoff sim signoff/adc_core.toml comparator_noise --corner tt,ss_hot,ff_cold` on each netlist. The decision-time bench of CI stops on the full netlist with "timestep too small", so the decision-time figures come from a copy of its deck with a fixed 50 ps step and ngspice's default tolerances, run on both netlists, and the trip point and the memory from a second copy that closes each search at 2 uV instead of 10 uV. The cost is that of the timing run of the 50 ps copy, CPU seconds of ngspice's analysis per simulated microsecond (figure cpu_s_per_us), with four runs sharing the 8-core machine.

| corner | noise_uv, full / reduced | tdec_ns, full / reduced | trip after high, mV, full / reduced | memory_mv at 2 uV, full / reduced | latch_start_tau, full / reduced | cpu_s_per_us, full / reduced |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 3.3 V | 143.39 / 143.34 | 10.0042 / 10.0043 | -0.71539 / -0.71385 | 0 / -0.0017 | 4.1150 / 4.1153 | 49.4 / 22.2 |
| ss_hot, 3.0 V | 157.87 / 157.82 | 11.9522 / 11.9522 | -0.52661 / -0.52559 | 0 / 0 | 3.3475 / 3.3476 | 50.6 / 25.0 |
| ff_cold, 3.6 V | 132.23 / 132.20 | 8.9854 / 8.9846 | -1.01344 / -1.01652 | 0.0031 / 0.0043 | 5.1275 / 5.1402 | 48.3 / 18.9 |

Against the tolerances of the comparison the reduction moves the decision time by at most 0.8 ps (0.05 ns allowed), the noise by 0.03 % (1 %), the memory by 1.7 uV (0.005 mV) and the latch start by 0.25 % (1 %). The trip points differ by 1.0 to 3.1 uV, about the resolution of the 2 uV search. The reduced netlist costs 2.0 to 2.6 times less per simulated microsecond at the same step. On the bench that CI runs, with its steps taken from the truncation error, the reduced netlist cost 12.6 to 17.2 CPU-s per simulated microsecond over the 21 decision-time runs of the `signoff run` that the Comparator figures come from, with eight runs sharing the cores.

At commit 849ce5c, before the reduction, wire resistance added about 0.1 ns to the decision time and 3 % to the noise against Magic's c netlist at these three corners.

### Trip-point search

The decision-time bench finds the trip point after a high and after a low decision before it times the decisions 1 mV past them. Each search input is a transient of two slots at the control's timing, a saturating decision (1 V) of the history's sign and then the test, read at the end of its evaluate window. The search after high starts from the bracket ends at +-5 mV. Each further input lies a small gap beyond the zero of the latch difference LY - LX, which is interpolated between the two bracket ends at the latest instant at which both differences are still under 0.3 V. It is placed on the far side from the bound that moved last, so that the next decision tends to close the bracket. The search after low starts 4.5 uV either side of the trip point after high, and a side that does not decide as expected is widened tenfold. Each search closes when its bracket is 10 uV wide, which is the resolution that the decision_memory row needs, and the trip point is the bracket's middle. In the `signoff run` of the Comparator figures, every search after high closed after 6 inputs and every search after low after 2, where the bisection that this search replaces took 12 transients of both histories.

`jelsa.benchpost tdec` re-checks every input: each decision must agree with OUTP and OUTN, no input may decide high below one that decided low (or the other way round), once both kinds of decision have been seen, each input must lie inside the bracket that the earlier ones leave, and the last bracket must be at most 10 uV wide. The printed trip points must equal the middles of the brackets that it finds.

The search and the timing run take their steps from the local truncation error (trtol 1) under a 0.5 ns limit, at reltol 1e-4 for the search (1e-3 for its two ends at +-5 mV, which only check the bracket) and 3e-4 for the timing run. On the reduced netlist at ff_cold 3.6 V, a search input decided every point of a 2 uV grid about the trip point as a run at a fixed 25 ps step did, where a fixed 0.1 ns step, which the bisection used, moved the trip point by 7 uV. At the fixed 0.1 ns step two searches at ff_cold 3.6 V that reached the trip point by different inputs also ended 22 uV apart, which is the size of the memory of 0.029 mV that the bisection reported at tt 3.6 V. The 2 uV search of the comparison above reads -1.7 to 4.3 uV at its three corners. At tt every edge of the timing run lay within 11 ps of a run at a fixed 10 ps step. The bench also prints the CPU time and the iterations of its timing run and their cost per simulated microsecond (timing_cpu_s, timing_iterations and cpu_s_per_us), from ngspice's own report.

## Static noise case

The noise bench comparator_noise is a command, `python3 -m jelsa.noisebench`. In every run it runs the .noise deck (xschem/tb_comparator_noise.sch) on signoff's header and cell netlist. In the run at the corner's own supply, which signoff names after the corner, it then runs the static case (xschem/tb_comparator_static.sch), since the rows noise_static and decision_sigma have no supply sweep. A run that prints an ngspice error, exits with an error or leaves no waveform fails.

The static case runs the comparator at the control's timing, which the generator reads from sizing/dac.json (20 ns evaluate, 15 ns settle). It first finds the trip point with every noise source off, by the search of the decision-time bench after a high and after a low decision, and takes their mean. The noise-free input then alternates from one evaluate window to the next between the trip point minus and plus 1.57 times the .noise figure, the levels that tell most about sigma, for 300 decisions (150 a level). Each decision is read from OUTP and OUTN where CLKC falls, and `jelsa.noisefit` fails a run in which a window has no LX or LY crossing of VDDA/2 or in which both outputs sit on one side of VDDL/2. A probit fit of the two counts gives the decision sigma, and the inverse of the model's information at the fitted point gives its standard error. At the design point that error is 7.4 % with 300 decisions, and the stretch row noise_static_error prints it at every corner.

| noise source | where | size |
| --- | --- | --- |
| input | a trrandom voltage held for 0.6013 ns, in series with INP | its density 2 sigma^2 Ts sinc^2(pi f Ts), weighted by the .noise gain shape, passes the .noise figure through the preamplifier |
| each latch device (MPL1 and MPL2 of the latch input, MPL3, MPL4, MNL3 and MNL4 of the cross-coupled pairs) | a G source from source to drain, driven by a unit trrandom voltage held for 0.6013 ns | the kit's drain noise at 1 GHz of a replica device held at the latch bias where LEB falls through VDDA/4, with sigma set for the variance over the latch's integration window T (from that instant to LP at VDDA/2): S/(2T) = sigma^2 (1 - T/(3 Ts)) |

Note that ngspice holds the first value of a trrandom current source for the whole run, so the latch sources are G sources (tests/test_trrandom.py shows both). Every source repeats under signoff's fixed seed. Two runs of the bench at tt on one build printed the same static figures to every digit, and a run on a clean clone's rebuilt layout printed the same static_ratio (0.926612), with the trip point 0.04 uV apart. All corners draw the same noise sequence, so their fits are not independent samples. The cross-coupled devices are nearly off at the bias instant, and their sources come out under 1 nA against 56 nA for MPL1 at tt.

The bench comparator_source checks the input source by a second simulation. It holds the preamplifier in its .noise state, drives it with the source as the noise bench sizes it for 10 us, and reads the variance of the output back to the input. You run it with `signoff sim signoff/adc_core.toml comparator_source --corner tt`.

| run at tt | figure |
| --- | --- |
| .noise figure | 143.3 uV |
| delivered by the sized source (comparator_source) | 144.1 uV (ratio 1.005) |
| decision sigma with every source | 132.8 uV (ratio 0.927) |
| decision sigma without the latch sources (`--latch-noise 0`) | 132.8 uV (the same counts, with 8 of the 300 decisions changed) |
| decision sigma of the latch sources alone (input source off, levels at plus and minus 47 uV) | 31.3 uV, standard error 7.9 % |

The latch therefore adds about 31 uV in quadrature at tt, some 3 % of the decision sigma, which the counts of 300 decisions can't resolve. The variant without latch sources ran `python3 -m jelsa.noisebench --latch-noise 0` in a copy of the tt run folder, and the latch-alone run a copy of the static deck with the input source set to zero and the .noise figure to 30 uV. The source check (comparator_source) cost 122 CPU-s.

The table below gives the static case at every corner from the CI run of the Comparator figures. The trip point is that of the search with the sources off, and the CPU time is that of the static case's ngspice run, with other work sharing the 8-core machine. A `signoff sim` run of the same benches before that commit, on a less loaded machine, took 171 to 215 CPU-s a corner and gave the same figures but for one decision at ff_cold.

| corner | .noise figure, uV | trip point, uV | high decisions, low and high level (of 150) | decision sigma, uV | standard error | static_ratio | CPU-s | latch window, ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 143.3 | -710.4 | 5, 141 | 132.8 | 7.55 % | 0.927 | 249 | 0.211 |
| ss_hot | 157.8 | -526.1 | 6, 143 | 144.5 | 7.47 % | 0.916 | 230 | 0.343 |
| ss_cold | 127.1 | -318.1 | 5, 143 | 113.6 | 7.54 % | 0.894 | 242 | 0.362 |
| ff_hot | 164.4 | -1323 | 8, 141 | 163.0 | 7.41 % | 0.991 | 253 | 0.143 |
| ff_cold | 132.2 | -1012 | 6, 138 | 131.5 | 7.54 % | 0.995 | 263 | 0.127 |
| sf_hot | 161.4 | -627.1 | 6, 139 | 158.3 | 7.51 % | 0.981 | 229 | 0.314 |
| sf_cold | 130.5 | -384.9 | 10, 141 | 134.1 | 7.41 % | 1.028 | 248 | 0.316 |
| fs_hot | 161.7 | -642.3 | 6, 143 | 148.0 | 7.47 % | 0.916 | 229 | 0.253 |
| fs_cold | 129.5 | -402.0 | 6, 143 | 118.6 | 7.47 % | 0.916 | 215 | 0.261 |

## First-cut predictions

The rows noise_prediction and decision_time_prediction compare the extracted comparator with the "predicted" table in sizing/comparator.json, which holds the noise and decision time at each corner's own supply. You write that table with `python3 -m jelsa.firstcut` from the project's root after `make all`. The command copies build/xschem/comparator.spice into build/firstcut/comparator.spice with one capacitor from every net but VSSA, VDDA and VDDL to VSSA, and then runs both benches on that copy:

```
signoff sim signoff/adc_core.toml comparator_noise comparator_tdec --schematic -D comparator_schematic=build/firstcut/comparator.spice
```

The capacitor of a net is the wiring model's value for its number of drain, gate and source terminals in the schematic. The model is the "wiring" entry of sizing/comparator.json:

| field | value |
| --- | --- |
| base_ff | 1.502 fF |
| per_terminal_ff | 3.801 fF |
| rms_residual_ff | 6.54 fF over 33 nets |

It was fitted on the cell drawn at commit fa7a286 rather than on the present one, so the predictions are not read off the layout that they are compared with. A net's wiring is the sum of Magic's capacitors on it, a coupling capacitor counted on both of its nets. To fit it again, check out the commit in a work tree of its own, run `make all` and `signoff extract signoff/adc_core.toml comparator` there, and run from this project's root:

```
python3 -m jelsa.firstcut fit-wiring OLD_TREE/build/extracted/comparator.spice OLD_TREE/build/xschem/comparator.spice
```

The fit prints every net with its residual. TAIL is the worst (28 fF above the fit), so its estimate is low.

The first cut stops with a message, and writes nothing, when signoff sim exits with a status other than 0 or 1, when signoff reports a run that it reads as void, and when a log or a figure is missing or is not a finite number. Note that signoff sim exits with 1 whenever a row is unmet or not measured, so that status alone is not a failure. The noise bench also runs the static case at each corner's own supply, which adds about 30 CPU-minutes to the first cut.

## gm/ID tables

`jelsa tables --kit sky130A --devices g5v0d10v5` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at the process corners tt, ss, ff, sf and fs and at -40, 27 and 125 °C, and `--devices 01v8` does the same for nfet_01v8 of the level shifters. `make` runs both. Each corner is one ngspice run that loads the models once and sets the temperature in its control script. Every length and body bias is its own instance in that deck, because the kit's models are binned. The five corner runs go side by side in a process pool, one folder and one ngspice thread each, and the command prints a line as each run finishes.

| axis | g5v0d10v5 | 01v8 |
| --- | --- | --- |
| lengths | 0.5, 0.6, 0.8, 1, 1.5, 2, 3 and 4 um | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2 and 4 um |
| finger width | 2 um | 2 um |
| VGS | 0 to 3.6 V in 25 mV steps | 0 to 2.0 V in 25 mV steps |
| VDS | 0 to 3.6 V in 100 mV steps | 0 to 2.0 V in 100 mV steps |
| VSB | 0 to 2.5 V in 0.5 V steps | 0 to 1.0 V in 0.5 V steps |
| noise points | VGS 0.3 to 3.0 V (10 values) at VDS 1.5 V | VGS 0.1 to 1.8 V (10 values) at VDS 0.9 V |

Each point holds ID, gm, gds, gmb, cgg, cgs, cgd, cdd, vth and vdsat of one finger, with PMOS currents and voltages as magnitudes. BSIM4 reports the overlap capacitances apart, so they are added to cgg, cgs, cgd and cdd, and cdd also includes the drain junction. The noise runs give the thermal and flicker drain-current densities from 1 Hz to 1 GHz at every length and body bias. The noise points are set by VGS, and their gm/ID spans weak to strong inversion at every corner.

Size devices in whole fingers of the table's width. The model bin follows W/nf, so six fingers draw exactly six times the table's current (test_fingers_scale_exactly), and every table length is a bin edge or lies inside one bin.

The models are loaded by including the corner's continuous model files, as signoff's decks do (about 0.3 s of model loading a run), and not through `.lib` on the kit's combined sky130.lib.spice, which took 7.7 s a run here. The decks run with device bypass, and test_bypass_error holds its effect well inside the 1 % that the tables are tested to.

### Cache

The tables are cached under `$JELSA_CACHE/tables`, or `~/.cache/jelsa/tables`, in a folder named by a key made of the model files' contents, the sweep settings, the deck options, the ngspice version and a hash of the code that computes the table (its syntax, so that comments and layout leave it unchanged). A changed model file gives a new key. A sweep writes into a staging folder and moves it into place in one rename once every corner has passed, so an interrupted or failed sweep leaves no table behind. A second call with the same key checks the checksums and loads the table in about 0.3 s. A corrupt cache file stops the command with a message. Remove the folder or run `jelsa tables --rebuild`. The g5v0d10v5 table takes about 305 MB and the 01v8 table about 26 MB.

### Lookup

```python
from jelsa.lookup import open_table

table = open_table("sky130A", "g5v0d10v5")
table.look("nfet_g5v0d10v5", "gm/gds", l=0.5, vds=1.2, vsb=0, corner="tt", temp=27, gm_id=10)
table.look("pfet_g5v0d10v5", "id/w", l=1, vds=1.5, corner="ss", temp=125, vgs=1.4)
table.look("pfet_g5v0d10v5", "sid_flicker", l=0.5, corner="fs", temp=-40, gm_id=15)
```

A lookup takes one of `vgs` and `gm_id` (S/A) and returns a quantity or the ratio of two.

| quantity | meaning |
| --- | --- |
| id, gm, gds, gmb, cgg, cgs, cgd, cdd, vth, vdsat | the tabulated figures of one finger |
| vgs | the gate-source voltage, useful with `gm_id` |
| ft | gm / (2 pi cgg) |
| w | the finger width in um, so that `id/w` is the current density |
| sid_thermal, sid_flicker | drain-current noise in A^2/Hz, the flicker density at 1 Hz |
| gamma, svg_flicker | sid_thermal / (4kT gm), and the gate-referred flicker density at 1 Hz in V^2/Hz |

Between grid points the lookup is linear in temperature, length, VSB and VDS and a cubic Hermite along VGS, on the logarithm wherever the values are positive. A `gm_id` lookup takes the crossing at the highest VGS, because in some bins gm/ID rises again below a kink at picoampere currents. A point outside the grid raises `OutsideTable` with the axis and its range. The noise figures are tabulated at the noise VDS only and take no `vds`. Between the noise points they are read as gamma and as the gate-referred flicker density, linearly in VGS (on the logarithm for the flicker density), and then scaled by the gm of the lookup. They cover gm/ID from strong inversion down to currents of 20 nA a finger at every corner (test_noise_points_reach_weak_inversion).

Note that the kit's thermal noise model (BSIM4 tnoiMod 1) gives about 2.1 times 4kT (2/3) gm for nfet_g5v0d10v5 in strong inversion and about 0.88 times for pfet_g5v0d10v5, so use the tabulated gamma rather than 2/3 (test_thermal_noise_against_the_model_formula, tt, 27 °C, L 4 um, gm/ID 5 S/A).

### Sweep time

These times were measured on this 8-core machine with the commands shown, each on an empty cache, one after the other. The naive runs use the same decks, one per length, corner and temperature, and parse their results as the sweep does.

| run | command | wall time | CPU-minutes |
| --- | --- | --- | --- |
| g5v0d10v5 table, 8 cores | `jelsa tables --kit sky130A --devices g5v0d10v5` | 65.6 s | 5.1 |
| g5v0d10v5 table, 2 cores | `taskset -c 0,1 jelsa tables --kit sky130A --devices g5v0d10v5` | 149.5 s | 4.1 |
| 01v8 table, 8 cores | `jelsa tables --kit sky130A --devices 01v8` | 5.2 s | 0.4 |
| second call, cached | `jelsa tables --kit sky130A --devices g5v0d10v5` | 0.6 to 1.1 s | |
| naive way, `.lib` on the combined library, 120 runs | `python -m jelsa.tabletiming --loader lib` | 167.2 s | 21.0 |
| naive way, the corner's model files included, 120 runs | `python -m jelsa.tabletiming --loader include` | 30.7 s | 4.0 |

The time of one sweep moves with the load on the host. Seven sweeps of g5v0d10v5 on 8 cores on the same day (the first three with eight noise points, the others with ten) took 49.5 s to 69.8 s, so the goal of 60 s on 8 cores is met in some runs and missed in others. Against the naive way with the kit's `.lib` loading, the sweep above takes 4.1 times fewer CPU-minutes and 2.5 times less wall time, so the goal of a sweep at least 5 times faster is not met. Against naive runs that include the model files directly, one run per corner saves nothing. A model load then costs about 0.3 s, and the sweep is device evaluation and the saving of the device figures. The cost of saving the device figures grows faster than the number of devices in a deck, so 120 small runs spend less CPU time than five large ones, and they also share eight cores better.

## Behavioural model

`jelsa model` is a numpy model of the SAR ADC with first-order EF MES. The LSB capacitors keep the previous conversion's connections through sampling and move to VCM in a separate reset step, so the comparator converts V_i(n) + DAC_LSB(n-1), and the output D_o(n) = D(n) - D_LSB(n-1) is built with ideal binary weights. The mismatch error then reaches the output as E_tot(n) = E(n-1) - E(n), a first-order zero at DC.

The DAC is modelled as the plan's split array on both sides. Each side has two floating nodes, the top plate and the sub-array node S, and the model solves their charge equations with every capacitor that the sizing or the extraction gives: the main array (bits 6 to 11), the bridge, the sub-array (bits 0 to 5) with its termination unit at VCM, the fixed capacitor C_S to VSSA and the parasitics on both nodes. A bit's weight is the step that its bottom plates give the differential residue, so the attenuation by the top-plate parasitic and any coupling from a bottom plate straight to the top plate are part of it. The MSB is the reference: the full scale is twice its weight, and E(n) is the sum over bits 0 to 10 of each decision times its weight error. Each conversion adds kT/C noise of both top plates and both S nodes at the sampling instant, and comparator noise and offset at every decision. E_tot(n) is computed as D_o(n) - V_i(n) + q(n) from the final residue q(n) of the conversion, and tests/test_model.py holds it equal to E(n-1) - E(n).

```
jelsa model --mc 40                            # weights of sizing/dac.json
jelsa model --mc 40 --weights extracted        # weights of $SIGNOFF_NETLIST or build/extracted/dac.spice
jelsa model --vectors build/rtl/vectors.txt    # decisions and codes for the control's testbench
```

| option | default | meaning |
| --- | --- | --- |
| `--mc N` | 40 | Monte Carlo draws of unit mismatch, each run with shaping on and off |
| `--weights` | nominal | `nominal` from the sizing JSON, `extracted` from a netlist |
| `--sizing` | sizing/dac.json | the DAC sizing |
| `--netlist`, `--cell` | $SIGNOFF_NETLIST, dac | the extracted netlist and its subcircuit |
| `--cap` | $SIGNOFF_CAP, else nom | the MIM corner (nom, high or low) of the kit's parameters |
| `--temp` | $SIGNOFF_TEMP, else 27 | temperature of the kT/C noise, in °C |
| `--noise-uv`, `--offset-uv` | from the sizing | comparator noise and offset |
| `--seed` | 1 | seed of the mismatch and noise draws |

Every MIM device gets its own draw with the sigma of the kit's model, 0.47 %/sqrt(area in um2) over the drawn size grown by 0.15 um (mismatch.pct_um in the sizing JSON), so a bit of n units varies as n independent units. The draws take a fixed seed and repeat exactly.

The measurement is fixed, because the gain depends on it: 16,384 coherent conversions of a sine at bin 47 and -6.5 dBFS, OSR 16 (bins 1 to 512), no window, and the largest in-band bin other than DC and the signal as the spur. The command prints one `name = number` line per figure, and a progress line on stderr for every 1,024 conversions.

| figure | meaning |
| --- | --- |
| sfdr_on_db, sfdr_off_db | median in-band SFDR with shaping on and off |
| sfdr_gain_db, sfdr_gain_min_db | median and least of the per-draw SFDR difference |
| sndr_db, sndr_off_db | median in-band SNDR with shaping on and off |
| etot_inband_db | median in-band power of E_tot over that of E, with shaping on |
| overloads_on, overloads_off | conversions whose effective input left the range |
| full_scale_v, lsb_uv, ktc_uv | differential full scale (peak), LSB and sampled noise |
| sub_redundancy_pct, sub_redundancy_min_pct | weight of the sub-array plus one LSB over one main unit, minus one |
| sub_swing_v | largest swing of node S from VCM that the codes allow (LSB bits from +1 to -1, MSB one step) |
| dummies | MIM devices that touch neither floating node |

A conversion overloads when its effective input, V_i(n) + DAC_LSB(n-1) plus the offset, lies beyond the largest value that the weights can cancel. Such conversions are counted and printed, and a line on stderr names them. They are never clipped. With shaping on the usable input is half of full scale. Because the LSB part of a code never exceeds the weights of bits 0 to 10, an input 0.25 LSB inside it can't overload, and tests/test_model.py shows this after the worst history (a code whose LSB part is largest with the same sign) and in random sequences. Inputs 2 LSB past it overload after such a code.

With shaping off, the LSB capacitors move to VCM at the start of sampling and D_o(n) = D(n).

### Weights from an extracted netlist

With `--weights extracted` the model reads a flat netlist in the form that `signoff extract` writes. It joins the pieces of a net that resistance extraction makes (NET__*) and names joined by wiring resistors, and then maps every cap_mim_m3_1 device by the nets of its two plates.

| plates | part |
| --- | --- |
| top plate and BP/BN of bits 6 to 11 | a unit of that bit |
| node S and BP/BN of bits 0 to 5 | a unit of that bit |
| node S and VCM | the termination unit |
| top plate and node S | the bridge |
| node S and VSSA | C_S |
| neither floating node | an edge dummy |

The net names come from the sizing JSON (nets: TOPP and TOPN, SUBP and SUBN, BP{bit} and BN{bit}, VCM, VSSA). The reader stops with a message that names the file and line when a MIM device touching a floating node maps to no part, when a part's device count differs from the sizing, when a unit is not the sizing's unit size, when two of these nets are joined by wiring resistors, and on any line that it can't read. Wiring capacitors add to the part between their nets, so a capacitor from a bottom plate to the top plate adds to that bit's weight. Capacitance of the transistors (switch junctions and the comparator input) is not in the extraction's capacitors, so the sizing's parasitics_ff.devices estimate is added to both floating nodes.

Note that the model takes every net other than the floating nodes and the bottom plates as static. Coupling from a driver or level-shifter net that moves with a bit is counted as a load, not as a weight, and only the transistor-level conversion bench sees it. Magic also reports some wiring capacitance between the two plates of a MIM device (0.51 fF for a lone 2x2 um unit in tests/cases/mim_split), which the reader adds to the device's own value, and part of it may repeat the fringe that the kit's 0.15 um growth already holds.

### Figures of the first-cut sizing

tests/cases/dac_sizing.json is the first cut by hand from the plan (2x2 um units, bridge 2.97x2.97 um for about 3 % sub-array redundancy over 10 fF on S, C_S 17.05x17.05 um, comparator noise 250 uV) that sizing/dac.json held before `jelsa size dac`. On the fixture netlist tests/cases/dac_extracted.spice, which holds that sizing's array, `jelsa model --mc 40 --weights extracted --netlist tests/cases/dac_extracted.spice --sizing tests/cases/dac_sizing.json` printed:

| figure | value |
| --- | --- |
| sfdr_on_db, sfdr_off_db | 95.3 dB, 74.6 dB |
| sfdr_gain_db (least of 40) | 20.3 dB (12.6 dB) |
| sndr_db | 76.7 dB |
| etot_inband_db | -18.7 dB |
| full_scale_v, lsb_uv, ktc_uv (27 °C) | 2.139 V, 1044 uV, 109.5 uV |
| sub_redundancy_pct (least of 40) | 2.74 % (2.37 %) |
| sub_swing_v | 1.23 V |

The same command pinned to one core (`taskset -c 0`) took 4.2 to 4.6 s of wall time and the same of CPU time in three runs on this 8-core machine, against the goal of 10 s for 40 draws of both modes.

## DAC sizing

`jelsa size dac` sizes the split-capacitor DAC and writes sizing/dac.json, which the model, the control's timing and the DAC's schematic and layout read. `make` runs it into build/sizing/dac.json and fails when the committed file differs from that output.

```
jelsa size dac --bits 12 --ef-order 1 --osr 16
```

| option | default | meaning |
| --- | --- | --- |
| `--bits` | | resolution, 8 to 16 |
| `--ef-order` | | order of the error feedback |
| `--osr` | | oversampling ratio |
| `--msb-bits` | the smallest that the feedback allows | bits of the MSB segment |
| `--kit` | sky130A | kit under PDK_ROOT |
| `--output` | sizing/dac.json | the JSON, written in one rename |
| `--limits` | signoff/adc_core.limits.toml | the corners |

The command works in this order:

1. The feedback coefficients c_i come from the noise transfer function (1 - z^-1)^L of order L, and k* = L. The MSB segment M is the smallest whole number above log2(sum |c_i|), and the usable swing is (2^M - sum |c_i|)/(2^M - 1 + k*). For the first order this gives M = 1, k* = 1 and 0.5 (-6.0 dB). For the second order it prints M = 2, k* = 2 and 0.2 (-14.0 dB) and stops, because `jelsa model` implements the first order only, and so does an M other than 1, which this release's DAC does not have.
2. The MIM Monte Carlo bench (xschem/tb_mim_mc.sch, `python -m jelsa.mimmc`) runs 500 pairs of cap_mim_m3_1 units at 2x2, 4x4 and 8x8 um on the kit's own mismatch model (MC_MM_SWITCH with the kit's sw_mm_cmim), in one ngspice run with seed 1, and gives the sigma of dC/C of one unit. Its result is cached under the same key rules as the tables. The mismatch coefficient is that sigma times the square root of the area grown by the kit's 0.15 um edge growth.
3. The unit is the largest of the kT/C bound, the noise bound and the smallest unit that the kit's Magic generator draws (2x2 um). At 125 °C the kT/C noise may take 0.25 LSB and the kT/C noise together with the comparator at the noise row's limit (350 uV) 0.5 LSB. The 0.5 LSB is what the stretch SNDR row (74 dB at -6 dBFS and OSR 16) leaves for thermal noise beside quantization.
4. The bridge is the smallest set of whole units (parallel units and one series string) whose nominal sub-array redundancy reaches 3 % with the expected 10 fF on node S, with three sigma of its mismatch left and node S between -0.3 V and 3.0 V at each of the kit's three MIM corners. C_S is 64 units.
5. The ceiling on the unit is the first size of 2, 3, 4, 6, 8, 12 and 16 um at which the median shaping gain of `jelsa model` (40 draws of the measured mismatch) falls under 15 dB.
6. `jelsa.dacswitch` sizes the bottom-plate switches, their inverter drivers and one level shifter from the gm/ID tables at every corner and both supply ends, so that the slowest step settles to 0.5 LSB from the VDDL control edge within the 12 ns of the DAC's settle time. The shifter is sized at fs, VDDA 3.6 V and VDDL 1.62 V, where its pull-down must carry twice the pull-up's current.

A bad --bits, an order outside 1 to 4, an unknown kit, missing tables and a failed or garbled Monte Carlo each stop the command with a one-line error and exit status 2, and no JSON is written. The run that wrote the committed sizing/dac.json printed (switch lines shortened to the three corners of the prediction rows):

```
error feedback         order 1, c = [1], sum |c| = 1
MSB segment            M = 1, k* = 1
usable swing           0.5 (-6.0 dB)
MIM mismatch           2x2 um: sigma 0.213 % over 500 pairs
MIM mismatch           4x4 um: sigma 0.114 % over 500 pairs
MIM mismatch           8x8 um: sigma 0.057 % over 500 pairs
Monte Carlo CPU        1.43 s (cached)
mismatch coefficient   0.465 %um
unit bounds            kT/C 2 um, noise 2 um, smallest drawn 2 um: unit 2x2 um
unit capacitance       9.24 fF
LSB                    1044.1 uV differential
kT/C at 125 C          126.1 uV (0.121 LSB)
bridge                 2 units and a string of 8, redundancy low 3.46 % (sigma 0.20 %), nom 3.65 % (sigma 0.19 %), high 3.81 % (sigma 0.18 %)
node S                 0.021 V to 2.479 V
C_S                    64 units
ceiling on the unit (median shaping gain of jelsa model, 40 draws)
  unit 2 um: median shaping gain 20.8 dB
  unit 3 um: median shaping gain 19.9 dB
  unit 4 um: median shaping gain 18.1 dB
  unit 6 um: median shaping gain 17.0 dB
  unit 8 um: median shaping gain 16.8 dB
  unit 12 um: median shaping gain 16.8 dB
  unit 16 um: median shaping gain 16.1 dB
  no unit up to 16 um falls under 15 dB, so the ceiling lies above it
switches               unit widths vrefp 1.00 um, vrefn 1.00 um, vcm 1.00 um
switches               vrefp drivers, n and p fingers from bit 0: 1,2 1,2 1,2 1,2 2,4 2,4 1,2 1,2 1,2 1,2 2,4 2,4
switches               vrefn drivers, n and p fingers from bit 0: 1,2 1,2 1,2 1,2 2,4 2,4 1,2 1,2 1,2 1,2 2,4 2,4
switches               vcm drivers, n and p fingers from bit 0: 1,2 1,2 1,2 1,2 2,4 2,4 1,2 1,2 1,2 1,2 2,4 2,4
switches               shifter nfet_01v8 3 x 2/0.15 um, nfet_g5v0d10v5 3 x 2/0.5 um, pfet_g5v0d10v5 1 x 2/1.5 um, least current ratio 2.36 at fs_cold 3.6 V
switches               tt 3 V: shifter 2.033 ns (ratio 7.11), driver 0.139 ns, tau 0.3395 ns, DAC 1.647 ns, settle 3.820 ns (bit 7)
switches               tt 3.6 V: shifter 1.718 ns (ratio 4.74), driver 0.116 ns, tau 0.3110 ns, DAC 1.509 ns, settle 3.342 ns (bit 7)
switches               ss_hot 3 V: shifter 2.759 ns (ratio 5.16), driver 0.175 ns, tau 0.5153 ns, DAC 2.500 ns, settle 5.434 ns (bit 7)
switches               ss_hot 3.6 V: shifter 2.458 ns (ratio 3.52), driver 0.145 ns, tau 0.4624 ns, DAC 2.244 ns, settle 4.847 ns (bit 7)
switches               ff_cold 3 V: shifter 1.550 ns (ratio 8.82), driver 0.112 ns, tau 0.2292 ns, DAC 1.112 ns, settle 2.774 ns (bit 7)
switches               ff_cold 3.6 V: shifter 1.272 ns (ratio 5.79), driver 0.093 ns, tau 0.2145 ns, DAC 1.041 ns, settle 2.406 ns (bit 7)
switches               worst 5.434 ns at ss_hot 3 V (bit 7), limit 12 ns
wrote sizing/dac.json in 41.7 CPU-s
```

The Monte Carlo bench cost 1.43 CPU-s of ngspice in that run, and the whole command 41.7 CPU-s, most of it in the seven model runs of the ceiling search. The median shaping gain stays above 15 dB up to 16 um, so the ceiling lies above the largest size searched. The predicted settle times are conservative sums of one time constant per capacitor group. The slowest step is bit 7, whose bottom plate carries the fixed wiring estimate of 12.9 fF against a small capacitor, and the prediction of the settling row takes the slowest of the steps that its bench runs (MSB, bit 10 and the reset step).

## DAC settling bench

The bench dac_settle times each step of the dac cell from its VDDL control edge to the moment at which the differential top-plate voltage stays within 0.5 LSB of its final value. `python3 xschem/gen_dac_benches.py` writes the testbench xschem/tb_dac_settle.sch from sizing/dac.json, `make` netlists it into build/xschem/tb_dac_settle.spice, and `python3 -m jelsa.dacsettle` reads what the run writes and prints the figures. You run it alone with:

```
signoff sim signoff/adc_core.toml dac_settle
```

The deck drives P[11:0], N[11:0] and SUBRST with 0.1 ns edges at the control's timing from sizing/dac.json: 5 ns cycles, a 50 ns sampling phase, the LSB capacitors released one cycle after it, and for each bit a 20 ns evaluate window followed by its edge and the 15 ns settle slot. Both top plates load the comparator cell, which is held in evaluate (CLKC at VDDL, SAMPLE low, 10 uA sunk from IBIAS) on supplies of its own, so that only the DAC's currents are read. Each top plate also carries the off capacitance of its sampling switch. That switch is not sized yet, so the generator sizes a stand-in nfet_g5v0d10v5 of 13.19/0.5 um for a track time constant of 0.25 ns on the 692 fF top plate at the slowest table point, and writes its largest drain capacitance from the gm/ID tables, 7.64 fF, as a capacitor. An ideal switch holds the top plates at VCM while sampling, since the cell has no sampling switch of its own.

One transient of 980 ns runs four conversions, so that one model load serves every step:

| conversion | LSB capacitors while sampling | decisions | steps timed |
| --- | --- | --- | --- |
| 1 | all at P | MSB P, bit 10 P | reset_after_p, msb_p, bit10_p_after_p |
| 2 | all at P | MSB P, bit 10 N | reset_after_p, msb_p, bit10_n_after_p |
| 3 | all at N | MSB N, bit 10 P | reset_after_n, msb_n, bit10_p_after_n |
| 4 | all at N | all twelve bits: N, N, then P and N in turn | reset_after_n, msb_n, bit10_n_after_n |

Bits 0 to 10 sit at one extreme while sampling, which is the worst state before the reset step. The MSB is then decided the same way as those bits, which brings the top plate back near VCM as a converging conversion of a zero input does, and bit 10 is stepped both ways after either MSB decision. Each step is held for 35 ns, until the next control edge. Its final value is the average over the last 10 ns of that hold, and the band is 0.5 LSB either side of it, with the LSB taken from lsb_uv in sizing/dac.json (1044.09 uV). A case that appears in two conversions takes the slower of its two steps.

| figure | meaning |
| --- | --- |
| settle_ns | the slowest case, which the line "worst step" names |
| settle_CASE_ns | each of the eight cases |
| shifter_ns | the slowest edge of the 25 level shifters, from the control at VDDL/2 to the shifter output inside the cell (P11_H and so on) at VDDA/2, over every edge of the run |
| vdda_ua, vddl_ua, vrefp_ua, vcm_ua | average current from each pin's source over the fourth conversion (500 ns) |
| supply_ua | the sum of those four, a pin whose average flows back counted as zero |
| netlist_cpu_s, analysis_cpu_s, cpu_s | ngspice's CPU time for reading the netlist, for the analyses and for both |
| prediction_error_pct | settle_ns against bench_settle_ns in sizing/dac.json, printed only at the corners and supplies that it predicts (tt, ss_hot and ff_cold at 3.0 V and 3.6 V) |

The post fails with a one-line error on a missing file, a garbled line, a missing case, a step that never enters its band, a step whose top plate still moves more than 0.1 LSB in the last 10 ns of its hold, a step more than 25 % off its nominal weight or of the wrong sign (a P control raises TOPP - TOPN in this cell), and a shifter output that does not follow its control.

The deck runs with one thread, reltol 3e-4 and trtol 1, taking its steps from the truncation error up to 5 ns. At tt and 3.3 V the top plates drifted by up to 0.07 LSB in a hold at reltol 1e-3, by 0.017 LSB at 3e-4 and by 0.009 LSB at 1e-4. At 3e-4 settle_ns lay within 0.2 % and every case within 0.7 % of a run at 1e-4 with steps of at most 0.5 ns. The bench has no random source, and signoff fixes the seed. Note that the deck gives every node 1e15 Ohm to ground (rshunt), because the series units of the bridge leave nodes with no DC path, on which the operating point spent about 5 CPU-s in gmin and source stepping.

### Figures of the schematic

The dac cell has no layout yet, so the rows run on its schematic netlist (build/xschem/dac.spice) with the comparator's reduced rc netlist. These figures come from `signoff sim signoff/adc_core.toml dac_settle -j 1`, one run at a time on the 8-core machine. The reset, MSB and bit 10 columns give the slowest case of each kind, and the currents are from VDDA, VDDL, VREFP and VCM.

| corner | VDDA, V | settle_ns | reset, ns | MSB, ns | bit 10, ns | shifter_ns (shifter) | supply_ua | pins, uA | prediction error | CPU-s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.0 | 8.75 | 2.67 | 8.75 | 4.51 | 1.60 (N4) | 47.6 | 39.4, 0.62, 7.59, -1.99 | 143 % | 65 |
| tt | 3.6 | 8.25 | 2.77 | 8.25 | 4.16 | 1.27 (N4) | 63.1 | 55.4, 0.61, 7.06, -1.17 | 159 % | 81 |
| ss_hot | 3.0 | 10.07 | 3.46 | 10.07 | 5.50 | 2.05 (N10) | 51.8 | 42.9, 0.58, 8.34, -2.03 | 99 % | 67 |
| ss_hot | 3.6 | 9.53 | 3.69 | 9.53 | 5.11 | 1.68 (N10) | 68.9 | 60.6, 0.58, 7.70, -0.97 | 107 % | 79 |
| ss_cold | 3.0 | 8.55 | 2.65 | 8.55 | 4.07 | 1.44 (N10) | 42.6 | 33.7, 0.55, 8.31, -1.90 | | 71 |
| ss_cold | 3.6 | 8.06 | 2.72 | 8.06 | 3.73 | 1.15 (N10) | 57.2 | 48.4, 0.55, 8.24, -0.97 | | 95 |
| ff_hot | 3.0 | 9.24 | 6.23 | 9.24 | 5.23 | 1.83 (N10) | 57.9 | 50.2, 0.71, 7.01, -1.88 | | 87 |
| ff_hot | 3.6 | 8.68 | 8.32 | 8.68 | 4.85 | 1.47 (N10) | 74.5 | 67.3, 0.72, 6.48, -1.04 | | 87 |
| ff_cold | 3.0 | 7.66 | 3.93 | 7.66 | 3.82 | 1.27 (N4) | 45.9 | 38.1, 0.67, 7.14, -2.23 | 191 % | 104 |
| ff_cold | 3.6 | 7.25 | 3.71 | 7.25 | 3.53 | 0.98 (N4) | 60.1 | 52.8, 0.67, 6.64, -1.43 | 215 % | 120 |
| sf_hot | 3.0 | 9.50 | 2.97 | 9.50 | 5.21 | 2.16 (N4) | 55.0 | 47.0, 0.61, 7.39, -1.49 | | 80 |
| sf_hot | 3.6 | 8.92 | 3.08 | 8.92 | 4.81 | 1.70 (N10) | 72.1 | 64.6, 0.61, 6.86, -0.66 | | 90 |
| sf_cold | 3.0 | 7.93 | 2.37 | 7.93 | 3.82 | 1.56 (N4) | 44.1 | 36.1, 0.55, 7.38, -1.79 | | 84 |
| sf_cold | 3.6 | 7.44 | 2.44 | 7.44 | 3.50 | 1.17 (N4) | 58.4 | 50.7, 0.56, 7.17, -0.77 | | 96 |
| fs_hot | 3.0 | 9.68 | 4.28 | 9.68 | 5.65 | 1.79 (N4) | 54.8 | 46.5, 0.57, 7.67, -2.08 | | 73 |
| fs_hot | 3.6 | 9.21 | 4.53 | 9.21 | 5.33 | 1.52 (N10) | 74.5 | 66.8, 0.57, 7.12, -1.16 | | 88 |
| fs_cold | 3.0 | 8.28 | 2.70 | 8.28 | 4.04 | 1.23 (N10) | 44.4 | 36.1, 0.54, 7.73, -2.10 | | 76 |
| fs_cold | 3.6 | 7.83 | 2.84 | 7.83 | 3.79 | 1.03 (N10) | 61.6 | 53.4, 0.55, 7.69, -1.28 | | 75 |

The rows settling (40 ns), settle_slot (12 ns) and shifter_delay (3 ns) are met at every point on the schematic, at worst by 10.07 ns (ss_hot, 3.0 V) and 2.16 ns (sf_hot, 3.0 V). signoff also runs tt, ss_hot and ff_cold at their own supplies for the prediction row: tt at 3.3 V settles in 8.44 ns, where sizing/dac.json has no prediction, so settling_prediction has no figure there. The row is unmet at the other two points (99 % and 215 %) and is listed in signoff/pending.

The MSB step is the slowest at every point. At tt and 3.3 V its top plate overshoots by about 14 LSB and returns with a time constant of about 1.7 ns. This tail comes from the comparator load: in a run of the first conversion with 30 fF per side in place of the comparator, the MSB step settled in 2.4 ns, the reset step in 1.0 ns and bit 10 in 2.3 ns. The reset step at ff_hot 3.6 V took 8.32 ns in the first conversion and 3.15 ns in the second, because a slow tail of about 0.5 LSB leaves the band in one and stays just inside it in the other.

Note that asserting P in this cell raises TOPP - TOPN, while the control asserts P after a high decision of OUTP, that is after a positive residue. With INP on TOPP a conversion would then diverge, so the core must swap the comparator's inputs or the cell its references before the conversion bench. The bench follows the cell as drawn, and its sign check (`POLARITY` in xschem/gen_dac_benches.py) must change with it.

VDDL must be up whenever VDDA and the references are, so bring it up with or before VDDA and remove it after them. With VDDL at 0 V no level shifter pulls either output down, and both rise to VDDA. Every bit then turns on its VREFP and its VREFN switch at once, which shorts VREFP to VREFN through the DAC.

### Checks of the measurement

tests/test_dacsettle.py runs the post on synthetic runs in tests/cases/dacsettle (written by make_dacsettle_cases.py there) with every failure above, a step just past 12 ns and one just under, and a slow step first and last in its pair. A single pole of step V and time constant tau reads tau ln(V / 0.5 LSB) to within 2 %. One real settle time is held against a hand calculation: the MSB's VREFP switch (32/0.5 um) at tt and 3.3 V, turned on into its capacitor in series with the rest of the top plate in ngspice, settles in 0.555 ns, against 0.458 ns from the table's on-resistance at its operating point (322 Ohm) times the 205 fF that it sees (a time constant of 66 ps on a 534 mV step). The test allows a ratio from 0.75 to 1.33, so a factor of 2 fails. ngspice reads 21 % slower: its tail decays with 72 ps against the 66 ps of the hand figure, and the switch starts with 1.25 V across it, where it conducts less than its on-resistance gives.

### Cost

A point costs 65 to 120 CPU-s (85 on average), of which ngspice spends 5 to 13 s reading the netlist, against the 20 CPU-s of its allocation, and the 21 runs cost 29.9 CPU-minutes against 6. The cell's schematic holds 610 transistors and the comparator 69, all of them evaluated at every Newton iteration, and at tt and 3.3 V the run took 16,464 iterations (about 5 ms each) over 3,494 accepted time points for its 29 control edges. At reltol 1e-3 a point at tt cost 63 CPU-s, and device bypass saved about 5 %, so neither meets the allocation. A `signoff run signoff/adc_core.toml --only lock,spec -j 4` of the same tree gave the same figures to every digit, at 78 to 107 CPU-s a point with four runs sharing the cores (32.2 CPU-minutes in all), and ended with spec OPEN.

## SAR and EF control

rtl/sar_ef_ctrl.v is the SAR and EF control in one Verilog module on the 200 MHz clock. Its phase lengths are parameters, and the Makefile takes them from the timing of sizing/dac.json through `python -m jelsa.rtlparams`.

| phase | cycles (sizing/dac.json) | what happens |
| --- | --- | --- |
| sampling | 10 | SAMPLE and SUBRST high, the MSB at VCM, the LSB bits at the previous decisions (at VCM with shaping off) |
| reset | 4 | SAMPLE and SUBRST fall, and one cycle later the LSB bits move to VCM |
| evaluate, each of 12 bits | 4 | CLKC high, the decision is registered at the edge that ends the window |
| settle, each of 11 bits | 3 | CLKC low, the decided bit drives its capacitors |
| output | 5 | bit 0 is set, D_o is written and DVALID pulses for one cycle |

| port | direction | use |
| --- | --- | --- |
| clk, rst_n | in | 200 MHz clock, reset (low) |
| ef_on | in | shaping on, read at the start of each conversion |
| outp, outn | in | comparator decision (outp high for a positive residue) |
| sample, subrst, clkc | out | sampling phase, node S held at VCM, comparator clock |
| p[11:0], n[11:0] | out | bit at +1 or -1, neither asserted selects VCM |
| dout[13:0] | out | D_o, signed, in units of the bit-0 weight (half an LSB) |
| dvalid | out | dout is new |

`make test-rtl` writes build/rtl/vectors.txt with `jelsa model --vectors` (the sine, MSB steps followed by residues of half an LSB, full-scale steps of opposite sign, the sub-array going from 000000 to 111111 and back, runs of one input, random inputs and overloads, with shaping on and off, 3,018 conversions with the comparator noise of the sizing). The Icarus testbench (rtl/tb_sar_ef_ctrl.v) plays the comparator: it holds its last decision, as the SR latch does, and presents the model's next decision a fixed time after CLKC rises. It checks every cycle of SAMPLE, SUBRST, CLKC, P and N against the phase table and every DOUT bit for bit against the model. It runs twice, with the decision 12 ns and 17.5 ns after CLKC rises, so that a control reading the decision before the end of the window fails. `make test` includes it.

## Tools

| tool | used for |
| --- | --- |
| ngspice | testbenches |
| xschem | schematics and netlisting |
| Magic | layout, DRC and extraction |
| netgen | LVS |
| KLayout | DRC and the guard-ring check (through its Python module) |
| Icarus Verilog | the SAR and EF control testbench |
| OpenVAF | the Verilog-A model (not built yet) |
| `signoff` | the project's sign-off |

Python 3.11 or later is needed, with numpy, and the test extra adds pytest and klayout. The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and a report with all figures is written under build/signoff.

## CI

CI calls .ci/run from the repository root. The script checks that every tool is on PATH, runs `make test`, which makes the environment under build/venv first, and prints signoff/pending. The exit status is that of `make test`, and a missing signoff/pending also fails the run.

### Listed misses

A test case that fails stays in the suite, marked as an expected failure (strict, so that it fails once it passes), and is listed here.

| test | what it shows |
| --- | --- |
| test_tables.py::test_thermal_noise_matches_a_single_noise_run[nfet_g5v0d10v5-ff--40-gm_id10] | Between the noise points of a table the lookup interpolates the noise factor linearly in VGS, which reads 3.0 % low against a single .noise run near threshold (the test allows 3 %). At the noise points themselves the table equals the .noise run. |

## Repository

| folder | contents |
| --- | --- |
| src/jelsa | the Python package, with the gm/ID tables, the behavioural model, the bench post-processing, the rc netlist merge and reduction and the guard-ring check |
| rtl | the SAR and EF control and its Icarus testbench |
| sizing | the committed sizing JSON, read by the schematics and the layout generators |
| xschem | schematics, symbol, testbenches, their generator scripts and xschemrc |
| layout | Magic Tcl generators |
| signoff | configurations, locked limits and the pending list |
| tests | pytest, with the project's own inputs in tests/cases and the planted faults in tests/faults |
| doc | the design review table |

## CI budget

CI must end within 60 minutes on a 2-core machine as well as on 8 cores, so the budget is kept in CPU-minutes, beside the allocation of each bench in the plan (its section Budgets). The two comparator_noise rows and the whole-run row were measured at commit 2e59d33, as the paragraph under the table says. The other rows were measured on an 8-core machine in a clean clone at commit e100534 with an empty HOME, each stage run alone under `/usr/bin/time`, the comparator benches with `signoff sim signoff/adc_core.toml BENCH -j 1`, one run at a time. Their CPU-s per run is that total over the runs.

| stage | runs | CPU-s per run | CPU-minutes | allocation, CPU-minutes |
| --- | --- | --- | --- | --- |
| gm/ID tables, both families, empty cache (make tables) | 10 | 31 | 5.2 | 4 |
| pytest (make pytest) | 1 | 95 | 1.6 | 3, with the Icarus testbench |
| Icarus testbench of the control (make test-rtl) | 2 | 7.3 | 0.2 | |
| shaping check of the model (make check-shaping) | 1 | 5.9 | 0.1 | |
| guard-ring check (make check-guard-ring) | 1 | 0.4 | under 0.1 | |
| netlists, layout, rc extraction and reduction of the comparator (make netlists layout extracted) | 1 | 42 | 0.7 | 10 for three cells |
| signoff lock, drc, lvs and pex of the comparator | 1 | 18 | 0.3 | |
| comparator_noise, .noise deck | 27 | 4.6 | 2.1 | 10 for the three |
| comparator_tdec | 21 | 18.9 | 6.6 | |
| comparator_sampling | 9 | 3.9 | 0.6 | |
| faults, with the cost of running the benches eight at a time (the rest of `signoff run signoff/adc_core.toml`, 705 CPU-s in all) | 4 | | 2.6 | 5 |
| signoff csa | 1 | 2.1 | under 0.1 | 3 for the CSA benches, not built yet |
| comparator_noise, static case at each corner's own supply, 300 decisions | 9 | 240 (215 to 263) | 36.0 | 40 (4.5 a corner) |
| dac_settle on the schematic of dac (see DAC settling bench) | 21 | 85 (65 to 120) | 29.9 | 6 |
| shaping and kickback, conversion, ef_carry | not built yet | | | 3, 15 and 5 |
| whole .ci/run | | | 106.1 | about 104 at full coverage |

At commit e100534 the three comparator benches without the static case cost 8.9 CPU-minutes, against the 10 that they may take. A decision-time run holds 8 search transients of 75 ns and a timing run of 555 ns. The timing runs cost 9.5 to 16.8 CPU-s per simulated microsecond (figure cpu_s_per_us of the same runs), where the full rc netlist cost 48 to 51 at a fixed 50 ps step and the reduced one 19 to 25 (see Comparator extraction). The serial path (the tables on 2 cores, about 2.5 minutes, then the netlists, layout and extraction, pytest, the Icarus testbench, the shaping check, the longest static case and the fault builds) is about 8 minutes. The build of the pair fault runs `make all` again, which loads the tables from the cache, and the guard-ring faults build the layout alone. Note that `signoff run --only faults` alone costs much more than the faults row above (802 CPU-s), because it first repeats the clean runs that the faults are judged against.

The two comparator_noise rows and the whole-run row come from `.ci/run` on a clean clone of commit 2e59d33 with an empty HOME, under `/usr/bin/time`, while other work shared the 8-core machine. They take the `noise_cpu_s` and `static_cpu_s` figures that `jelsa.noisebench` prints (the CPU time of each ngspice run). That run took 61.3 CPU-minutes and 16.2 minutes in all, before the DAC's bench. The static case cost 215 to 263 CPU-s a corner, against the 270 of its allocation, and 171 to 215 CPU-s in a `signoff sim` run of the same benches on a less loaded machine. The trip-point search takes about 15 CPU-s of it and the 300 decisions (10.5 us of simulated time) the rest. The whole-run row comes from `.ci/run` on a clean clone of commit c614fb3, with the DAC's schematic and dac_settle, under `/usr/bin/time` while another signoff run shared the machine for part of it: 106.1 CPU-minutes and 21.4 minutes on 8 cores. The serial path (about 9 minutes, with pytest at 155 s) plus half the rest gives about 50 minutes on 2 cores, over the 45-minute target and within the 60-minute limit. dac_settle's 30 CPU-minutes against its allocation of 6 are the excess, so its cost per point must come down before more benches join CI.

The dac_settle row comes from `signoff sim signoff/adc_core.toml dac_settle -j 1` on a working tree based on commit 8f75540, one run at a time on the 8-core machine, and takes the cpu_s figure that `jelsa.dacsettle` prints (ngspice's CPU time for reading the netlist and for the analyses). It is about five times its allocation, as the section DAC settling bench explains.
