Design review
=============

This table lists every finding of the plan's design review (the document "Design review of the architecture") with its severity, the fix that the plan adopted and the test or run that covers it in this repository now. The comparator cell, the gm/ID tables and the behavioural model are built so far, so a finding whose part comes later reads "not built yet", followed by the check that the plan names for it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 38

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Coverage in this project
   * - R1
     - With the preamplifier on while the top plates track, the gate charge of the input pair depends nonlinearly on the differential input and is sampled with it. A 43 um pair on a 670 fF top plate gives a third harmonic near -65 dBc, which EF MES cannot shape.
     - high
     - The preamplifier tail is off during sampling. The input capacitance of the pair stays below 5 % of the top-plate capacitance.
     - The comparator switches its preamplifier tail off while SAMPLE is high. MPTS opens the tail branch and MNTO clamps the common source (TAIL) to VSSA, which holds both pair devices off, and their gate charge then follows the input linearly. The bench comparator_sampling (xschem/tb_comparator_sampling.sch) drives a slow differential ramp of 1.1 V span at 1.25 V common mode, once with SAMPLE high and once with SAMPLE low. It prints the largest departure of the differential input charge from its straight-line fit (charge_error_held_fc, charge_error_on_fc) and the input capacitance per side. Two own rows of signoff/adc_core.toml hold them at every corner: sampling_charge (at most 0.5 fC with SAMPLE high, against about 1.2 fC with the tail on) and pair_input_cap (at most 34 fF, 5 % of the 680 fF top plate, the larger of SAMPLE high and low). The other half, the frontend_hd3 stretch row on the extracted core, is not built yet.
   * - R2
     - The kit's Magic generator draws cap_mim_m3_1 no smaller than 2x2 um. A 1x1 um unit in the schematic meets a 2x2 um device in the layout, and LVS fails on every unit. The plan's loads and LSB mixed the two sizes.
     - high
     - C_u is 2x2 um (9.2 fF) unless units are drawn directly. Loads, LSB and kT/C are restated for 2x2 um.
     - Not built yet. The plan covers it with signoff lvs on dac and a pytest case that the sizer never writes a unit the generator cannot draw.
   * - R3
     - The decision time was measured without the CLKC level shifter, which takes up to 3 ns at a slow corner. A 15 ns comparator then left 2 ns of the 20 ns window.
     - medium
     - The comparator cell contains its clock level shifter and output stage. The decision time runs from the VDDL clock edge.
     - The comparator cell contains its CLKC level shifter (nfet_01v8 pull-downs, nfet_g5v0d10v5 cascodes with their gates at VDDL and cross-coupled pfet_g5v0d10v5 pull-ups). The bench comparator_tdec runs at the operating timing of the SAR control and times each decision from the VDDL clock edge at the CLKC port of the cell, 1 mV past the trip point that follows the decision before it. Where OUTP and OUTN change, the later of the two is taken at VDDL/2, and where they hold, the rising latch output (LX or LY) at VDDA/2. The decision_time row holds the largest at every corner and at VDDA 3.0 V and 3.6 V on the extracted layout. The bench also prints the delays of the CLKC and SAMPLE level shifters (shifter_clkc_ns and shifter_sample_ns).
   * - R4
     - The PMOS half of the VCM transmission gate is off at the slow corners (25 kOhm to GOhm). The switches run at VSB 1.25 V to 1.9 V, outside the table grid of 0 V to 1 V.
     - medium
     - The VCM switch is a single NMOS. The tables sweep VSB from 0 V to 2.5 V.
     - The g5v0d10v5 tables sweep VSB from 0 V to 2.5 V in 0.5 V steps. test_vcm_switch_bias_is_inside_the_grid in tests/test_tables.py reads an NMOS switch at VSB 1.25 V and 1.9 V, with its gate at 3.0 V, at ss and 125 °C (5.0 kOhm and 477 kOhm for one 2 um finger), and test_table_matches_single_operating_points checks the table at VSB 0.5 V and 1.0 V against single ngspice runs. The reset step of the dac_settle bench is not built yet.
   * - R5
     - Without a fixed capacitor, the floating node S swings to -1.2 V or 3.7 V when the low bits go from 000000 to 111111. Its switch then conducts and loses 7 mV to 10 mV of charge (about 9 LSB), depending on the code.
     - high
     - A fixed capacitor C_S of 64 C_u is placed at S, and the bridge is 128/63 C_u nominal.
     - Not built yet. The plan covers it with the 000000 and 111111 transitions in the input sequence of the conversion bench, the extremes of S that it prints and the conversion_codes row.
   * - R6
     - Nothing held the codes at full speed. In a 10 ns slot the recovery of the preamplifier alone took 4.6 ns, and a DAC that met the 40 ns settling row still erred by 55 LSB at the slow corners.
     - high
     - The control runs at 200 MHz with a 15 ns settle slot. The preamplifier outputs are reset while CLKC is low, and sampling is shorter.
     - Not built yet. The plan covers it with the conversion_codes row at every corner and both supply ends, with an MSB step followed by a +0.5 LSB residue in the input sequence.
   * - R7
     - The worst case of a level shifter is slow NMOS with fast PMOS, which this kit names fs (CR6), at VDDA 3.6 V and VDDL 1.62 V. A shifter that switched in 1.8 ns at 3.0 V took 22 ns at 3.3 V and never switched at 3.6 V, and no row ran that corner at 3.6 V.
     - high
     - Shifters are sized at fs, 3.6 V and 1.62 V at both temperatures. The settling and conversion rows run at both supply ends.
     - The decision_time row runs fs_hot and fs_cold at VDDA 3.6 V with VDDL 1.62 V through the CLKC and SAMPLE level shifters of the comparator cell, and comparator_tdec prints both shifter delays (see CR6). The DAC shifters and the settling, supply_current and conversion_codes rows are not built yet.
   * - R8
     - The weight reader maps MIM devices by net name, but rc extraction splits nets into NET__* pieces. Unmapped units would drop without an error and bend the sfdr_gain figure.
     - medium
     - The reader merges NET__* pieces, and it fails on an unmapped MIM device or on a unit count that differs from the sizing JSON.
     - The reader of ``jelsa model`` (src/jelsa/model.py) merges every NET__* piece and resistor-joined name into its net. It fails on a MIM device that maps to no bit, on a unit count that differs from the sizing JSON, on a unit of another size and on a line it can't read. tests/test_model.py reads the cases in tests/cases (dac_extracted_rc.spice gives the same weights as dac_extracted.spice, and dac_missing_unit, dac_garbled and dac_unmapped fail). tests/test_mim_extraction.py reads a small MIM array drawn in Magic and extracted by signoff with c and rc parasitics.
   * - R9
     - On 2 cores, about 130 CPU-minutes put CI at 65 to 80 minutes, over the 60-minute limit. ef_carry alone takes about 13 minutes of serial time.
     - high
     - The budget is kept in CPU-minutes, and the serial path plus half the CPU-minutes must stay at or below 45 minutes. ef_carry is started first.
     - The README records the measured CPU-minutes of each CI stage in its section CI budget. The conversion bench, whose runs dominate the budget, is not built yet.
   * - R10
     - The sizing rule for C_u picks 3.5 fF to 7 fF. With a 1,024- or 4,096-point FFT, or with harmonics out of band, the median shaping gain falls below 10 dB, so the figure depended on the measurement.
     - high
     - The SFDR measurement is fixed at 16,384 coherent conversions, input bin 47, -6.5 dBFS and the largest in-band spur. C_u stays below the ceiling where the median gain falls under 15 dB.
     - The measurement of ``jelsa model`` is fixed in the code (16,384 conversions, bin 47, -6.5 dBFS, OSR 16, no window), and the command has no option that changes it. tests/test_model.py holds the SFDR routine to a two-tone hand case, to spurs beside the signal in both orders, and to spurs just above and below the signal level. The sfdr_gain row waits for the DAC cell and its shaping bench, and the ceiling on C_u for ``jelsa size dac``.
   * - R11
     - At 1x1 um units the LSB shrinks to 0.8 mV. The 0.35 mV of comparator noise is then 0.44 LSB, and the SNDR falls to 73 dB.
     - medium
     - Noise is stated in LSB at the chosen unit. The comparator target is 0.25 mV at 125 °C.
     - At the chosen unit (2x2 um, LSB about 1.05 mV differential) the noise limit of 350 uV is 0.33 LSB and the design target of 250 uV is 0.24 LSB. The noise row (bench comparator_noise, .noise with the preamplifier amplifying and the latch held in reset) holds it at every corner and both supply ends. The worst figure of the signoff run at the close of the comparator issue is 137 uV (0.13 LSB) at fs_hot, VDDA 3.6 V, on the extracted layout. The sndr stretch row is not built yet.
   * - R12
     - Parasitic capacitance on S makes the sub-array weigh less than one main unit. The code gaps that result leave a residue (up to 7 LSB at 30 fF) that is not shaped.
     - medium
     - The bridge is sized for about 3 % sub-array redundancy over the worst extracted parasitic.
     - ``jelsa model`` prints the sub-array redundancy of its draws (sub_redundancy_pct and its least value), and tests/test_model.py holds it to the charge algebra of the bridge. The first-cut sizing/dac.json gives 2.7 % nominal and 2.4 % at the least of 40 draws (``jelsa model --mc 40``). The bridge sizing over the worst extracted parasitic waits for ``jelsa size dac`` and the DAC layout, and the conversion_codes row for the core.

Repairs of the landed comparator
--------------------------------

A review of the extracted comparator found the cases below. Each is repaired at its cause, and each has a row or a bench figure that runs in CI. The figures come from the table that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Outcome
   * - CR1
     - The trip point after a high decision and after a low one differed by 1.0 mV at tt and 1.65 mV at ff_cold 3.6 V. The NOR gates of the SR latch loaded the two latch outputs unequally, through 5.9 fF of layout coupling each side.
     - Each latch output drives two equal inverters (MPU/MNU, then MPW/MNW), whose outputs RX and RY set the NOR SR latch. The second inverters, the SR latch and the output stage sit outside the mirrored core, so that RX, RY, Q and QB run in no channel beside LX and LY.
     - The own row decision_memory searches both trip points to 10 uV inside one ngspice run and holds their difference within 0.1 mV at every corner and both supply ends. It is met (see the table below). One inverter into a NAND SR latch, tried first, left 0.29 mV on the schematic and 0.088 mV on the rc netlist at ff_hot 3.6 V.
   * - CR2
     - The decision-time bench timed only decisions after one of the other sign, read a clock that repeated every 195.1 ns as one of 35 ns, and timed OUTP alone.
     - comparator_tdec runs at the control's timing (20 ns evaluate, 15 ns reset). It times each sign after S+, S-, d+ and d- at 1 mV past the trip point of its own history, and takes the later of the two output edges. ``jelsa.benchpost tdec`` re-checks every search step and fails on a wrong, missing or late decision.
     - The decision_time row is met at every point, at 11.95 ns at worst. tests/test_benchpost.py holds the checks to cases just past each limit.
   * - CR3
     - The latch started 1.1 to 1.6 preamplifier time constants after the short opened, and the short left a gain of about 0.57.
     - The pull-up of the delay inverter is starved by MPKS, a mirror of IBIAS, and two small inverters sharpen the edge before the latch-enable driver. The preamplifier runs at 80 uA with smaller loads (1.5/1 um and 1/1 um) and latch inputs. The short (MNSH) is 12 um wide.
     - The own rows latch_start (at least 2.5 tau) and reset_gain (at most 0.2) are met at every point. comparator_noise checks its time constant against the 63 % point of a step response.
   * - CR6
     - This kit names slow NMOS with fast PMOS "fs", so the shifter's worst case is fs at 3.6 V and not sf as R7 said.
     - R7 is restated. The locked corners already run fs at VDDA 3.6 V with VDDL 1.62 V.
     - comparator_tdec prints both shifter delays at every point. At fs 3.6 V the CLKC shifter takes 0.81 ns and the SAMPLE shifter 1.67 ns (fs_hot), against 1.08 ns and 2.18 ns at their slowest (sf_cold 3.6 V).
   * - CR13
     - The 21 decision-time runs cost about 30 of CI's 47 CPU-minutes. The rc netlist costs 112 CPU-s per simulated microsecond against about 40 for the c netlist, and it holds 122 transistors where the schematic has 69.
     - ``python -m jelsa.rcreduce`` merges the fingers of each device into one instance and removes every resistor node that carries no device terminal, capacitor or port, which leaves 69 devices, 399 resistors and 191 nodes of 122, 1,082 and 883. The decision-time search runs one history at a time and takes each input from the zero of the latch outputs' difference, so it closes after 6 tests after high and 2 after low, where the bisection ran 12 transients of both. Both comparator benches take their steps from the truncation error under a step limit.
     - Against the full rc netlist at tt, ss_hot 3.0 V and ff_cold 3.6 V the reduced one moves the decision time by at most 0.8 ps, the noise by 0.03 %, the memory by 1.7 uV and the latch start by 0.25 %, and costs 2.0 to 2.6 times less per simulated microsecond at the same step (README, Comparator extraction). On a clean clone the three comparator benches cost 8.9 CPU-minutes against their allocation of 10, and the whole .ci/run 22.3 CPU-minutes where it took 59.3 before (README, CI budget). ``signoff run`` gives every comparator row the verdict that it had before on the reduced netlist. tests/test_rcreduce.py holds the reduction to hand cases (a chain, a star, nodes that must stay, fingers that must stay apart, a limit just inside and just past 2 kOhm, bad inputs), and tests/test_benchpost.py holds the search's re-check to cases just inside and outside its bracket and its closing width.
   * - PR7
     - At full coverage the plan's budget read 83 to 150 CPU-minutes, over the 45-minute target on 2 cores.
     - An allocation per bench, and each issue records its measured figure.
     - The README's CI budget gives each bench and build step with its runs, its measured CPU time and the plan's allocation, measured on a clean clone.
   * - PR3
     - No comparator device was simulated with wire resistance.
     - ``make`` builds build/extracted/comparator_rc.spice (wire resistance on every net but the supplies, with the capacitors of Magic's c netlist), and the comparator cell signs off on it through ``extracted``.
     - Every comparator row runs on the rc netlist, reduced since CR13 to 399 resistors from Magic's 1,082. Against Magic's c netlist it adds about 0.1 ns to the decision time and 3 % to the noise at tt, ss_hot and ff_cold (README, Comparator extraction).

The "after" figures are the worst over the nine corners and both supply ends, from ``signoff run signoff/adc_core.toml`` on the rc netlist in the working tree of the comparator-repair issue. The "before" figures are those of the landed cell: the memory from the new comparator_tdec on its c netlist at tt, latch_start and reset_gain from the review, and the rest from the CI run of the comparator issue.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Where
   * - decision_memory
     - 1.10 mV
     - 0.029 mV
     - tt, 3.6 V
   * - latch_start
     - 1.11 tau
     - 3.19 tau
     - sf_hot, 3.0 V
   * - reset_gain
     - about 0.57
     - 0.13
     - fs_hot, 3.0 V
   * - decision_time
     - 9.99 ns
     - 11.95 ns
     - ss_hot, 3.0 V
   * - noise
     - 137 uV
     - 165 uV
     - ff_hot, 3.0 V
   * - preamplifier time constant, pole and step
     - not measured
     - 1.79 ns and 1.88 ns
     - ss_hot, 3.0 V

Noise proof at every corner
---------------------------

A review after the comparator's repairs found the noise proof unsound in the cases below. Each is fixed at its cause, and the static case now runs in CI at all nine corners, in the run of comparator_noise at each corner's own supply.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - CR8
     - The static bench clocked at 12 ns and read OUTP 7.7 ns after the edge, before the repaired latch crosses, so it counted stale decisions.
     - The static case runs at the control's timing from sizing/dac.json and reads each decision where CLKC falls.
     - ``jelsa.noisefit`` fails a window without an LX or LY crossing of VDDA/2 (tests/test_noisefit.py). Every corner below reads 150 decisions a level.
   * - CR9
     - The trnoise amplitude was sized on a noise bandwidth that its 0.30 ns steps do not fill, and delivered 0.876 of the .noise figure at tt.
     - The input source's own density, weighted by the .noise gain shape, sets its amplitude.
     - comparator_source at tt delivers 1.005 of the .noise figure (table below). tests/test_trrandom.py holds the source through an RC to its closed form within 5 %.
   * - CR4
     - The source did not repeat under a fixed seed, the latch had no noise source, and the case was not in CI.
     - Every source is trrandom. Each latch device gets a G source sized from a replica's noise at the latch bias.
     - Two runs at tt printed the same figures. The rows noise_static and decision_sigma run at every corner (table below).
   * - CR5
     - The input capacitance per side was reported at half its value.
     - ``jelsa.benchpost charge`` reports the capacitance that one input sees.
     - A hand deck in tests/test_benchpost.py reads 30 fF for 30 fF to ground on each input and for 15 fF between them. The row reads 52.2 fF and stays pending.
   * - PR2
     - A .noise figure of 0.32 mV can pass while the decision noise is 0.36 mV, and 200 decisions a level leave a 6.6 % error.
     - Levels at 1.57 .noise sigmas about the trip point found with the sources off, 150 decisions each, and the own row decision_sigma.
     - decision_sigma is met at 163.0 uV at worst. noise_static_error prints 7.41 % to 7.55 %.
   * - PR1
     - The budget left no room for the static case and the conversion bench together.
     - The static case runs only in the run at each corner's own supply, sized by the statistics that it needs.
     - It costs 171 to 215 CPU-s a corner against 270 (README, CI budget). The conversion bench is not built yet.

The figures at tt come from single runs of the bench and its variants.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Figure
   * - .noise figure
     - 143.3 uV
   * - Delivered by the sized input source (comparator_source, 10 us)
     - 144.1 uV (ratio 1.005)
   * - Decision sigma with every source
     - 132.8 uV, ratio 0.927
   * - Decision sigma without the latch sources
     - 132.8 uV (the same counts, with 8 of the 300 decisions changed)
   * - Decision sigma of the latch sources alone
     - 31.3 uV, standard error 7.9 %

The worst figures over the nine corners come from ``signoff sim signoff/adc_core.toml comparator_noise`` in the working tree of the noise-proof issue.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Limit
     - Where
   * - noise_static
     - 0.894 and 1.028
     - 0.8 to 1.25
     - ss_cold and sf_cold
   * - decision_sigma
     - 163.0 uV
     - 350 uV
     - ff_hot
   * - noise_static_error (stretch)
     - 7.55 %
     - 8 %
     - tt
   * - pair_input_cap
     - 52.2 fF, unmet
     - 34 fF
     - ff_cold, SAMPLE high

Review of the repairs
---------------------

One reviewer, given only the requirements, the plan and a list of the repairs (the 80 uA tail, one inverter per latch output into a NAND SR latch, the starved delay, the own rows and the rc netlist), worked the cases below. The reviewer found every repair sound. The buffers were changed after the review to two inverters into a NOR SR latch (CR1).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - ID
     - Finding
     - Severity
     - What was done
   * - DR1
     - The first-cut predictions come from the schematic, without the wiring that roughly halves the drawn cell's speed, and the plan's budget gives the comparator 50 uA against the 80 uA tail now.
     - high
     - The first cut now simulates the schematic with a wire-load estimate fitted on the cell drawn before this repair, and both prediction rows are met (13.4 % and 3.1 % at worst). The tail current stays inside the 250 uA row, and the supply_current rows wait for the conversion bench.
   * - DR2
     - No row holds the fitted decision sigma to 350 uV, which the plan's review (PR2) asked for.
     - medium
     - The own row decision_sigma holds the fitted decision sigma to 350 uV at every corner (see Noise proof at every corner).
   * - DR3
     - The memory row must force each history with a decision of its own, and a saturating residue should be among the histories.
     - medium
     - Each test of the search follows a saturating decision (1 V) of its history. The timing run also takes d after d, so a 1 mV history is timed, but the memory search uses the saturating history only.
   * - DR4
     - latch_start measured between half-supply crossings can pass while the real interval is shorter, because the short opens later and the latch tail conducts earlier than those crossings, and the latch-enable edge was slow.
     - medium
     - The interval now runs from CKB at a quarter of VDDA to LEB a quarter of VDDA below the supply, both ends shortening it, and two inverters sharpen the LEB edge. latch_start runs at both supply ends.
   * - DR5
     - A tail switched at the mirror gate would recover slowly after sampling.
     - medium
     - The tail is cut by a series switch (MPTS) and the mirror gate never moves. comparator_tdec times the first decision after sampling.
   * - DR6
     - A decision of the same sign as the one before leaves the outputs unchanged, so a latch that never decides would pass.
     - medium
     - ``jelsa.benchpost tdec`` fails such a decision when its latch output never crosses VDDA/2 in the window (case missing_latch in tests/test_benchpost.py).
   * - DR7
     - The losing latch output rises with the common mode and may cross the buffer threshold, so that both SR inputs fall for a moment.
     - low
     - ``jelsa.benchpost tdec`` fails a decision whose losing latch output crosses VDDA/2 in the window.
   * - DR8
     - The smaller load devices raise the input-referred offset, possibly over the 2 mV stretch row.
     - low
     - Open. The offset stretch row's mismatch bench is not built yet.
   * - DR9
     - The plan's comparator section still says that the comparator is extracted with capacitance only, and the corners' res and cap settings should be stated for the rc netlist.
     - low
     - Open in part. The plan is outside this repository. The rc netlist holds the wiring R and C of one nominal extraction, and a corner's res and cap settings select the kit's device models only, so the wiring itself is not varied over the corners.

Cases from a second review of the plan
--------------------------------------

A second review of the plan raised four cases by reading the plan and the specification. Each row gives the case and what was done with it here.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 50

   * - Case
     - Failing case
     - Status
     - What was done
   * - 1
     - The latch is released on the same CLKC edge as the preamplifier outputs, so it regenerates from a preamplifier output that has had no time to grow. At a gain of about 1.5 instead of 5, the latch noise pushes the total to about 0.39 mV. The noise bench measures a state (short released, latch in reset) that never occurs in operation.
     - fixed
     - The output short (MNSH) opens on the level-shifted clock edge, and the latch starts from a delayed copy of the clock (CKB, CKD, LEB). The delay inverter's pull-up is starved from IBIAS, so the delay follows the preamplifier's bias, and the own row latch_start holds it to at least 2.5 preamplifier time constants (CR3). The state of the noise bench (short released, latch held in reset) is the state during that delay.
   * - 2
     - Neither noise row contains the noise of the latch. The .noise run holds the latch in reset, and the transient case takes its trnoise source from the same .noise result, so a noisy latch passes both rows.
     - still open
     - The static case runs in CI at every corner at the control's timing, with trrandom sources at the input and at the latch devices (see Noise proof at every corner). The first bench's ratio of 1.71 came from stale decisions (CR8).
   * - 3
     - Cutting conversions per run cannot meet the CI time rule, and with one or two conversions per point the code row, which removes the mean difference, reads near zero. The carries and steps that need a previous conversion are lost as well.
     - not built yet
     - The conversion bench is not built. Its pending row carries the rule that the listed input sequence is the minimum at every point and that conversions are never cut below it.
   * - 4
     - The shaper output is not specified as differential at 1.25 V common mode, and no bench loads it with the switched 680 fF per side of the ADC input. A single-ended output moves the common mode to about 1.79 V, where the comparator tail has no headroom.
     - not built yet
     - The CSA is not built. Its pending row carries the rule of a differential shaper output at 1.25 V common mode that settles the switched 680 fF per side within 50 ns, with that sampling load in the CSA pulse, noise and supply benches.

Review of the comparator's changes to the plan
----------------------------------------------

Building the comparator changed the plan in six places. One reviewer, given only the requirements, the plan and the list of changes, read them and worked the cases below. The changes are:

- C1. The comparator is extracted with capacitance only (parasitics = "c"), not rc. Magic's rc extraction gave about 2,900 resistors, some of a few milliohms, and a 140 ns decision-time transient took 620 s at 30 Newton iterations a timepoint, against 2 s on the c netlist. On the same layout at tt and VDDA 3.0 V the two netlists gave 8.45 ns and 8.19 ns for the falling decision.
- C2. The cell holds a SAMPLE level shifter. The tail is cut by a series PMOS (MPTS), and TAIL is clamped to VSSA (MNTO) while SAMPLE is high.
- C3. The output short opens on the level-shifted clock edge, and the latch starts from a delayed copy of the clock.
- C4. The noise bench forces the latch enable high through 1 ohm, so .noise sees the state between the clock edge and the latch start.
- C5. The decision-time bench measures 1 mV past the comparator's own trip point, found on a slow ramp, because the first extracted layout had a systematic offset of about 2.4 mV.
- C6. The static transient case of the noise_static row is not run in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - ID
     - Finding
     - Severity
     - What was done
   * - D1
     - C1 is sound for a cell of this size, but it leaves out wire resistance and the res corners, and the case for it should show the rc and c figures of the same run.
     - low
     - Replaced by PR3. The comparator now signs off on its own rc netlist, which takes the res corners and wire resistance of every net but the supplies.
   * - D2
     - With TAIL at 0 V the off pair's gate charge is nearly linear at 27 °C (third harmonic near -119 dBc), but at 125 °C the accumulation knee moves into the input swing, giving about -76 dBc at fs_hot and -80 dBc at ff_hot. The off pair also loads the top plate with more than its on-state capacitance.
     - medium
     - The sampling_charge row measures the effect (0.38 fC at fs_hot, against a 0.5 fC limit), and pair_input_cap takes the larger of the held and on-state capacitance (26 fF). The frontend_hd3 stretch row is not built yet.
   * - D3
     - No bench timed the first decision after sampling, when TAIL must climb from 0 V, and the series switch costs tail headroom.
     - medium
     - The decision-time bench times a decision after a 50 ns sampling phase and the 20 ns reset (tdec_after_sampling_low_ns), 1 mV past the mean trip point. The switch headroom is not measured separately.
   * - D4
     - After layout the decision time roughly doubles, so a schematic-level prediction misses the 25 % prediction row.
     - high
     - The first cut now simulates the schematic with a wire-load estimate fitted on the previously drawn cell (see the README, First-cut predictions). decision_time_prediction is met at 13.4 % at worst (ff_cold) and noise_prediction at 3.1 % (ss_hot).
   * - D5
     - .noise with the latch held in reset gives the settled preamplifier noise. At a latch delay of two to three preamplifier time constants the decision sees 2 % to 25 % more, depending on corner.
     - medium
     - The 1.71 of the first static bench came from stale decisions (CR8). At the control's timing the static case reads 0.894 to 1.028 times the .noise figure over the nine corners, in CI.
   * - D6
     - If the forced latch-enable node were misnamed in the extracted netlist, the source would land on a new floating node, and .noise would run with the latch enabled without an error.
     - low
     - The noise bench prints the higher latch output at the operating point, and the own row noise_latch_reset holds it under 0.1 V.
   * - D7
     - Measuring from the trip point is sound, but a 10 mV prior input does not test recovery from a saturating residue, and the offset itself is held by no row.
     - medium
     - The prior input is now 1 V. The ramp search is replaced by a search of the trip point after a high and after a low decision, to 10 uV, inside the one ngspice run of the bench (a bisection at first, guided by the latch outputs since CR13). Their mean is the stretch row trip_point, and their difference is held within 0.1 mV by the own row decision_memory.
   * - D8
     - C6 removes the only check on the noise figure. Two levels at 1.5 sigma about the trip point with 200 decisions each would give about 7 % sigma error, still over the CI budget at about 24 CPU-minutes.
     - medium
     - The static case runs in CI at every corner with 150 decisions at each of two levels, at 171 to 215 CPU-s a corner (see Noise proof at every corner).
