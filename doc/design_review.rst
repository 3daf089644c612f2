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
     - While SAMPLE is high, MPTS opens the tail branch of the preamplifier and MNTO clamps the common source (TAIL) to VSSA, which holds both pair devices off so that their gate charge follows the input linearly. The bench comparator_sampling measures this and two own rows hold it at every corner (see below), and the other half, the frontend_hd3 stretch row on the extracted core, is not built yet.
   * - R2
     - The kit's Magic generator draws cap_mim_m3_1 no smaller than 2x2 um, so a 1x1 um unit in the schematic meets a 2x2 um device in the layout and LVS fails on every unit. The plan's loads and LSB mixed the two sizes.
     - high
     - C_u is 2x2 um (9.2 fF) unless units are drawn directly. Loads, LSB and kT/C are restated for 2x2 um.
     - Not built yet. The plan covers it with signoff lvs on dac and a pytest case that the sizer never writes a unit the generator cannot draw.
   * - R3
     - The decision time was measured without the CLKC level shifter, which takes up to 3 ns at a slow corner. A 15 ns comparator then left 2 ns of the 20 ns window.
     - medium
     - The comparator cell contains its clock level shifter and output stage. The decision time runs from the VDDL clock edge.
     - The comparator cell contains its CLKC level shifter (nfet_01v8 pull-downs, nfet_g5v0d10v5 cascodes with their gates at VDDL and cross-coupled pfet_g5v0d10v5 pull-ups). The decision_time row holds the largest decision time of the bench comparator_tdec (see below) at every corner and at VDDA 3.0 V and 3.6 V on the extracted layout.
   * - R4
     - The PMOS half of the VCM transmission gate is off at the slow corners (25 kOhm to GOhm). The switches run at VSB 1.25 V to 1.9 V, outside the table grid of 0 V to 1 V.
     - medium
     - The VCM switch is a single NMOS. The tables sweep VSB from 0 V to 2.5 V.
     - The g5v0d10v5 tables sweep VSB from 0 V to 2.5 V in 0.5 V steps, and two tests in tests/test_tables.py read them (see the tests below). The reset step of the dac_settle bench is not built yet.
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
     - The reader of ``jelsa model`` (src/jelsa/model.py) merges every NET__* piece and resistor-joined name into its net. It fails on a MIM device that maps to no bit, on a unit count that differs from the sizing JSON, on a unit of another size and on a line it can't read, and two test files cover it (see the tests below).
   * - R9
     - On 2 cores, about 130 CPU-minutes put CI at 65 to 80 minutes, over the 60-minute limit. ef_carry alone takes about 13 minutes of serial time.
     - high
     - The budget is kept in CPU-minutes, and the serial path plus half the CPU-minutes must stay at or below 45 minutes. ef_carry is started first.
     - The README records the measured CPU-minutes of each CI stage in its section CI budget. The conversion bench, whose runs dominate the budget, is not built yet.
   * - R10
     - The sizing rule for C_u picks 3.5 fF to 7 fF. With a 1,024- or 4,096-point FFT, or with harmonics out of band, the median shaping gain falls below 10 dB, so the figure depended on the measurement.
     - high
     - The SFDR measurement is fixed at 16,384 coherent conversions, input bin 47, -6.5 dBFS and the largest in-band spur. C_u stays below the ceiling where the median gain falls under 15 dB.
     - The measurement of ``jelsa model`` is fixed in the code (16,384 conversions, bin 47, -6.5 dBFS, OSR 16, no window) and cannot be changed by any option of the command, and tests/test_model.py holds its SFDR routine to hand cases (see the tests below). The sfdr_gain row waits for the DAC cell and its shaping bench, and the ceiling on C_u for ``jelsa size dac``.
   * - R11
     - At 1x1 um units the LSB shrinks to 0.8 mV. The 0.35 mV of comparator noise is then 0.44 LSB, and the SNDR falls to 73 dB.
     - medium
     - Noise is stated in LSB at the chosen unit. The comparator target is 0.25 mV at 125 °C.
     - The noise row (bench comparator_noise, .noise with the preamplifier amplifying and the latch held in reset) holds the noise at every corner and both supply ends, and the static case holds the decision sigma itself to 350 uV (own row decision_sigma). The figures in LSB are given below, and the sndr stretch row is not built yet.
   * - R12
     - Parasitic capacitance on S makes the sub-array weigh less than one main unit. The code gaps that result leave a residue (up to 7 LSB at 30 fF) that is not shaped.
     - medium
     - The bridge is sized for about 3 % sub-array redundancy over the worst extracted parasitic.
     - ``jelsa model`` prints the sub-array redundancy of its draws (sub_redundancy_pct and its least value, given below), and tests/test_model.py holds it to the charge algebra of the bridge. The bridge sizing over the worst extracted parasitic waits for ``jelsa size dac`` and the DAC layout, and the conversion_codes row for the core.

The bench comparator_sampling (xschem/tb_comparator_sampling.sch) drives a slow differential ramp of 1.1 V span at 1.25 V common mode, once with SAMPLE high and once with SAMPLE low, and prints the figures that the own rows of signoff/adc_core.toml below hold at every corner (R1).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure printed
     - Limit
   * - sampling_charge
     - largest departure of the differential input charge from its straight-line fit (charge_error_held_fc and charge_error_on_fc)
     - at most 0.5 fC with SAMPLE high (about 1.2 fC with the tail on)
   * - pair_input_cap
     - input capacitance per side, the larger of SAMPLE high and low
     - at most 34 fF (5 % of the 680 fF top plate)

The bench comparator_tdec runs at the operating timing of the SAR control and times each decision from the VDDL clock edge at the CLKC port of the cell, 1 mV past the trip point that follows the decision before it, and prints the figures below (R3).

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured as
   * - decision time where OUTP and OUTN change
     - the later of the two at VDDL/2
   * - decision time where OUTP and OUTN hold
     - the rising latch output (LX or LY) at VDDA/2
   * - shifter_clkc_ns
     - delay of the CLKC level shifter
   * - shifter_sample_ns
     - delay of the SAMPLE level shifter

pytest runs the cases below for R4, R8 and R10.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - ID
     - Test
     - Case
   * - R4
     - test_vcm_switch_bias_is_inside_the_grid (tests/test_tables.py)
     - An NMOS switch at VSB 1.25 V and 1.9 V, with its gate at 3.0 V, at ss and 125 °C reads 5.0 kOhm and 477 kOhm for one 2 um finger.
   * - R4
     - test_table_matches_single_operating_points (tests/test_tables.py)
     - The table at VSB 0.5 V and 1.0 V is checked against single ngspice runs.
   * - R8
     - tests/test_model.py
     - Of the cases in tests/cases, dac_extracted_rc.spice gives the same weights as dac_extracted.spice, and dac_missing_unit, dac_garbled and dac_unmapped fail.
   * - R8
     - tests/test_mim_extraction.py
     - A small MIM array drawn in Magic and extracted by signoff with c and rc parasitics is read.
   * - R10
     - tests/test_model.py
     - The SFDR routine is held to a two-tone hand case, to spurs beside the signal in both orders, and to spurs just above and below the signal level.

At the chosen unit (2x2 um, LSB about 1.05 mV differential) the noise reads as below in LSB, with the worst figure taken on the reduced rc netlist in the run of the README's Comparator figures (R11).

.. list-table::
   :header-rows: 1

   * - Figure
     - Noise
     - LSB
   * - noise limit
     - 350 uV
     - 0.33
   * - design target
     - 250 uV
     - 0.24
   * - worst of the noise row (ff_hot, VDDA 3.0 V)
     - 164.6 uV
     - 0.16

``jelsa model --mc 40`` on the first-cut sizing/dac.json gives the sub-array redundancy below (R12).

.. list-table::
   :header-rows: 1

   * - Draw
     - Sub-array redundancy
   * - nominal
     - 2.7 %
   * - least of 40 draws
     - 2.4 %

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
     - The own row decision_memory searches both trip points to 10 uV inside one ngspice run and holds their difference within 0.1 mV at every corner and both supply ends, and it is met (see the before and after figures below). One inverter into a NAND SR latch, tried first, left 0.29 mV on the schematic and 0.088 mV on the rc netlist at ff_hot 3.6 V.
   * - CR2
     - The decision-time bench timed only decisions after one of the other sign, read a clock that repeated every 195.1 ns as one of 35 ns, and timed OUTP alone.
     - comparator_tdec runs at the control's timing (20 ns evaluate, 15 ns settle) and times each sign after S+, S-, d+ and d- at 1 mV past the trip point of its own history, taking the later of the two output edges. ``jelsa.benchpost tdec`` re-checks every search step and fails on a wrong, missing or late decision.
     - The decision_time row is met at every point, at 11.95 ns at worst. tests/test_benchpost.py holds the checks to cases just past each limit.
   * - CR3
     - The latch started 1.1 to 1.6 preamplifier time constants after the short opened, and the short left a gain of about 0.57.
     - The pull-up of the delay inverter is starved by MPKS, a mirror of IBIAS, and two small inverters sharpen the edge before the latch-enable driver. The preamplifier runs at 80 uA with smaller loads (diodes of 3/1 um in two fingers and cross-coupled devices of 2/1 um) and latch inputs, and the short (MNSH) is 12 um wide.
     - The own rows latch_start (at least 2.5 tau) and reset_gain (at most 0.2) are met at every point. comparator_noise checks its time constant against the 63 % point of a step response.
   * - CR6
     - This kit names slow NMOS with fast PMOS "fs", so the shifter's worst case is fs at 3.6 V and not sf as R7 said.
     - R7 is restated. The locked corners already run fs at VDDA 3.6 V with VDDL 1.62 V.
     - comparator_tdec prints both shifter delays at every point (see below).
   * - CR13
     - The 21 decision-time runs cost about 30 of CI's 47 CPU-minutes. The rc netlist costs 112 CPU-s per simulated microsecond against about 40 for the c netlist, and it holds 122 transistors where the schematic has 69.
     - ``python -m jelsa.rcreduce`` merges the fingers of each device into one instance and removes every resistor node that carries no device terminal, capacitor or port. The decision-time search runs one history at a time and takes each input from the zero of the latch outputs' difference, and both comparator benches take their steps from the truncation error under a step limit.
     - The reduction, its effect on the figures, the search and the CI cost are given below, and ``signoff run`` gives every comparator row the verdict that it had before on the reduced netlist. tests/test_rcreduce.py holds the reduction to hand cases (a chain, a star, nodes that must stay, fingers that must stay apart, a limit just inside and just past 2 kOhm, bad inputs), and tests/test_benchpost.py holds the search's re-check to cases just inside and outside its bracket and its closing width.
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

comparator_tdec prints the shifter delays below (CR6).

.. list-table::
   :header-rows: 1

   * - Shifter
     - fs_hot, 3.6 V
     - Slowest (sf_cold, 3.6 V)
   * - CLKC
     - 0.81 ns
     - 1.08 ns
   * - SAMPLE
     - 1.67 ns
     - 2.18 ns

``python -m jelsa.rcreduce`` leaves the counts below of the full rc netlist (CR13).

.. list-table::
   :header-rows: 1

   * - Count
     - Full rc netlist
     - Reduced
   * - devices
     - 122
     - 69
   * - resistors
     - 1,082
     - 399
   * - nodes
     - 883
     - 191

Because it takes each input from the zero of the latch outputs' difference, the decision-time search of comparator_tdec closes after the tests below, against the transients that the bisection ran (CR13).

.. list-table::
   :header-rows: 1

   * - History
     - Tests of the search
     - Transients of the bisection
   * - after high
     - 6
     - 12
   * - after low
     - 2
     - 12

Against the full rc netlist at tt, ss_hot 3.0 V and ff_cold 3.6 V the reduced netlist moves the figures below (README, Comparator extraction).

.. list-table::
   :header-rows: 1

   * - Figure
     - Reduced against full
   * - decision time
     - by at most 0.8 ps
   * - noise
     - by 0.03 %
   * - memory
     - by 1.7 uV
   * - latch start
     - by 0.25 %
   * - cost per simulated microsecond at the same step
     - 2.0 to 2.6 times less

On a clean clone the CI run costs the CPU-minutes below (README, CI budget).

.. list-table::
   :header-rows: 1

   * - Part
     - CPU-minutes
     - Against
   * - three comparator benches
     - 8.9
     - their allocation of 10
   * - whole .ci/run
     - 22.3
     - 59.3 before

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

Repairs of tests, own checks and documents
------------------------------------------

A mutation review of the own checks and a reading of the documents against the files found the cases below. Each mutation was applied to a copy of the module, never to the product, and the test named fails on it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - CR11
     - ``pytest.approx`` with ``rel`` keeps an absolute tolerance of 1e-12, so assertions on farads or A^2/Hz passed whatever the value.
     - Small quantities are compared in fF, pA^2/Hz or uV, or with ``abs=0``, in every test file.
     - test_thermal_noise_matches_a_single_noise_run fails on a doubled or negated thermal density, and test_cap_corners_of_the_kit on MIM farads scaled by 1.01.
   * - CR12
     - Two disagreeing extractions merged without error, the E_tot sign and the tables' Cgd were never held to a hand value or the kit, the cache key omitted the code, ``fit-wiring`` and bad DAC resistors were untested, and a hung test stalled CI.
     - A case for each, a hash of the sweep code in the cache key, loop bounds by count in the rc merge and reduction, and a 600 s time-out per test in tests/conftest.py.
     - See the mutation table below.
   * - CR14
     - The benches retyped the control timing, and the documents contradicted the files in six places.
     - xschem/gen_benches.py reads the timing from sizing/dac.json. The load size, worst noise, static ratio, slot name, static bench and load time now say what the files and runs show.
     - tests/test_schematics.py holds the committed benches to the generator's output.
   * - CR7
     - Three guard-ring mutations and two just-past limits survived, and a failed simulation or a nan passed the first cut.
     - Layout cases for each guard-ring mutation, cases just past the fit's sigma range and the charge fit's ten rows, and the first cut fails on a failed run or an unusable figure.
     - See the mutation table below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Mutation
     - Test that fails
   * - thermal density of src/jelsa/lookup.py doubled or negated
     - test_tables.py::test_thermal_noise_matches_a_single_noise_run (11 failures)
   * - ``-cgd + cgdo`` changed to ``-cgd - cgdo`` in src/jelsa/tables.py
     - test_tables.py::test_capacitances_match_single_operating_points (-0.606 fF against 0.608 fF)
   * - sweep code changed under an old cache entry
     - test_tables.py::test_old_cache_entry_is_not_served_after_a_code_change
   * - raise for one rc net that is two c nets dropped (src/jelsa/rcnetlist.py)
     - test_rcnetlist.py::test_rc_net_that_is_two_c_nets_fails
   * - raise for a resistor in the c netlist dropped
     - test_rcnetlist.py::test_resistor_in_the_c_netlist_fails
   * - arguments of the in-band ratio swapped (src/jelsa/model.py)
     - test_model.py::test_etot_inband_figure_of_a_first_difference (+25.37 dB against -25.37 dB)
   * - residual sign of ``fit-wiring`` flipped, rms over n - 1, worst net without abs
     - test_firstcut.py::test_fit_wiring_reports_residuals_on_a_hand_netlist
   * - negative or garbled resistor in a DAC netlist read without error
     - test_model.py::test_reader_refuses_committed_bad_cases
   * - root search of the rc merge or reduction without its bound
     - test_rcnetlist.py::test_merge_stops_a_root_search_that_never_ends and test_reduce_stops_an_elimination_that_never_ends
   * - ``signal.alarm`` removed from tests/conftest.py
     - test_rcnetlist.py::test_conftest_fails_a_test_that_runs_too_long
   * - guard-ring well-hole test replaced by an overlap test
     - test_guardring.py::test_layout_case[ntap_left_gate] and [ptap_corner_spur]
   * - ``enclosing_hole(ptap, well)`` replaced by ``enclosing_hole(ptap, gates)``
     - test_guardring.py::test_layout_case[ptap_corner_spur]
   * - n-tap taken without its n+ implant
     - test_guardring.py::test_layout_case[ntap_pplus]
   * - sigma-range check of ``jelsa.noisefit`` replaced by ``if False:``
     - test_noisefit.py::test_sigma_near_five_spans and test_sigma_near_a_five_hundredth_of_the_span
   * - row minimum of ``jelsa.benchpost`` charge fit changed from 10 to 2
     - test_benchpost.py::test_charge_needs_ten_rows[9-False]

The tables' noise check has one listed miss (README, Listed misses). ``jelsa.noisefit`` now finds the probit maximum with scipy's BFGS on the normal distribution's log tails, and gives the same decision sigma as the grid search it replaces on the static case at tt (132.824 uV).

DAC sizing, schematic and settling
----------------------------------

The plan's review asked for the first three cases below on the DAC. `jelsa size dac` and the DAC's schematic and settling bench answer them at schematic level. The bench runs in CI at about five times its allocation (README, CI budget).

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - PR4
     - Only the 40 ns row, a prediction row and a one-pole hand check held the DAC, and all pass at 5 ns while every bit must settle inside the 15 ns slot.
     - The own row settle_slot holds settle_ns to 12 ns from the VDDL control edge at every corner and both supply ends.
     - On the schematic the worst step (the MSB) settles in 10.07 ns at ss_hot 3.0 V. tests/test_dacsettle.py holds one real settle time to a hand calculation from the switch's on-resistance (0.555 ns against 0.458 ns).
   * - PR5
     - The DAC's shifters were held to 3 ns only at fs 3.6 V.
     - dac_settle prints the slowest edge of all 25 shifters at every corner and both supply ends, held by the own row shifter_delay at 3 ns.
     - The slowest edge takes 2.16 ns at sf_hot 3.0 V on the schematic.
   * - PR6
     - A one-plate C_S and bridge change their ratio to the units across the MIM corners, so the redundancy fell to 1.40 % and node S reached -24 mV.
     - C_S is 64 units and the bridge 2 units and a string of 8, and `jelsa size dac` checks both at the three MIM corners.
     - tests/test_sizedac.py. The committed sizing reads 3.46 %, 3.65 % and 3.81 % redundancy (sigma 0.18 % to 0.20 %) and node S from 0.021 V to 2.479 V.
   * - PR7
     - With VDDL at 0 V and VDDA up, every shifter output rises to VDDA and each bit shorts VREFP to VREFN.
     - The README's DAC section says that VDDL must be up whenever VDDA and the references are.
     - None (documents only).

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
     - Open in part (the plan is outside this repository). The rc netlist holds the wiring R and C of one nominal extraction, and a corner's res and cap settings select the kit's device models only, so the wiring itself is not varied over the corners.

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
     - The latch is released on the same CLKC edge as the preamplifier outputs, so it regenerates from a preamplifier output that has had no time to grow, and at a gain of about 1.5 instead of 5 the latch noise pushes the total to about 0.39 mV. The noise bench measures a state (short released, latch in reset) that never occurs in operation.
     - fixed
     - The output short (MNSH) opens on the level-shifted clock edge, and the latch starts from a delayed copy of the clock (CKB, CKD, LEB), so that during that delay the comparator is in the state of the noise bench (short released, latch held in reset). The delay inverter's pull-up is starved from IBIAS, so the delay follows the preamplifier's bias, and the own row latch_start holds it to at least 2.5 preamplifier time constants (CR3).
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
     - The prior input is now 1 V, and the ramp search is replaced by a search of the trip point after a high and after a low decision, to 10 uV, inside the one ngspice run of the bench (a bisection at first, guided by the latch outputs since CR13). Their mean is the stretch row trip_point, and the own row decision_memory holds their difference within 0.1 mV.
   * - D8
     - C6 removes the only check on the noise figure. Two levels at 1.5 sigma about the trip point with 200 decisions each would give about 7 % sigma error, still over the CI budget at about 24 CPU-minutes.
     - medium
     - The static case runs in CI at every corner with 150 decisions at each of two levels, at 171 to 215 CPU-s a corner (see Noise proof at every corner).
