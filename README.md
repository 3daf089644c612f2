# jelsa-sizer

jelsa-sizer sizes, draws and signs off two blocks of a radiation-sensor readout chip on SKY130 with the 3.3 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1, with nfet_01v8 only inside level shifters). The chip runs from 3.0 V to 3.6 V and from -40 °C to 125 °C. The first block is the analog core of an oversampled 12-bit SAR ADC with first-order error-feedback mismatch error shaping (EF MES) at 2 MS/s and OSR 16, laid out whole in Magic. The second is the charge-sensitive amplifier (CSA) and CR-RC2 shaper that feed the ADC, sized and simulated at schematic level. The project is the Python package `jelsa` together with the design sources that it sizes.

## Status

The comparator cell is drawn, passes DRC, LVS and extraction, and meets its noise, decision-time and sampling rows on the extracted layout at every corner. Nothing is signed off yet: the verdict is SIGNOFF OPEN, and two comparator rows (noise_static and decision_time_prediction) are unmet and listed. The cell contains the CLKC and SAMPLE level shifters, the preamplifier, the latch, the SR latch, the output stage and the guard rings. The rest of the analog core, the CSA and the `jelsa` commands tables, size, model and check are not built yet. signoff/pending lists every open item, and doc/design_review.rst gives the test that covers each design-review finding.

## Comparator figures

These are the worst figures over the nine corners (and VDDA 3.0 V and 3.6 V where the row asks for both) from `signoff run signoff/adc_core.toml` in a clean-clone .ci/run of the comparator issue, on the extracted layout.

| row | worst | limit | where |
| --- | --- | --- | --- |
| noise (.noise, latch held in reset) | 137 uV (0.13 LSB) | 350 uV | fs_hot, 3.6 V |
| decision_time at 1 mV past the trip point | 9.99 ns | 15 ns | ss_hot, 3.0 V |
| noise_prediction | 24.7 % | 25 % | ss_hot |
| decision_time_prediction | 86 % (unmet, pending) | 25 % | ss_hot |
| sampling_charge (own row) | 0.38 fC | 0.5 fC | fs_hot |
| pair_input_cap (own row) | 26.1 fF | 34 fF | ff_cold |
| area of the cell | 3,527 um2 | | |

The static noise case, run by hand at tt (`signoff sim signoff/adc_core.toml comparator_static --corner tt`), gave a decision sigma of 203 uV against a .noise figure of 118.5 uV, a ratio of 1.71 against the noise_static limit of 1.25. An earlier run, before the tail switch was widened, gave 1.66, which shows the spread of the trnoise draws.

## Setting up

PDK_ROOT must point at the folder that holds sky130A, because the Makefile reads the kit's Magic rc file from it. Then run:

```
make
make test
```

`make` builds the main flow with its defaults. It writes the netlists from the xschem schematics into build/xschem and draws the Magic layout into build/gds. `make test` builds the same targets first, then runs pytest, the project's guard-ring check on the comparator GDS and `signoff run` on both configurations (signoff/adc_core.toml and signoff/csa.toml).

## Tools

| tool | used for |
| --- | --- |
| ngspice | testbenches |
| xschem | schematics and netlisting |
| Magic | layout, DRC and extraction |
| netgen | LVS |
| KLayout | DRC and the guard-ring check (through its Python module) |
| Icarus Verilog | the SAR and EF control testbench (not built yet) |
| OpenVAF | the Verilog-A model (not built yet) |
| `signoff` | the project's sign-off |

Python 3.11 or later is needed, with numpy, and the test extra adds pytest and klayout. The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and a report with all figures is written under build/signoff.

## CI

CI calls .ci/run from the repository root. The script checks that every tool is on PATH, makes a virtual environment under build/venv and installs the package with its test extra. It then runs `make test` with that environment's Python and prints signoff/pending. The exit status is that of `make test`, and a missing signoff/pending also fails the run.

## Repository

| folder | contents |
| --- | --- |
| src/jelsa | the Python package, with the bench post-processing and the guard-ring check |
| sizing | the committed sizing JSON, read by the schematics and the layout generators |
| xschem | schematics, symbol, testbenches, their generator scripts and xschemrc |
| layout | Magic Tcl generators |
| signoff | configurations, locked limits and the pending list |
| tests | pytest, with the project's own inputs in tests/cases and the planted faults in tests/faults |
| doc | the design review table |

## CI budget

CI must end within 60 minutes on a 2-core machine as well as on 8 cores, so the budget is kept in CPU-minutes. The figures below were measured on an 8-core machine with the comparator as committed: the whole of .ci/run from a clean clone, and each stage alone with `time`.

| stage | CPU-minutes | wall time on 8 cores |
| --- | --- | --- |
| pytest | 0.2 | 10 s |
| netlists and layout (make all) | 0.3 | 16 s |
| signoff adc_core drc, lvs, pex | 0.2 | 11 s |
| signoff adc_core spec benches (27 noise, 21 decision-time and 9 sampling runs) | 15.0 | 2.2 min |
| signoff adc_core faults, after the spec check of the same run | about 3 | 45 s |
| signoff csa | under 0.1 | 1 s |
| whole .ci/run | 19.7 | 3.8 min |

The serial path (make, pytest, the longest bench run and the fault builds) is about 2.5 minutes, so the serial path plus half the CPU-minutes is about 12.5 minutes, within the 45-minute rule. Note that `signoff run --only faults` alone costs about 15 CPU-minutes, because it first repeats the clean runs that the faults are judged against.

The static noise case (bench comparator_static) is not run in CI. It costs about 13 CPU-minutes for one corner, and you run it by hand with `signoff sim signoff/adc_core.toml comparator_static --corner tt`.
