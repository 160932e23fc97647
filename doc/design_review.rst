Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the
plan, and who reported only faults they could show with a failing case. A second reading of the plan
added three cases (R1 to R3). The table keeps each case, its severity, the fix, and the test or run
that covers it. "Not built yet" means that the covering part is still on the pending list
(signoff/pending) and nothing checks the fix today.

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
     - The loop bench measures every band at the middle tap and prints the chosen band and the
       locked control voltage (loop.vctrl_v) at each corner. The model's cold start at every corner
       and the logic-bench case with the target one band step from a band's middle are not built yet.
   * - DR2
     - Nothing stops the PFD while a preset is applied, so about Icp/2 flows into the tap, 0.25 V
       through about 5 kΩ, more than a band step.
     - serious
     - Input pfd_hold holds both PFD flip-flops in reset during BIAS, BAND and GAIN.
     - pfd_hold is built into the PFD. The loop bench holds the detector through its alignment run
       and releases it before the first compared edges. The logic-bench check that pfd_hold is high
       whenever a preset is applied, and the model's band search with a finite tap resistance, are
       not built yet.
   * - DR3
     - GAIN over 128 cycles gives 20% steps of Kvco, the 2-bit pump code steps by ±15%, and the bias
       spread was not counted, so the bandwidth reaches 0.85 MHz at fast and 2.24 MHz (53.7° of
       margin) at slow.
     - serious
     - Counts over 2048 cycles, a 3-bit cp_code in ×1.12 steps, and taps offset by I_g·R_g from the
       bias, so the chosen code makes Icp·R·Kvco independent of bias, resistor corner and supply.
     - The preset taps are built with I_g·R_g offsets. The loop bench measures Kvco between the low
       and high taps and picks cp_code by the same rule. The loop_bandwidth and phase_margin rows are
       not built yet (model).
   * - DR4
     - A sign-only DAC search with 1 MHz counts stores a code up to 1.33 codes from the target, which
       can lie outside a 1.5-code locking range, and nothing reports it.
     - serious
     - After the search the two bracketing codes are counted over 1536 cycles and the nearer is
       stored, with every RUN load in place.
     - loop.tile_slips (tile_lock_typical) shows the tile locked at the code nearest 576 MHz. The
       logic-bench case with codes at 573.1 and 576.1 MHz and the bring-up run are not built yet.
   * - DR5
     - Eight comparisons cannot tell a target below code 0 from one inside the first step, and RUN
       still enables injection and output for a ratio whose calibration failed.
     - serious
     - The end code is counted after the search and sets cal_fail. RUN keeps inj_en and out_en low
       while the active ratio's cal_fail is set, and CTRL.ratio resets to 2.
     - Not built yet (logic bench cases at each end of the span).
   * - DR6
     - The Adler time constant at 1.5 codes of locking range is 71 ns, so a ratio change from a phase
       near 180° misses 250 ns unless the range is kept wide.
     - serious
     - The locking range is kept at 15 MHz and 5 codes at every ratio at slow, and injection is
       reduced only while ratio_change and deterministic_jitter both hold.
     - Not built yet (ratio_change row, model, with the locking range from the divider bench).
   * - DR7
     - A series NMOS and PMOS driven straight from clk960 and Q has no overdrive at ss, −40 °C and
       1.71 V.
     - serious
     - One PMOS across the I outputs, its gate pulled low by a NAND of clk960 and a CMOS copy of Q,
       with the I common mode at 1.1 V or more.
     - The tile divider is built this way. The loop bench prints the switch overdrive
       (loop.switch_overdrive_v) at each corner. The slow and cold crossing run is not built yet.
   * - DR8
     - The CI budget left out the planted faults and ran the model and the loop as one run.
     - serious
     - Separate model and loop benches, and no planted fault reruns the loop bench.
     - The loop bench stands alone in signoff/elmwood.toml. The model bench and the planted faults
       are not built yet. The CI wall time is recorded in the README.
   * - DR9
     - With the control voltage preset 20 mV off, the slow-corner loop drifts 7.3 ps in the
       jitter window.
     - serious
     - The loop run starts from the locked control voltage with the 1 ns phase step alone, and the
       jitter figure is printed with the drift over its window.
     - The loop bench finds the locked control voltage on the measured tuning curve, and prints
       loop.dj_pp_ps beside loop.dj_drift_ps.
   * - R1
     - At divide-by 3/2 a 50% duty 960 MHz clock has no second harmonic, and the three high windows
       over two tile periods cover every tile phase once, so the gated injection gives no
       first-order locking force.
     - serious
     - A pulse shaper between clk960 and the NAND gives an injection window of about 20% of the
       clk960 period, clear of 1/3 and 1/2 at every corner.
     - The pulse shaper is built into the tile divider. On the tile alone at typical
       (benches/blocks/tile_lock.sp, inj_str 1) codes 96 to 108 lock at 3/2, about 30 MHz. The
       lock_range_3_2 row at every corner is not built yet (divider bench).
   * - R2
     - Calibration runs with injection off, and injection shifts the centre of the locking range,
       so the stored code can lie outside the range while the lock_range rows pass.
     - serious
     - The divider bench must take the code that calibration would store (injection off) and count
       the range only if that code, with its residual, locks. CAL gets a per-ratio count offset for
       the measured shift.
     - The case holds in simulation. On the tile alone at typical (benches/blocks/tile_lock.sp)
       the code whose free-running frequency is 576 MHz (87) does not lock at 5/3, while codes 78
       to 84 (551.8 to 568.0 MHz free-running) do. The loop bench therefore calibrates to 560 MHz.
       The divider-bench check and the CAL offset are not built yet (calibration_offset in
       signoff/pending).
   * - R3
     - A CTRL write that keeps a failed ratio is refused whole, so restart and enable cannot be
       written, and with every ratio failed only a hardware reset recovers the IP.
     - serious
     - enable, restart and auto_relock take effect on every CTRL write. Only a change to a failed
       ratio is refused, and restart clears cal_fail.
     - Not built yet (logic bench case: restart with all four cal_fail bits set).
