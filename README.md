# jelsa-sizer

jelsa-sizer sizes, draws and signs off two blocks of a radiation-sensor readout chip on SKY130 with the 3.3 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1, with nfet_01v8 only inside level shifters). The chip runs from 3.0 V to 3.6 V and from -40 °C to 125 °C. The first block is the analog core of an oversampled 12-bit SAR ADC with first-order error-feedback mismatch error shaping (EF MES) at 2 MS/s and OSR 16, laid out whole in Magic. The second is the charge-sensitive amplifier (CSA) and CR-RC2 shaper that feed the ADC, sized and simulated at schematic level. The project is the Python package `jelsa` together with the design sources that it sizes.

## Status

The comparator cell is drawn and signed off at cell level. It contains the CLKC and SAMPLE level shifters, the preamplifier, the latch, the SR latch, the output stage and the guard rings. The rest of the analog core, the CSA and the `jelsa` commands tables, size, model and check are not built yet. signoff/pending lists every open item, and doc/design_review.rst gives the test that covers each design-review finding.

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
| tests | pytest, with the project's own inputs in tests/cases |
| doc | the design review table |

## CI budget

CI must end within 60 minutes on a 2-core machine, so the budget is kept in CPU-minutes.

| stage | CPU-minutes |
| --- | --- |
| pytest | (measured in CI) |
| netlists and layout (make all) | (measured in CI) |
| signoff adc_core drc, lvs, pex | (measured in CI) |
| signoff adc_core spec benches | (measured in CI) |
| signoff adc_core faults | (measured in CI) |
| signoff csa | (measured in CI) |

The serial path plus half the CPU-minutes must stay at or below 45 minutes.
