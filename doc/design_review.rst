Design review
=============

Before design work the plan was read against the requirements alone, by working concrete cases through
it by hand, and a second such reading added the cases R1 to R5. A third reading, of the first landing
and of the plan for layout and model, added the cases 11 to 18. Case 19 was found by the model bench's own runs.
A fourth reading, of the drawn op-amp and model landing with held-out runs and of the plan beyond the
specification, added the cases 20 to 30, of which 28 belongs to the fourth-order cascade. A fifth reading, of the bottom-plate landing and
of the plan for the cost of proof, added the cases 31 to 36, and a DC run with trim codes held across
temperature and supply, outside the project's benches, added case 37. The table keeps each case that held,
the fix that went into the design, the test or run that covers it and where it stands now. Figures
quoted in the state column that say extracted are from the last CI run named in the README, with the
drawn op-amp extracted; the others are from the schematic runs of the first landing or from the runs
that the row names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - Trim units mirrored from the beta multiplier lose 20 to 40% of their reach from 27 to -40 C,
       so five sigma at tt is only three to four sigma at slow.
     - serious
     - DAC units mirror itrim, a vref/RT current from the bias cell, so the step goes as vref RB/RT.
       The range is set at the slow corner with margin.
     - opamp_offset and opamp_trim at every corner, goal trim_coverage
     - met: trim_coverage 1.29, set by fast (reach 4.94 mV, sigma 0.76 mV); the step is 0.160, 0.166 and 0.159 mV at tt, slow and fast
   * - 2
     - In the open-loop decision CA stays across the op-amp and the inverting input reaches vref through
       the cal switch, so the decision gain at slow is only 210 to 460 and a plain logic threshold
       costs up to 0.5 mV.
     - serious
     - Auto-zeroed sign buffer, and eight transmission gates in parallel for the cal switch
       (Rcal CA 0.37 ns at slow, a little above the 0.3 ns aimed for).
     - ``make trip`` (op-amp, DAC, CA, cal and zero switches and sign buffer, residual stepped
       in 20 uV steps), filter_enable at every corner
     - met: the sign flips within 7.3 uV of zero effective offset for both op-amps at tt, slow and fast; calibrated offsets 0.12 to 0.29 mV on the schematic, 0.11 to 0.26 mV extracted
   * - 3
     - A sign-only search leaves up to a whole step, and an MSB half a unit off makes the mid-code
       step 1.5 steps.
     - major
     - A permanent half unit centres the result. Unit devices are 20 um long, so the MSB stays within a
       quarter step.
     - opamp_trim prints the step at each corner
     - met: step 0.160, 0.166 and 0.159 mV at tt, slow and fast
   * - 4
     - At the kit's 82 mV/dec slope gm/ID is near 14.5 /V, not the square law's 22 /V, so gm1 and GB
       are overstated.
     - serious
     - VEB is defined as 2 ID/gm with current density from an ngspice characterisation of the kit's
       devices.
     - ``make gbw`` compares gm1, GB and slew rate with the sizing script at each corner
     - met on the second of three attempts: the script evaluates the drawn op-amp with C1, Cgd5, the output conductances and the tail node on the falling edge; gm1 within 1.2%, GB within 4.2% and slew rate within 3.9% at tt, slow and fast (schematic); one run on Magic's full extraction gave GB within 5.2% and slew rate within 9.4%
   * - 5
     - A bilinear numerator needs input capacitors of 0.2 to 0.3 unit, and rounding them moves the
       corner by 2.5% or more.
     - serious
     - Fleischer-Laker low-pass with no direct input capacitors, poles solved for a maximally flat
       500 kHz corner, whole-unit sets searched near those poles.
     - tests/test_coefficients.py, filter_tones
     - met: ideal corner 499.1 kHz, transistors 502.0 to 503.6 kHz
   * - 6
     - With en tied high at power-up the logic sees no rising en and stays unknown, and a short en
       glitch can be missed.
     - serious
     - The bias cell gives ok. The logic is reset at once while en or ok is low and released through
       two flip-flops.
     - filter_tones starts from a supply ramp with en high, tb_reset, the en-glitch case of tb_calib
     - met: filter_tones calibrates from a 2 us ramp with en high at every corner; tb_reset finds no unknown output
   * - 7
     - OA2 in the unity-gain calibration step sees beta of 1 and the 1 pF next stage, which leaves
       about 44 degrees if Cc ignores the load.
     - major
     - vout carries 1 pF in every bench and in every OA2 configuration that sets Cc.
     - opamp_pm prints OA2 in the unity-gain step with the load
     - met: worst of all loops 60.6, 62.0 and 59.0 degrees at tt, slow and fast on the extracted op-amp (64.9, 66.2 and 63.3 on the schematic); 55.4 at the ss, bcs, -40 C crossing
   * - 8
     - The whole-filter runs do not fit a 30 minute CI.
     - major
     - Only needed nodes are saved, gear integration, windows no longer than the measurement needs.
       The first runs are timed and the times are recorded.
     - README, speed table
     - open: one whole-filter run takes 13 to 14 minutes of one core on the schematic and 18 minutes on the merged extraction, against a budget of 8; with the model bench's three runs the release run of signoff/filter.toml takes 28 minutes on 8 cores (README)
   * - 9
     - The worked example cannot reproduce the published Cc and GB from (24) and (25) alone.
     - major
     - The test case holds the example's inputs, its drawn W/L1 of 13/2 and the process constants its
       own W/L results imply.
     - tests/test_sizing.py
     - met: the sizing tests pass
   * - 10
     - Sign buffers left connected sit near their threshold, draw crowbar current and kick the
       op-amp outputs.
     - minor
     - The buffers are disconnected and their inputs parked while cal is low.
     - power and the tone spectrum in filter_tones
     - met: 0.79 mW at tt, parked buffer draws leakage only (signbuf_check)
   * - R1
     - A slow supply ramp with en tied high calibrates as soon as the reference starts, near 0.8 V,
       where the switches and the input pair do not work, and the wrong codes are kept.
     - serious
     - ok also needs vdd above a threshold, sensed as an rppd fraction of vdd against vref.
     - bias_check (100 us ramp), bias_startup, ``make ramp`` (whole filter)
     - fixed in the bias cell: ok rises near 1.03 V at vref 0.65 V (1.11 V at 0.7 V); ``make ramp`` at slow calibrates to 0.26 and 0.28 mV (nominal devices)
   * - R2
     - A signed offset figure passes any negative offset, and one figure for two op-amps lets
       opposite errors cancel.
     - major
     - filter_enable prints vos_mv once for each op-amp as a magnitude. The model's corner error
       must likewise be printed as a magnitude.
     - tests/test_settle.py, with unequal offsets in both orders; tests/test_model_bench.py, with the
       model's corner on either side of the transistors'
     - fixed: corner_error_pct is abs(model - transistors) / transistors, 1.00 to 1.42% extracted
   * - R3
     - With cal and zero low the first inverter's gate has no DC path and drifts to its threshold,
       where two buffers draw tens of microamps.
     - major
     - A transistor ties the first inverter's gate to vss while cal and zero are both low.
     - signbuf_check prints the buffer's supply current in that state
     - fixed: parked buffer draws 0.9 nA at tt and 23 nA at fast
   * - R4
     - The specification asks for our own measurement of LU.b and the wide-metal spacing rules,
       which the plan dropped.
     - major
     - A script of our own will measure both rules on the drawn op-amp, tested with one violating
       layout for each.
     - layout/rules.py and its tests, run by ``make check`` on the drawn op-amp
     - met: the drawn op-amp has no LU.b or wide-spacing violation
   * - R5
     - If cal is low during the zero step the sign buffer stores its threshold against vss, and if
       cal drives the vref switch during zero there is no unity-gain step.
     - serious
     - cal is high from the first zero step until run rises, and the switch to vref is driven by
       cal and not zero, one gate delay after the zero switch opens.
     - tb_calib checks the sequence, filter_enable at every corner
     - fixed: tb_calib checks the sequence, filter_enable calibrates at every corner
   * - 11
     - M6 and M7 share a gate, yet the sizing script sized M7 from one excess bias and reported the
       output swing from another that no device has.
     - major
     - One VEB for the mirror: unequal inputs are refused, a single one is copied and the script
       says which, and vo_min comes from it.
     - tests/test_sizing.py holds the worked example's step 8 (W/L 6.79, 13.89, 27 and 8.7) within 3%
     - met: 6.79, 13.50, 27.0 and 8.69
   * - 12
     - Once the op-amp is extracted a patch of cells/opamp.spice reaches no bench, so the planted
       circuit faults go dead.
     - serious
     - The op-amp's circuit faults are patches of layout/opamp.tcl with ``build = "make layout"``.
     - the faults check of both configurations
     - met: the strap across Rz gives 33.4 degrees and the half-area Cc 36.7 degrees at fast; the patches also drop the merged netlist, which must match the schematic, so the faulty layout is simulated as Magic extracts it
   * - 13
     - The kit's generator cuts a cap_cmim above 30 um a side with only a warning, so one 38.4 um Cc
       would be drawn at 1.36 pF.
     - major
     - Cc is four 19.2 um units in the schematic, in what the sizing script writes and in the layout,
       and the layout script stops on any message of the kit's check procedures.
     - LVS of the drawn op-amp, phase_margin on the extraction
     - met: LVS matches 109 devices and 13 ports; phase margin on the extraction in row 7
   * - 14
     - ok has no hysteresis, rises only 28 mV under 1.14 V with vref at 0.7 V at slow, and chatters on a
       slow supply ramp with a little ripple.
     - minor
     - Two divider units of hysteresis switched from goodb, and a PMOS second stage in place of the
       inverter that tripped early at fast.
     - rows monitor_rise (30 samples a corner) and monitor_ripple of signoff/filter.toml
     - met: ok rises at 1.103 to 1.130 V with vref at 0.7 V and falls 59 to 62 mV lower; one rising edge on the rippled 1 ms ramp at every corner
   * - 15
     - The co-simulated logic draws no current in ngspice, so the power figure leaves it out.
     - minor
     - flow/run.py reports the routed logic's power at the typical Liberty and 10 MHz.
     - the flow bench's power_uw, the README's power note
     - met: 20.1 uW, 0.810 mW with the transistors
   * - 16
     - Magic gives each finger a device, so the extracted whole-filter runs and the CI grow past
       their budgets.
     - serious
     - The filter is signed off on Magic's extraction with its parallel fingers merged
       (layout/merge_fingers.py, every capacitor kept), through the ``extracted`` key.
     - the run times in the README
     - met for the CI (README): one device a finger did not finish filter_tones in 25 minutes; merged, it takes 18 minutes at tt alone, still above the 8 minute budget of row 8; the model's own four-tone run on a 10 us record takes 9.7 minutes at tt alone
   * - 17
     - A second-stage sink at half width moves no figure of the model.
     - major
     - The model-moving fault is Cc drawn at half area, which doubles GB and fails phase_margin.
     - tests/faults/half_cc.patch; a model run with and without it
     - met: phase_margin fails at 36.7 degrees at fast; at tt the model reads GB 118.5 against 61.1 MHz and its in-band noise rises from 137 to 190 uVrms, while its corner moves by 0.14 kHz (README)
   * - 18
     - A dummy that shares a row end's drain keeps one terminal on nd or n1 and is not dropped by LVS.
     - minor
     - The quad's dummies are separate fingers with every terminal on vss. The DAC's spare fingers,
       whose gates sit on itrim, are in the schematic.
     - LVS of the drawn op-amp
     - met
   * - 19
     - At 85 C the off switches leak about 0.4 nA into the 1 GOhm resistor that sets the DC level of
       the virtual ground in opamp_pm and opamp_noise, so four loops were measured with their outputs
       0.44 V below vref.
     - major
     - 10 MOhm (noiseless in the noise bench), and both benches stop when an output sits more than
       30 mV from vref.
     - opamp_pm and opamp_noise at every corner, the model bench that reads their loops
     - met: worst phase margin unchanged (loop 6 has no such resistor); op-amp noise 16.0, 13.9 and 19.8 nV/rtHz
   * - 20
     - One 100 kHz tone at -6 dBFS through the whole filter after calibration gives an SFDR of 55.3,
       72.3 and 54.7 dB at tt, slow and fast, each set by the second harmonic, while the model gives
       85.8, 84.1 and 88.5 dB. Every branch switch opens on the same edge, so the signal-side
       switch's channel charge reaches the integrating capacitor.
     - serious
     - Advanced phases p1a and p2a for the virtual-ground-side switches, 1.2 to 1.8 ns ahead of p1
       and p2. The model applies the switch charge that model/branch_charge.sp measures on one
       branch with its own switches into an op-amp's virtual ground.
     - rows sfdr_transistors and model_sfdr_agreement (model bench), clock_advance and
       clock_nonoverlap (clockgen_check); tests/faults/late_vg.patch
     - met for sfdr_transistors: 80.5, 80.5 and 89.9 dB at tt, slow and fast (CI run of df44ff8), second harmonic -80.5 dBc at tt from -55.3; model_sfdr_agreement open: 2.6, 5.95 and 18.1 dB, the model's branch charge at fast gives a second harmonic the transistors do not show (signoff/pending)
   * - 21
     - The transistors' corner sits 0.7% above the capacitor set's ideal 499.1 kHz (503.1 kHz at tt)
       while the model sits 0.4% below it.
     - major
     - As 20: the linear part of the signal-side charge scaled each branch.
     - filter_tones at tt before and after the advanced phases; model_agreement
     - met: filter_tones at tt 499.97 kHz against 503.1 before (ideal 499.1 kHz); 501.7 and 499.3 kHz at slow and fast; model_agreement 0.46, 0.80 and 0.35%
   * - 22
     - A whole-filter run took 12 to 21 core-minutes: 262 timepoints a clock cycle, 213 of them
       within 5 ns of the clock edges, and the CI took 29.5 to 31.6 minutes on 8 cores.
     - major
     - The XSPICE logic made ngspice cut trtol to 1 for the whole circuit; the whole-filter decks set
       xtrtol back to 7 and a step ceiling of 10 ns instead of 2 ns. The circuit keeps every device.
     - the run table and the side-by-side comparison in the README
     - partly met: the benches without the logic and xtrtol 5 on the logic benches take the
       whole-filter runs from 1,478,000 to 777,000 accepted timepoints in CI, each held against the
       reltol 1e-4 reference (row 31); the budget of CI stays open with row 32
   * - 23
     - The new modes and the linearity bench add whole-filter runs, which a fixed per-run saving may
       not absorb within 30 minutes of CI.
     - major
     - A run table for each configuration, one run giving every figure it can (filter_sfdr's run
       feeds sfdr_transistors and the goal model_sfdr_agreement), and a step lands only when its
       measured CI fits.
     - the run table and CI time in the README, written by doc/runtable.py
     - open with row 32: 196.2 core-minutes and 30.5 minutes on 8 cores for the second order
       alone, before the modes
   * - 24
     - A fixed seed repeats a run exactly, so no run-to-run spread can judge a faster setting. The
       merged extraction came out in another line order on each build, which moved the tt corner by
       0.19 kHz. At reltol 1e-3 the third harmonic reads 5 dB high.
     - major
     - Fixed windows against the same run at reltol 1e-4 at tt, slow and fast. The linearity run is
       at reltol 1e-4, held within 1 dB of a run at 1e-5 at tt. layout/merge_fingers.py writes the
       capacitors in a fixed order.
     - the side-by-side table in the README; tests/test_merge_fingers.py extracts the layout twice
       and compares the files
     - met for the linearity run and the extraction order: SFDR 80.47 against 80.78 dB at 1e-5 at tt, h2 and h3 within 0.3 and 0.9 dB; two extractions give the same file; the windows are now those of row 31, a tenth of each row's own
   * - 25
     - The 1 MHz mode's larger branch capacitors load OA2's hold phase (1.45 to 1.82 pF), and a
       two-pole estimate put the worst margin near 51.5 degrees at ss, bcs, -40 C.
     - major
     - The sizing script takes the feedback factor and load of every phase of every mode from the
       unit sets of filter/coefficients.py and keeps the largest Cc. Cc and Rz did not have to
       change. No bw-switched Cc segment was needed.
     - phase_margin_modes (opamp_pm at bw 1 and 2) at every corner in CI, and at the five crossings
       and with 10 mismatch samples at ss, bcs, -40 C by hand
     - met: on nominal devices at least 63.1 degrees in every mode at every corner and crossing
       (OA2's calibration step), and at least 66.3 in a running phase (the 250 kHz mode's hold
       phase, not the 1 MHz one); 61.70 over 10 mismatch samples, README (Corner modes)
   * - 26
     - The trim reach goes as vref RB/RT, so with vref at 0.55 V the coverage falls (1.12 at fast,
       measured outside CI).
     - minor
     - The crossings configuration runs opamp_trim and opamp_offset at vref 0.55 V at tt, slow and
       fast.
     - ``make crossings`` (tt_vref055, slow_vref055, fast_vref055)
     - met: reach 4.33, 4.51 and 4.28 mV against sigmas of 0.70, 0.66 and 0.75 mV, a coverage of
       1.24, 1.36 and 1.14
   * - 27
     - A lone switch released onto a capacitor returns the charge that the advanced phases remove,
       so a model fed from it would keep a harmonic the transistors no longer have.
     - minor
     - model/branch_charge.sp drives one branch through its own switches, on the clock generator's
       late and advanced phases, into a node held by an op-amp, and fits the charge error as a
       cubic in the signal.
     - the model bench at every corner; tests of the model with zero, linear and quadratic charge
     - built: q(v) at tt, slow and fast in the model bench; model corner within 0.35 to 0.8% of the transistors; SFDR agreement open at fast (row 20)
   * - 28
     - A0 is 9 dB under its budget (57 dB at vref against the 66 dB budgeted). The model carries it
       (-0.4% of corner in the second order), and in the fourth-order cascade it lowers the high-Q
       section's Q by about 0.5%.
     - minor
     - The unit set was taken with its ideal corner a little above 500 kHz (500.48 kHz), since the
       finite gain lowers the corner by about half a percent. The model then showed the cascade's
       response with the measured A0 against its ideal, which confirmed the shift; it was not run
       before the set was chosen.
     - the a0_* figures of the model4 bench in make cascade (cascade/filter4.toml), and
       filter4_corner on the transistors in CI
     - met: with the measured A0 the high-Q section's Q falls 0.66% and the corner 0.55% at tt
       (0.55 and 0.46% at slow, 0.70 and 0.59% at fast), with 0.14 dB more loss at 500 kHz; the
       transistors give 499.11, 501.46 and 498.95 kHz, and the model with every measured parameter
       lies within 0.19 to 0.62% of them
   * - 29
     - At ss transistors with bcs passives and -40 C, one of 10 mismatch samples gave 54.9 degrees
       (55.4 on nominal devices), under the limit.
     - major
     - Rz lengthened from 2.4 to 3.6 um (about 2.5/gm5), in the schematic and the layout script.
     - opamp_pm at every corner in CI, and by hand at the five crossings and with 10 mismatch
       samples at ss, bcs, -40 C
     - met in every mode: worst loop 63.1 degrees on nominal devices at that crossing (64.1 before
       the banks' off switches) and 61.70 over 10 mismatch samples in each of the three modes; at
       least 67.3 at tt, slow and fast and 63.6 at the other crossings
   * - 30
     - 10 mV of 100 kHz ripple on the supply gives 242 uV at the output at tt (32.3 dB), more than
       the in-band noise, and no document states it.
     - major
     - filter_psrr runs the core with ripple on its supply and prints the supply rejection at
       every corner. The path was found by moving the ripple to one block at a time: the op-amps
       alone give 153 uV, the switches' n-wells 73 uV, the clock generator 70 uV and the bias cell
       13 uV at tt.
     - row supply_rejection (printed)
     - measured: 31.4, 33.5 and 28.1 dB at tt, slow and fast (CI run); set by the op-amps, not raised, which needs a change of the op-amp's compensation or the switches' wells
   * - 31
     - A bench without the logic at a looser tolerance was only held against itself at a tighter
       one. At fast the core without the logic gave 501.10 kHz and -0.076 dB where the whole filter
       gave 499.25 kHz and -0.029 dB, which trtol 7 alone explains.
     - serious
     - Each changed bench is held at tt, slow and fast against the whole filter with the logic at
       reltol 1e-4 over the long record (reference/filter.toml, `make reference`), within a tenth
       of each row's window and fixed windows elsewhere. The core decks set their own trtol.
     - the reference table in the README
     - met: every changed bench within its windows at tt, slow and fast, with the same trim codes and
       done times (README, Cost of proof); the SFDR run needed trtol 1, since trtol 7, 3 and 2
       read up to 4.4, 1.3 and 1.5 dB low
   * - 32
     - The budget did not close and the limit for 2 cores was stated on wall time. CI took 52.6
       minutes and 307 core-minutes on 8 cores, and a 2-core machine would pass 120 minutes.
     - serious
     - Benches without the logic where no row needs it, the logic benches at xtrtol 3 and a 10 ns
       step ceiling, records as long as their figures need, and the budget taken as the CPU time of
       one `.ci/run` from /usr/bin/time. `.ci/run` and the Makefile take the jobs from the cores.
     - the run table in the README, written by doc/runtable.py from one CI run
     - open: 196.2 core-minutes and 30.5 minutes on 8 cores against 120 and 25 (307.4 and 52.6
       before), about 121 minutes estimated on 2 cores; three attempts recorded, on the
       pending list
   * - 33
     - A 250 kHz mode with its passband tone at a tenth of its corner needs a 40 us record.
     - major
     - The 250 kHz mode takes its passband gain at 50 kHz on the same 20 us record as the others.
     - filter_bw01 and filter_bw10
     - met: the 250 kHz bench samples 200 points from 7.248 us in a 27.2 us run, and the 1 MHz bench,
       whose tones lie on a 100 kHz grid, 100 points from 3.048 us in 13.1 us
   * - 34
     - filter4 cannot run every row at every corner within its CI budget.
     - major
     - In CI filter4 runs its tones on the core at three corners and its calibration with the logic
       at tt, and the rest is a make target whose results the README records.
     - signoff/filter4.toml in CI and cascade/filter4.toml (make cascade)
     - built as planned; filter4's CI share is over its 35 core-minutes (see the ci-budget item on
       the pending list and the run table in the README)
   * - 35
     - On the core, ok drives nothing, so a supply monitor that drops under ripple would pass
       unseen.
     - major
     - Every bench on the core counts the falls of ok after its first rise (measure/okfalls.py),
       and own rows hold the count at zero.
     - ok_falls_sfdr, ok_falls_model and ok_falls_psrr at every corner, ok_falls_1m and
       ok_falls_250k; rise_1m, bank_lines_1m and bank_lines_calibration in filter_enable_bw10
     - met: no fall of ok in any core run, with 10 mV of ripple in filter_psrr; the 1 MHz run with
       the logic rises in 0.37 us (ideal 0.35, 0.69 in the 500 kHz mode) with the bank lines at 0
       in calibration and at sel1m and selnot500 once it runs
   * - 36
     - With seed 23, opamp_offset at vref 0.55 V gives a sigma of 0.807 mV at fast, a coverage of
       1.06.
     - minor
     - None now, since the row is met. The modes and filter4 must not lower the reach.
     - opamp_trim and opamp_offset at vref 0.55 V in the crossings configuration
     - met in the runs of the crossings configuration recorded in the README (coverage 1.14 at fast
       with the fixed seeds); not run again here
   * - 37
     - Trim codes held after the enable can leave more than 1 mV across the temperature range, and
       the datasheet did not say so.
     - minor
     - The datasheet says so, and that cycling en trims again.
     - doc/datasheet.rst, Calibration
     - documents only; no run
