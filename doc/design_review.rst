Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan, and who reported only faults they could show with a failing case (DR1 to DR9). A second
reading of the plan added three cases (R1 to R3). The first closed loop was then reviewed by
reading its netlists, benches and figures and by rerunning the tile divider alone (L1 to L10), and
the plan's second edition was reviewed before further design work (S1 to S7). The corners, the
model and the logic were reviewed by reading, by rerunning CI and by runs at two crossings (C1 to
C12), and the plan's third edition and its amendments were reviewed before the work on the CPU
budget and the range (T1 to T5, A1 to A5). The PLL across the range was reviewed by rerunning
CI, by runs at six points of the range that no row named and by reading the tracking path
against the circuits and the logic (P1 to P6). The tile across the range was reviewed by rerunning CI, by runs at points of the range that no row named and by reading the tile's netlist before drawing (D1 to D11), and the plan's fifth edition and its section on the tile's tracking were reviewed by reading and hand calculation (E1 to E8, F1 to F8). The table keeps each case, its severity, the fix, and the test or run that covers it. "Not built yet" means that the
covering part is still on the pending list (signoff/pending) and nothing checks the fix today.
The logic bench runs the SystemVerilog logic on Icarus around the model at the slow corner's
parameters (tb/, run logic_tb), so its cases check the logic's rules, not transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A one-sided 4-step band search over 128-cycle counts leaves up to one band step plus one count
       of error. At 200 MHz/V the control voltage must then move 0.28 V from a 0.5·vdd tap, which
       leaves the 0.60 to 1.10 V window at 1.71 V and at 1.89 V.
     - serious
     - Counts over 512 cycles, the neighbour band is counted and the nearer kept, and the middle tap
       sits at 0.47·vdd.
     - The model bench runs the band search on transistors at the middle tap, prints the chosen
       band and the locked control voltage (model.vctrl_v, row vctrl_after_band), and runs the
       model's cold start from the middle tap through lock (rows cold_start_lock and
       cold_start_vctrl) at every corner, and the range bench runs the search at both supplies and
       both ends of the temperature range at every corner (rows range_band and range_vctrl). The
       logic bench case
       band_one_step_from_middle puts 960 MHz on bands 15 and 17, one step from band 16, and
       halfway between bands 16 and 17 and bands 13 and 14, and checks the band against the
       model's rule and the locked control voltage against the window.
   * - DR2
     - Nothing stops the PFD while a preset is applied, so about Icp/2 flows into the tap, 0.25 V
       through about 5 kΩ, more than a band step.
     - serious
     - Input pfd_hold holds both PFD flip-flops in reset during BIAS, BAND and GAIN.
     - pfd_hold is built into the PFD. The loop bench holds the detector through its alignment run
       and releases it before the first compared edges. Every logic bench case watches that
       pfd_hold is high whenever a preset is applied, and the case pfd_hold_with_presets takes the
       logic through a cold start and a relock. The model's band search uses counts from
       transistor runs at a fixed control voltage, so a finite tap resistance is not modelled.
   * - DR3
     - GAIN over 128 cycles gives 20% steps of Kvco, the 2-bit pump code steps by ±15%, and the bias
       spread was not counted, so the bandwidth reaches 0.85 MHz at fast and 2.24 MHz (53.7° of
       margin) at slow.
     - serious
     - Counts over 2048 cycles, a 3-bit cp_code in ×1.12 steps, and taps offset by I_g·R_g from the
       bias, so the chosen code makes Icp·R·Kvco independent of bias, resistor corner and supply.
     - The preset taps are built with I_g·R_g offsets, and every bench picks cp_code by the GAIN
       rule from 2048-cycle counts at the taps. The loop_bandwidth and phase_margin rows (model
       bench) hold at every corner, and two planted faults (six filter plates in place of 36, and
       16 pump base units in place of 64) must fail them. The logic's rule is a table generated
       from the model's gain_code, and the logic bench case gain_code_boundary sets Kvco so that
       the tap counts differ by 169, 168, 189 and 188, on both sides of two code boundaries.
   * - DR4
     - A sign-only DAC search with 1 MHz counts stores a code up to 1.33 codes from the target, which
       can lie outside a 1.5-code locking range, and nothing reports it.
     - serious
     - After the search the two bracketing codes are counted over 1536 cycles and the nearer is
       stored, with every RUN load in place.
     - The calibration rule counts the bracketing codes and keeps the nearer
       (tests/test_model_sequence.py holds the 573.1 and 576.1 MHz case). The divider bench's lock
       check of the centre code and loop.tile_slips cover the stored code. The logic bench case
       codes_straddling_target stores the 576.1 MHz code and locks there. The search first kept
       codes up to one count above the target, so both codes counted long could lie above it; it
       now keeps a bit only below the target (doc/failures/calibration-free_code_above_target.md).
       The bring-up run is not built yet.
   * - DR5
     - Eight comparisons cannot tell a target below code 0 from one inside the first step, and RUN
       still enables injection and output for a ratio whose calibration failed.
     - serious
     - The end code is counted after the search and sets cal_fail. RUN keeps inj_en and out_en low
       while the active ratio's cal_fail is set, and CTRL.ratio resets to 2.
     - The calibration rule sets cal_fail at either end of the span (tests/test_model_sequence.py).
       The logic bench case target_outside_span puts ratio 2 below code 0 and 4/3 above code 255
       of every range, and failed_ratio_from_reset keeps injection and output off while ratio 2,
       active from reset, has failed.
   * - DR6
     - The Adler time constant at 1.5 codes of locking range is 71 ns, so a ratio change from a phase
       near 180° misses 250 ns unless the range is kept wide.
     - serious
     - The locking range is kept at 15 MHz and 5 codes at every ratio at slow, and injection is
       reduced only while ratio_change and deterministic_jitter both hold.
     - ratio_change row at slow (model bench), from the locking range that the bench measures at
       each ratio and the worst of 360 starting phases.
   * - DR7
     - A series NMOS and PMOS driven straight from clk960 and Q has no overdrive at ss, −40 °C and
       1.71 V.
     - serious
     - One PMOS across the I outputs, its gate pulled low by a NAND of clk960 and a CMOS copy of Q,
       with the I common mode at 1.1 V or more.
     - The tile divider is built this way. The loop bench prints the switch overdrive
       (loop.switch_overdrive_v) at each corner. benches/blocks/tile_switch.sp was run at slow and
       at the slow and cold crossing.
   * - DR8
     - The CI budget left out the planted faults and ran the model and the loop as one run.
     - serious
     - Separate model and loop benches, and no planted fault reruns the loop bench.
     - The model and loop benches are separate, and both planted faults rerun the model bench only.
       The CI wall time is recorded in the README.
   * - DR9
     - With the control voltage preset 20 mV off, the slow-corner loop drifts 7.3 ps in the
       jitter window.
     - serious
     - The loop run starts from the locked control voltage with the 1 ns phase step alone, and the
       jitter figure is printed with the drift over its window.
     - The loop bench starts its transistor run in lock at the control voltage found on the
       measured tuning curve and takes the step after 10 cycles, and prints loop.dj_pp_ps beside
       loop.dj_drift_ps.
   * - R1
     - At divide-by 3/2 a 50% duty 960 MHz clock has no second harmonic, and the three high windows
       over two tile periods cover every tile phase once, so the gated injection gives no
       first-order locking force.
     - serious
     - A pulse shaper between clk960 and the NAND gives an injection window of about 20% of the
       clk960 period, clear of 1/3 and 1/2 at every corner.
     - The pulse shaper is built into the tile divider. On the tile alone at typical
       (benches/blocks/tile_lock.sp, inj_str 1) codes 96 to 108 lock at 3/2, about 30 MHz. The
       lock_range_3_2 row (divider bench) covers it at every corner.
   * - R2
     - Calibration runs with injection off, and injection shifts the centre of the locking range,
       so the stored code can lie outside the range while the lock_range rows pass.
     - serious
     - Calibration centres each code in the locking range it measures with injection on (L1), in
       place of a fixed offset, because the shift changes with ratio, corner and pulse width.
     - The divider bench prints each ratio's centre code with a lock check and the shift of the
       range centre from the free-running frequency, at every corner.
   * - R3
     - A CTRL write that keeps a failed ratio is refused whole, so restart and enable cannot be
       written, and with every ratio failed only a hardware reset recovers the IP.
     - serious
     - enable, restart and auto_relock take effect on every CTRL write. Only a change to a failed
       ratio is refused, and restart clears cal_fail.
     - The logic bench case restart_all_failed: with a dead tile all four cal_fail bits are set, a
       change to a failed ratio is refused while auto_relock is still written, and a restart with a
       change of ratio is taken, clears cal_fail and calibrates again.
   * - L1
     - The loop bench picked the tile code from a pull of 16 MHz measured once at typical. At fast
       that code sat at the edge of a two-code locking range, and the tile beat at about 70 kHz
       with 229 ps of TIE while both tile_lock rows passed.
     - serious
     - Calibration centres each code in the locking range it measures with injection on, and keeps
       the width. Every bench that picks a code uses the one calibration rule of the model
       (elmwood/model/sequence.py), and the window repair (S1) moves the range centre onto the
       free-running frequency.
     - The divider bench prints each ratio's centre code with a lock check, the range in MHz and
       in codes and the codes that lock (lock_range rows at every corner). The range is measured
       again at each predicted centre until the prediction stays within two codes, because at 4/3
       and slow a range measured 18 codes away did not carry to the centre
       (doc/failures/calibration-range_moves_with_code.md). The loop bench runs the tile at the 5/3 centre code
       and the tile_walk row bounds its phase walk at every corner. The logic bench compares the
       code, range and width that the logic stores for every ratio with the model's rule on the
       same plant (cold_start_to_run and the cases after it).
   * - L2
     - The tile DAC stepped 5.6 MHz per code at fast, the ring did not start at codes 0 to 4 there,
       and the span at typical was three times what the targets need.
     - serious
     - A 2-bit range and a segmented DAC (4 thermometer MSBs, 4 binary LSBs), each target at least
       24 codes from the ends of one range with a step of at most 3 MHz there.
     - dac_span rows and the divider bench's step, code margin and end-code start-up figures at
       every corner (divider.step_mhz_*, divider.margin_codes_*, divider.dead_end_codes). The
       segment boundaries under mismatch were run on the block bench at slow only.
   * - L3
     - cycle_slips rounded 239.97 cycles to 240, so a beating tile passed tile_lock.
     - serious
     - The loop bench prints the tile's phase walk at one point of the 5/3 pattern.
     - tile_walk row of the project's configuration (at most 20 ps) at every corner: 1.6, 0.9 and
       6.8 ps at typical, slow and fast in the sign-off run.
   * - L4
     - The loop bench took 38 to 52 minutes of CPU per corner, over the 30-minute threshold.
     - serious
     - The specification's two-run scheme: a transistor run of 25 reference cycles from lock and a
       settling run with a behavioural oscillator, and a CPU budget for every bench.
     - loop.cpu_s at every corner and the CI wall time, recorded in the README. The bench took
       41 to 44 minutes of CPU a corner in the sign-off run, still over 30, because the
       repaired tile simulates more slowly; this stands in signoff/pending.
   * - L5
     - At fast, 960 MHz was reached only in band 15, and the slow band-0 step was 5.5%.
     - serious
     - New band capacitor weights (2.1, 3.8, 7.9 and 16.5 fF per side) and longer loads: the band
       search picks band 5 at typical, 4 at slow and 11 at fast, every step under 5%.
     - vco_band and vctrl_after_band rows at every corner, and range_band and range_vctrl at both
       supplies and both ends of the temperature range at every corner. The steps of the
       32-band VCO are in signoff/pending (band_step).
   * - L6
     - The loop bench picked cp_code from Kvco alone, so at slow the bandwidth rose to about
       1.9 MHz.
     - moderate
     - One GAIN function (elmwood/model/sequence.py, gain_code) serves the model and every bench.
     - loop_bandwidth and phase_margin rows at every corner. The logic's table is generated from
       the same function (scripts/gain_table.py), and the logic bench case gain_code_boundary
       checks its choice against gain_code on the logic's own counts.
   * - L7
     - The tile buffer's tail had its gate at vdd, and its duty under mismatch was never run.
     - minor
     - The buffer takes ib_tbuf and closes a duty loop around its amplifier.
     - duty_low and duty_high rows, 16 samples at slow, in the sign-off run (duty bench).
   * - L8
     - Deterministic jitter was 31.7 ps at slow and 36.2 ps at typical.
     - minor
     - Measured again on the repaired tile, with the drift printed beside it.
     - deterministic_jitter row at slow, with loop.dj_drift_ps: 28.8 ps with 14.6 ps of drift in
       the sign-off run, met once every tile deck started the buffer's duty loop settled
       (doc/failures/tile_buffer-duty_loop_start.md).
   * - L9
     - Every deck warned that tspc_div2 was defined twice, because both the feedback divider and
       the prescaler pulled in the listed cell.
     - minor
     - Each divider carries its own TSPC stage inside its file (fb_divider_div2,
       prescaler_div2), so every subcircuit is defined once.
     - The bench logs of the sign-off run.
   * - L10
     - `make sim` stopped after 51 minutes on a missed row and drew no plot.
     - serious
     - `make sim` prints the verdicts, fails only when a bench's simulation fails
       (scripts/bench_status.py), and then draws its plots.
     - `make sim` in a fresh clone, with its run time in the README.
   * - S1
     - A window wholly before the falling I crossing shifts the range by more than its half-width
       and costs deterministic jitter.
     - serious
     - The window straddles the falling I crossing. Not achieved: a short across I only ever
       advances this ring (a probe pulse swept over the whole cycle never retarded it), so the
       locking range lies 6.6 to 14.2 MHz above the free-running frequency in the sign-off run,
       and a narrower window
       that moved it closer locked over only 0.6 MHz at slow. The wider window is kept, and
       calibration centres each code in its measured range.
     - The divider bench prints the centre shift and the TIE at the centre for every ratio at
       every corner. The centre_shift_5_3 row (at most 4 MHz) is missed and stands in
       signoff/pending.
   * - S2
     - The one-sided kick shortens only the high phase, and can cut a runt pulse after a change
       to 4/3.
     - serious
     - Ring and injection take half of the ±3% and the buffers the other half, and no single
       pulse moves the ring by more than 0.1 cycle at 720 MHz (0.048 cycle at slow, inj_str 0).
       The runt bench found the larger cause: a code step made the ring overshoot to about
       900 MHz for 3 ns after each change to 4/3 and cut a 486 ps pulse. An RC on the tail gates
       now ramps the current over about 5 ns (doc/failures/tile_divider-runt_after_step.md).
     - duty rows per cycle in lock (duty bench) and the no_runt row through the twelve changes
       (runt bench), both at slow in the sign-off run.
   * - S3
     - A transistor run stopped at 0.8 µs ends near the undershoot and still moves.
     - serious
     - The two-run scheme of the specification.
     - The loop bench names the run of every figure (loop.lock_error_transistor_ps,
       loop.lock_error_settling_ps, loop.settling_drift_ps).
   * - S4
     - With a 300 ps step a 0.5 mV error in the preset vctrl moves the undershoot by 25%.
     - serious
     - A 1 ns step, and the model starts from the static offset and residual frequency that the
       transistor run measured in lock.
     - model_agreement row at every corner: 10.0, 6.4 and 9.4% at typical, slow and fast in the
       sign-off run.
   * - S5
     - The duty bench cannot run the calibration rule per sample within its budget.
     - serious
     - First, each sample's code was placed from the nominal centre shift of the divider bench at
       slow. Then each sample ran the calibration rule on its own tile, from its own free-running
       counts and beat runs. Now each sample reads code 128 of each range, places each ratio's
       one beat run where the ring's power law in the DAC current and the shifts measured before
       it would centre the range, and runs the calibration rule on that law's curve through the
       codes read; where the rule fails there or the placed code has not captured, the divider
       bench's calibration of the ratio follows. The duty is read two Adler time constants after
       the injection starts, which a settled run of the nominal sample matched within 0.1
       points.
     - The duty bench in the sign-off run; a sample whose tile locks at no code it tries fails the
       bench. Set beside the calibration on free-running brackets at slow, seeds 1 and 2 (runs
       duty2_slow and k_duty2_slow, schematic), the placement picked the same centre codes but
       one (3/2 code 84 against 85 in seed 2) and the same duty figures, 48.78 to 49.72% and
       49.85 to 50.88% against 50.99%, in 1.39 to 1.52 µs of tile a sample against 1.92 to 2.01,
       still over the plan's 0.9 (signoff/pending, cpu_budget). tests/test_divider_duty_runt.py
       holds the placement's known answers.
   * - S6
     - A search in steps of two misses a range that holds only an odd code.
     - minor
     - The search covers the other parity before giving up.
     - tests/test_model_sequence.py (a range holding one odd code), and the logic bench case
       one_odd_code, which finds the odd code after the 33 even ones.
   * - S7
     - The plan's "3-bit thermometer code" read as four pump levels.
     - wrong
     - The pump decodes cp_code[2:0] into seven segments, eight levels.
     - The pump current at all eight codes in the datasheet.
   * - C1
     - At ss, 1.71 V, −40 °C the fastest VCO band runs at 704 MHz at the middle tap and the tile's
       fastest code at 574 MHz. At ff, 1.71 V, 125 °C the slowest band runs at 1257 MHz and the
       tile's slowest code at 762 MHz. Neither the PLL nor any tile ratio locks there, because
       every ring current comes from the constant-gm core.
     - serious
     - A ring current whose temperature coefficient holds the rings' frequencies, for the VCO
       floor and the tile DAC.
     - The PLL's part: the bias block's ring current (Vgs over R, −0.11 %/K) feeds the VCO floor,
       and the range bench's rows run the band search at both crossings among the twelve points
       of its rows (range_band and range_vctrl). The tile's part: the DAC's reference takes 78% of
       the ring current and 22% of the core current, and the span rows at the two crossings
       (span_spare_slow_cold and span_spare_fast_hot, with their end-code rows) give 54.6 and 24.4
       codes beyond the worst mismatch shift against 24, every end code starting (runs span2_slow and
       span2_fast). `make crossings` runs the tile's block bench at all four crossings (run
       crossings_v2): the span holds at slow_cold, slow_passives_low and fast_passives_high. At
       fast_hot range 0 code 0 swings 0.47 V, under the buffer's checked 0.5 V, so that cell
       fails the three targets that calibration places in range 0 there (signoff/pending,
       crossing_tile_swing_fast_hot).
   * - C2
     - A calibrated tile holds lock over ±3.7 °C at typical.
     - serious
     - The same ring current.
     - The tile DAC's reference takes 22% of the core current beside the ring current. The divider
       bench's row hold_temperature runs each calibrated code 20 °C either side of the corner and
       gives the change each ratio holds: 10.10 °C at typical (4/3) and 19.41 °C at fast (5/3), but
       6.31 °C at slow (5/3), where the row stands unmet (runs dac_typ, dac_fast and dac_slow;
       signoff/pending, hold_temperature). The ring's own drift changes sign with its tail current,
       so no single coefficient holds every target (doc/failures/tile_divider-temperature_hold.md).
       On the ring current alone the worst was 3.76 °C at typical (run div_typ).
   * - C3
     - The loop bench took its lock, tile and power figures over 4.5 reference cycles (54 tile
       cycles), where the rows name the last 20 (240).
     - serious
     - 20 reference cycles in lock after the tile has settled, then the 1 ns step and 5 more.
     - The loop bench prints loop.tile_cycles_window, 240 at every corner in the sign-off run,
       and takes the lock, tile, walk, jitter and power figures over that window. The window
       first showed the loop still moving to its own static offset, 30.3 ps of deterministic
       jitter at slow. With the reference placed at the settling run's static offset it is
       20.1 ps, and the walk 1.3, 0.9 and 7.5 ps at typical, slow and fast
       (doc/failures/loop-static_offset_placement.md). At fast the tile's settling before the
       window is met by 4.55 ps against 5 ps (loop_settle_fast in signoff/pending).
   * - C4
     - CI took 98 minutes. Both circuit faults reran the model bench, 51 minutes at slow, at three
       corners, and the duty and runt benches ran outside CI and read another bench's log.
     - serious
     - A count of simulated transistor time for each bench, duty and runt benches that find their
       own codes in CI, and each circuit fault on the shortest bench that shows it.
     - Every bench prints sim_loop_ns, sim_tile_ns, sim_vco_ns, sim_settling_ns, sim_noise_ns and
       cpu_s, tabled in the README with the CI wall time, 2688 s on 8 cores in the sign-off run.
       The duty and runt benches run in `signoff run signoff/elmwood.toml`. The duty bench, the
       divider bench at typical and fast and the loop bench's VCO runs stay over their counts
       (cpu_budget in signoff/pending). The two circuit faults fail the gain bench's own rows
       gain_margin and gain_bandwidth, which rerun only the band search, the tuning curve and the
       loop components.
   * - C5
     - The VCO's tails sit in triode and its small vbn diode is mirrored eight times into each
       tail, so flicker sets L(1 MHz) at −77 dBc/Hz at slow.
     - moderate
     - New current paths sized for flicker, with the tails in saturation.
     - benches/blocks/vco_tail.sp reads the tail's Vds less its Vdsat at the balanced point in
       bands 0 and 31 at both window ends, positive at every corner and crossing (datasheet, VCO).
       The vbn diode and the tails have eight times their old gate area. The model's jitter
       estimate at slow is in the datasheet; the jitter row stands in signoff/pending.
   * - C6
     - Four faults of the logic at mode changes (a late store after a restart, the LOCK retry lost
       in CAL, the tile enables two cycles late, band showing the rejected neighbour).
     - moderate
     - Block the late store, clear retried on entry to CAL, end calibrating with the state, drive
       band from the next state.
     - Not built yet: a logic bench case for each.
   * - C7
     - Where no band brackets 960 MHz the model bench printed figures from an extrapolated tuning
       curve before it failed.
     - minor
     - The band search fails at once, with its reason, when 960 MHz lies outside every band, and
       the tuning curve refuses a control voltage outside the supply.
     - tests/test_band_bracket.py (made-up band tables in both orders, a missing and a garbled
       count). The range bench at every point of the range (make range) found a bracketing band
       at all 28 points, so no run on transistors has shown the failure yet.
   * - C8
     - The 5/3 locking range is narrowest at typical (3.6 MHz), and the deterministic jitter is
       34.1 ps at fast, where its row does not bind.
     - minor
     - With the injection and range work that follows.
     - The lock_range rows and loop.dj_pp_ps at every corner in the README. The wider range is
       not built yet.
   * - C9
     - The PLL holds lock only from about 0 to 53 °C after BAND at 27 °C.
     - serious
     - The VCO holds its band over −40 to 125 °C.
     - The rows vctrl_temp_min and vctrl_temp_max: the model bench runs the band chosen at each
       corner at −40 and 125 °C for 960 MHz and for 960 MHz moved half a band step either way.
       Picks at −40, 27 and 125 °C at each corner's process and supply were run outside CI
       (runs v10, datasheet, VCO).
   * - C10
     - In one of 16 duty samples the 4/3 code lay above the top of the fastest range.
     - serious
     - Each target at least 24 codes from either end of one range under mismatch.
     - The duty bench's 16 samples at slow, each calibrating all four ratios: every ratio locks in
       every sample, with 48.70 to 51.12% over the four ratios (run duty4, schematic). The span
       bench (rows span_spare and span_dead_ends, and at both crossings) gives at least 24.4 codes
       beyond the worst 8% mismatch shift at the three corners and the two crossings (runs
       span2_typical, span2_slow and span2_fast), and the 16-sample row at fast puts 480 MHz at
       code 85.3 or higher with range 0 code 0 starting in every sample (run span_low2). Two
       faults of the bench's calibration model showed in samples 4 and 16 and are mended
       (doc/failures/calibration-bracket_last_round.md, calibration-beat_count_in_curve.md).
   * - C11
     - Five of the twelve ratio changes of the runt run were unlocked after 250 ns, because the
       DAC switches its units off and kicks their shared gate.
     - serious
     - Steered or cascoded units, and the model takes the DAC's measured settling.
     - The runt bench prints the tile's frequency over the last 50 ns of each change. The DAC
       now steers cascoded units into the sum or vss; the divider bench steps it through the
       twelve changes: at slow (run dac_slow) 0.123 code at 20 ns and 0.005 code at 50 µs,
       within 0.25 code after 17.7 ns at worst, once the tails sit on the sum diode itself and
       an idle sum finger's gate is held at vss (0.863 code before, run div2_slow,
       doc/failures/tile_dac-range_step.md). The model's ratio change takes the measured
       settling (dac_settle_ns). The runt bench at slow ends every one of the twelve changes
       inside its target's locking range, with a narrowest pulse of 671.4 ps (run runt3).
   * - C12
     - At the crossings the loop filter leaks 20 to 24 nA, and the tile block bench's ring does
       not start at range 0 codes 0 and 32.
     - minor
     - The crossings sweep records both.
     - `make crossings` (run crossings_v2, doc/crossings.rst and the README) records every block at
       the four crossings. The filter still leaks −23.8 nA at fast_hot, through the off tap switches'
       pfet halves (signoff/pending, crossing_filter_leak_fast_hot). The tile ring starts at every
       end code of every range at all four crossings, and at fast_hot its swing at range 0 code 0 is
       0.47 V (signoff/pending, crossing_tile_swing_fast_hot).
   * - T1
     - A copy of the VCO's tail current as the tile's reference moves the VCO by ±11 to 13% over
       temperature and does not follow process.
     - serious
     - A ring current from the bias, whose coefficient holds the rings' frequencies.
     - As C9 for the VCO. Process and supply are covered by 32 bands, not by the current. The
       tile's reference is 78% ring current and 22% core current, as C2.
   * - T2
     - A sweep of the bench clock cannot read a locking range to a tenth of a code within any
       budget.
     - serious
     - Beat runs at a known offset give the centre and the half-width.
     - The divider bench reads both edges of each range from one beat run at 15 MHz from the
       code's free-running frequency, counted in the same run, and measures again only where
       the predicted centre lies more than two codes from the code measured.
   * - T3
     - The duty and runt budgets were shorter than one lock settling, and the CPU table did not
       add up.
     - serious
     - Counts of simulated ns with every lock event counted, and the duty read after frequency
       capture, checked once against a settled run.
     - The counts that each bench prints, and the duty check of the nominal sample set beside a
       settled run in the README.
   * - T4
     - A run of ten cycles with the step inside cannot give figures defined over 20 cycles.
     - serious
     - 20 cycles in lock, then the step and 5 more.
     - As C3.
   * - T5
     - A 10 kHz filter on the tile's reference leaves its own noise in the jitter band.
     - moderate
     - The ring current from the bias, filtered at 1 kHz or lower, as a source of the jitter
       model.
     - The tile's reference is the ring current behind a 15 MΩ xhigh_po and MIM filter (480 to
       750 Hz over the corners); the model's jitter estimate has it as a source
       (model.jitter_tile_reference_ps). The jitter row stands in signoff/pending.
   * - A1
     - A ring that moves ±3% over the range leaves too little of the control window for the band
       residual, and the first row judged only the residual that the corner left.
     - serious
     - The row judges 960 MHz moved half a band step either way, and finer bands with more
       control authority carry what the coefficient leaves.
     - As C9. The VCO has 32 bands and 240 to 330 MHz/V at 960 MHz (datasheet, VCO); tracking of a
       floor trim was not chosen.
   * - A2
     - A 2 µs BIAS ends before the VCO floor filter (about 3.3 µs) has settled, and a 1 kHz tile
       filter is far from its value when CAL starts.
     - serious
     - BIAS at least 25 µs, and a reset switch or a long wait for the tile filter.
     - BIAS lasts 1248 reference cycles (26 µs), checked by the logic bench's bias_before_band
       case. A switch across the tile filter's resistor is closed by the logic's settle output
       outside CAL and RUN (logic bench cases cold_dac_gate and settle_in_fail). The divider bench's
       start from the gate at vdd reaches 0.25 code after 4.09, 7.89 and 2.77 µs at typical, slow and
       fast (runs dac_typ, dac_slow and dac_fast).
   * - A3 and A5
     - The kick of steered units on a filtered gate, and the span under mismatch.
     - serious
     - As the plan's amendments.
     - A3: cascoded steered units, the rows dac_error_20ns and dac_error_50us (both met on the
       schematic at the three corners, runs dac_slow, dac_typ and dac_fast, as C11). A5: the span
       rows at the corners and crossings, as C10, and the 16-sample rows at fast for ratio 2's low
       end: 480 MHz at code 85.3 at worst of 16 samples, every sample starting at range 0 code 0
       (run span_low2).
   * - A4
     - A trim step in a tracking loop bounded only by lock puts up to 2 ns on clk960.
     - serious, if tracking is chosen
     - A step before the floor filter, at most 0.4 MHz, at most once per 10 µs.
     - Not built yet: the tracking path that P1 calls for (signoff/pending, tracking).
   * - P1
     - The band chosen at one end of the temperature range does not hold lock over the whole range
       at every point of it. At ss, 1.71 V with low passives, band 15 chosen at −40 °C needs
       0.45 V at 125 °C, and at ff, 1.71 V with high passives, band 9 chosen at 125 °C needs
       0.48 V at −40 °C. At a fixed band and vctrl the ring moves by up to about 12% over the
       range, with a sign that follows the passives and the supply.
     - serious
     - A slow tracking path that moves a trim of the VCO floor current. Until it is built, the
       points where the band does not hold are run outside CI and listed with their figures.
     - The range bench's rows range_vctrl_temp_min and range_vctrl_temp_max at both supplies and
       both ends of the temperature range at every corner, and `make range` at every point of the
       range with each process against the opposite passives too (datasheet, loop across the
       range). The tracking path is not built yet (signoff/pending, tracking), and the points
       where the band does not hold stand in signoff/pending (range_vctrl_temp_min, range_sweep).
   * - P2
     - GAIN picks cp_code once, at start-up, and on the constant-gm core the loop gain at that
       code rose about 1.9 times from −40 to 125 °C: 2.58 MHz and 50.0° at slow, 1.71 V after a
       start at −40 °C.
     - serious
     - The pump and the filter taps on the ring current, from two copies of one device, the
       GAIN table regenerated on the new pump unit, and the margin and bandwidth judged at the
       other end of the temperature range.
     - The model bench's rows margin_after_temperature, bandwidth_after_temperature_low and
       bandwidth_after_temperature_high at every corner (both ends at typical), the range bench's
       rows range_margin_after_temperature and range_bandwidth_after_temperature_low and _high
       at twelve points, and `make range` at all 28 points (datasheet, loop across the range).
   * - P3
     - A tracking trim that holds until the next BAND stays frozen for good after one loss of
       lock in RUN with auto_relock clear.
     - moderate
     - Tracking runs while locked is high in LOCK, CAL and RUN, holds while it is low and goes to
       the middle only at BAND.
     - Not built yet: the tracking path (signoff/pending, tracking).
   * - P4
     - An analog tracking integrator with no bound on its slew moves the ring by 68 MHz at up to
       4 MHz/µs when it is released at LOCK.
     - moderate
     - The output slew limited to about 0.4 MHz per 10 µs.
     - Not built yet: the tracking path (signoff/pending, tracking).
   * - P5
     - The slow loop run at the bench's 20.8 ps step settled to about 51 ps of static offset,
       while the same deck at a 5.2 ps step moved from −74 to −26 ps over the same 20 cycles.
     - minor
     - None needed in the circuit. The quarter-step deck had kept the preset that the alignment
       found at 20.8 ps, and the ring runs 0.12% faster at 5.2 ps, so its window showed a pull-in
       from 1.16 MHz. With the alignment, the settling run and the transistor run all at a
       quarter of the step, the static offset and the lock error agree with the bench's within
       1.1 and 0.6 ps, and the settling run's offset within 0.2 ps
       (doc/failures/loop-static_offset_time_step.md).
     - `make loop-fine` (outside CI) runs the loop bench at slow beside its quarter-step version
       and fails when the offsets or lock errors differ by more than 10 ps; runs p5_fine/step and
       p5_fine/quarter, slow only. The whole loop's own offset (49 ps) still differs from the
       settling run's (33 ps) by 16 ps at either step.
   * - P6
     - GAIN reached an end of its eight codes at four of six points of the range.
     - minor
     - With the pump and the taps on the ring current, the tap span no longer follows the
       resistor corner, and the GAIN table was regenerated so that the count differences of the
       whole range (119 to 194 in the range sweep) fall on codes 1 to 6.
     - The rows gain_code_spare (model bench, every corner) and range_gain_code (range bench,
       twelve points) hold cp_code between 1 and 6, and `make range` prints it at all 28 points.
   * - D1
     - The tile ring's frequency noise came from the DAC's sum: six fingers of sum diode drove
       32-finger ring tails at a gain of 5.33 each, and the sum path gave 31.1 ps of the 720 MHz
       jitter at slow against the ring's own devices' 11.6 ps (model estimate, run model_mirror).
     - serious
     - A sum-to-tail gain of at most 1.5 in every range with the DAC's reference raised to match.
       The circuit now has it: a 40 µA reference, 32 µm² units at four times the current, and 80,
       52, 36 and 24 diode fingers against the unchanged 32-finger tails (gain 0.40 to 1.33), which
       brought the sum path from 27.8 to 13.6 ps at slow (run ci_sum4; 13.9 ps in the sign-off
       run ci5). The tails copy the
       diode's relative noise whatever the gain, so only its gate area lowers it, and 5 ps needs
       about 7.6 times this area again. A mirror of gain 0.57 on 0.8 µm fingers reached 6.12 ps
       (run model_slow2) but narrowed the locking ranges by 25 to 50% and lost the centred 4/3
       lock at fast (run ci_sum), so it was not kept
       (doc/failures/tile_divider-sum_path_noise.md, tile_divider-lock_range_long_tails.md).
     - The model bench at slow prints the tile's noise at 1 MHz and its jitter split into the
       ring's own devices, the tails' own devices and the sum path (model.jitter_tile_devices_ps,
       jitter_tile_tails_ps and jitter_tile_sum_ps), and the row jitter_tile_sum holds the sum
       path to 5 ps. Not met (signoff/pending, jitter_tile_sum, with its three attempts).
   * - D2
     - The filtered DAC gate (ib_f) is about 15 MΩ on about 18 pF of unit gates, and one code at
       code 128 is about 0.4 mV there. 1 fF of coupling from a line that swings 1.8 V puts about a
       quarter of a code on it for about 0.27 ms, and unequal settle-switch junctions leak about
       8 pA (a third of a code) at 125 °C.
     - serious, for the layout
     - Drawing rules: ib_f and its resistor shielded by metal at vdd, no signal across them, each
       DAC bit beside its complement symmetric about ib_f, the settle switches' diffusions drawn to
       the schematic, the resistor written in the netlist as its drawn segments, and coupling kept
       in the extraction.
     - Not built yet: the drawn tile (signoff/pending, layout). The netlist already writes the
       resistor as the straight segments to be drawn.
   * - D3
     - The injection's effect rises about three times from slow to fast, and nothing is weaker
       than strength 0: at 5/3 and fast the tile alone shows 28.6 ps of TIE, the loop 42.5 ps of
       deterministic jitter and the centre 5.1 MHz above the free-running frequency.
     - moderate
     - A weaker injection step at about 0.6 to 0.7 of today's unit and one strength rule shared by
       the logic, the model and the benches.
     - Not built yet (signoff/pending, strength_rule). The centre shift is held by the row
       centre_shift_5_3 at every corner, pending at fast.
   * - D4
     - 1 mV between the sum diode's source and the tails' sources moves the tail current by about
       1%, about 3.9 MHz at 720 MHz, and a shared 3 Ω strap drifts with the metal's coefficient.
     - moderate, for the layout
     - Drawing rules: the sum diode's fingers inside the tail array on a vss of their own, the DAC
       reference inside the unit array, the sum clear of clk960, the pulse, the window and the
       switch gates, and a short window path.
     - Not built yet: the drawn tile and its extracted lock and hold rows (signoff/pending,
       layout). The netlist groups the fingers as they will be placed.
   * - D5
     - The VCO's noise is its tail reference by 17 dB: L(1 MHz) −77.4 dBc/Hz against −94.9 for
       the ring's own devices.
     - serious
     - The split VCO tail, after the specification stands.
     - The model bench's VCO split and the jitter figure (pending, jitter). The split tail is not
       built yet.
   * - D6
     - The ratio-change row cannot be reached by injection strength, because a stronger injection
       moves the 5/3 range's centre away from the free-running frequency, and a strong injection
       held only for the capture gains about 25%.
     - serious
     - A change of the tile's method, judged first with the model and one tile run each, after
       the specification stands.
     - Not built yet (signoff/pending, ratio_change).
   * - D7
     - The README, the datasheet and the pending list quoted one figure from different runs, and
       `make check` ended with the pending list rather than with the sign-off's verdict.
     - minor
     - One sign-off run's figures in the README and the datasheet, each naming its run, and the
       history of earlier runs in the failure notes. `make check` prints each configuration's
       verdict again after the open items, so that its last line is signoff's own.
     - Reading the README beside the sign-off report; the last line of `make check`.
   * - D8
     - At ff, 1.89 V, 125 °C with low passives 480 MHz kept only 18.5 codes of span beyond its
       worst mismatch shift, against 24, and the span rows ran at 1.71 V only.
     - moderate
     - The span rows at both supplies at each temperature end, and range 0 reaching lower, which
       the new sum diode was to give with the sum path.
     - The span bench's rows span_spare_slow_cold and span_spare_slow_cold_1v89 (slow process,
       −40 °C) and span_spare_fast_hot and span_spare_fast_hot_1v89 (fast process, 125 °C), with
       their dead-end rows. Range 0 is unchanged, because the sum path was not kept.
   * - D9
     - Nothing watches a tile once it runs, so a tile that drifts out of its locking range runs at
       its beat frequency with no status bit.
     - serious
     - A tile lock monitor in RUN, with tile_lost and a recalibration with auto_recal, built with
       the tile's tracking.
     - Not built yet (signoff/pending, tracking).
   * - D10
     - The tile did not lock at ss, 1.71 V, −40 °C: every locking range read under one code and
       the pulse shaper's output peaked at 0.49 V.
     - serious
     - The benches' clock had come from one kit inv_4 with 4 µm of hvt pull-up, far weaker than
       the CML-to-CMOS stage's 17 µm output inverter, and clk960 never reached the rail there
       (doc/failures/bench-clock_drive_cold.md). The bench clock is now a taper of kit inverters
       as strong as that stage. The pulse shaper's delay inverters went from 0.28 to 0.25 µm, so
       the pulse spans about 142 to 273 ps, clear of a third of the period at slow
       (doc/failures/tile_divider-pulse_near_third.md).
     - The lock bench calibrates every ratio at both temperature ends and both supplies at every
       corner, and its rows lock_range_across (at least 1.5 codes at every ratio) and
       centre_locks_across (every centred code locks), split by corner, hold the ten points
       besides the slow and fast corners' own, which the divider bench's lock_range rows hold;
       it prints the pulse's width and height and the switch gate's low level at each. All met
       in the sign-off run ci5: at least 1.56 codes, every centred code locking, pulses of 164
       to 239 ps with their lowest peak at 1.60 V.
   * - D11
     - Away from 27 °C a calibrated tile holds lock over only about ±1 to ±3 °C, and the 10 °C
       row was judged at the three corners only.
     - serious
     - Stated at every point where it was run; the fix is the tile's tracking.
     - The lock bench prints the temperature each calibrated code holds toward the inside of the
       range at its ten points, the divider bench at the corners' own two (datasheet, lock across
       the range), and the row
       hold_temperature_fast_cold holds it at fast and −40 °C where it is met (14.3 °C in the
       sign-off run ci5). Elsewhere it stands in signoff/pending (hold_temperature, hold_across)
       until the tracking is built.
   * - E1
     - The split VCO tail's floor filter (time constant at least 16 µs) starts at its rail, so at
       BAND's last count the floor is still about 5% low, half a band step.
     - serious
     - A settle switch across the floor filter's resistor, closed from reset until GAIN ends, and
       the model's cold start from the gate's power-up value.
     - Not built yet: the split tail comes with the tracking path (signoff/pending, jitter and
       tracking).
   * - E2
     - A half-unit injection strength at fast 5/3 gives about 5.5 MHz, 2.5 codes and a hold of
       about 6 to 10 °C, so a strength rule that weighs only width and jitter breaks the hold.
     - serious
     - A weaker step at about 0.6 to 0.7 of the unit, kept only where width and hold still meet
       their rows, with a written order of precedence.
     - Not built yet (signoff/pending, strength_rule).
   * - E3
     - A sum-to-tail gain of 1.5 alone would leave the sum path at about 10 ps.
     - serious
     - The sum path's own 5 ps line, met by gain and by the diode's and units' gate area.
     - As D1: the row jitter_tile_sum, pending at 13.9 ps (sign-off run ci5; 13.6 ps in run
       ci_sum4) with gain 1.33 and four times the diode's area.
   * - E4
     - The larger sum diode would settle the sum in about 0.75 ns where a 2.5 ns ramp keeps ratio
       changes free of runts.
     - serious
     - A MIM capacitor on the sum: 3.4 pF beside the 24-finger diode of range 3, sized from its
       transconductance for about 2.3 ns at slow (estimate). With the earlier low-gain mirror,
       1.9 pF had held the sum's time constant at 2.38 to 2.67 ns at slow and the runt bench gave
       669.7 ps (run runt2_slow).
     - The runt bench at slow through the twelve ratio changes (row no_runt).
   * - E5
     - A synchronous restart from rest cannot be phased by the injection, because at rest the
       comparators' offset holds the window shut.
     - serious
     - The release itself sets the phase, and the model takes the restart's delay and phase from
       a tile run.
     - Not built yet: the ratio-change method (signoff/pending, ratio_change).
   * - E6
     - An analog tracking integrator bounded only by the loop bandwidth may cross over at about
       14 kHz and keep about 36° in its own loop through a 10 kHz floor filter.
     - moderate
     - Its crossover at most a fifth of the floor filter's corner as well.
     - Not built yet (signoff/pending, tracking).
   * - E7
     - The drawn tile's CPU line counted 0.8 µs of tile a corner, but its DAC-step rows need about
       620 µs of held DAC a corner on the extracted netlist.
     - minor
     - Those runs budgeted in CPU seconds from one measured run.
     - Not built yet: the drawn tile (signoff/pending, layout). On the schematic the DAC-step decks
       of the divider bench at slow finished within 7 s of wall time, read from their logs' times
       (run base_div_slow).
   * - E8
     - Three figures in the plan disagreed (the kick that moves 1.25 codes, the 0.27 ms filter,
       BIAS of 1248 cycles).
     - minor
     - Corrected in the plan.
     - Reading.
   * - F1 to F8
     - The tile's tracking over temperature: trim steps of about 28 ps at 5/3 and slow, a dead
       band below one count, only the active ratio tracked, the trim's span, a replica that holds
       the free-running frequency while the range's centre moves, a recalibration after a loss of
       the PLL's lock that leaves the tile dark, the live clock driven through the search, and the
       cost of 16 mismatch samples.
     - serious to moderate
     - Requirements for either form of the tracking (plan, "Holding a tile over temperature").
     - Not built yet (signoff/pending, tracking). The lock bench prints each ratio's locking
       range and its centre's shift at both temperature ends of every corner, which the tracking
       needs (F5).
