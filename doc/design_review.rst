Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the
plan. Each finding below names the case that fails, how serious it is, what was changed and the
bench or run that now covers it. The second group came from a later reading of the plan and the
specification, in which nothing was simulated.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - tt, 25 C, every cycle: the zcd powered only in phi2 holds one gate charge when phi1e freezes
       vx and another at the final crossing, 0.5 to 1.1 fC a cycle (2.5/256 to 5.5/256).
     - serious
     - zen switches the input stage on after the quantizer pulse in phi1, well before phi1e falls,
       and keeps it on to the end of phi2; the input drains are cascoded.
     - core bench (gate-charge difference); conversion bench
   * - R2
     - Latch fired at the end of phi2 kicks about 0.56 fC onto the floating integrator.
     - serious
     - The quantizer evaluates on phiq inside phi1 while vx is held, and precharges before phi1e
       falls. An SR latch holds bs_h.
     - core bench (net charge into vo over phi1)
   * - R3
     - ff_hot: the bench clock toggles the up-shifter and the phases in power-down, 0.5 to 1 uA.
     - serious
     - A latch-based clock gate in the control stops clk_a while pd is high, and phasegen holds
       every phase at a defined level under pd_h.
     - powerdown bench (clock running)
   * - R4
     - The average-current row as written needs a 4117-cycle transistor run, about 161 CPU-minutes.
     - serious
     - The conversion bench composes the figure from wake-up and reset plus 16 times the charge of
       256 counted cycles, and says so.
     - conversion bench (idda_avg_ua)
   * - R5
     - A 40 x 1 um PMOS unit at 1 uA is in weak inversion and gives 0.46 mV of dVBE sigma.
     - serious
     - Each of the 32 units is at least 40 um^2 with W/L at most 1.
     - frontend bench, 30 mismatch samples
   * - R6
     - Fourteen 256-cycle records fill most of the 30-minute CI aim.
     - serious
     - Not achieved. One 256-cycle record of the schematic first cost about an hour of CPU at tt,
       because XSPICE holds trtol at 1 beside the co-simulated control. In run ci a quiet record
       of the repaired core cost 44 to 47 CPU-minutes and a rippled one 61 to 64, and in run ci2,
       with the same netlists, 54 to 58 and 75 to 76, so CI took 76 minutes; in run ci3 they
       cost 50 to 51 and 68 to 70, and CI took 71 minutes. The conversion
       bench runs the two side by side, so three corners make six records in CI, and the core's
       configuration three more.
     - CI wall time in the README; pending list (cpu_time)
   * - R7
     - After power-down the bs latch holds a stale decision and the first decision has no overdrive.
     - serious
     - rst_h clears the bs latch and clamps vo to vcm during phi1 of the reset cycle, so that cycle
       makes a dVBE step and the first counted decision is a one with a full step of overdrive.
     - conversion bench (bs_reset, bs_first)
   * - R8
     - A fine current from the beta multiplier rises 1.57 times by 125 C, so the fine overshoot
       moves the trimmed reading by +1.0 C and -0.6 C.
     - serious
     - The fine ramp takes a temperature-flat current (PTAT plus VBE/R) from the bias.
     - bias bench (irf over temperature); core bench (vx residue at each corner)
   * - R9
     - vcm as a bias current in rppd spans 0.63 V to 1.71 V, so vx leaves its range at ss_cold.
     - serious
     - vcm is the VBE of a small npn13G2 plus a PTAT drop in rppd, buffered.
     - bias bench (vcm); core bench (vcm)
   * - R10
     - Sampler loading of the low node taken as a 0.32 mV dVBE shift.
     - none
     - Not a fault: the node settles with about 8.5 ns, so it is at its DC value at the end of phi1.
     - conversion bench samples the nodes at the end of phi1
   * - R11
     - Ripple at the final crossing depends on the integrator state, so it is not a DC error.
     - minor
     - Budget line of 0.1 mV at vx during the fine phase. The conversion bench's rippled record
       shifts the 256-cycle count by 0, 0 and 1/256 under 100 mV at tt, ss_cold and ff_hot (run
       ci, schematic), and the 200 mV record, outside CI, by 1, 0 and 1/256 (run ripple200,
       schematic), both with the co-simulated control's timing; the vx line itself is not
       measured.
     - conversion bench, row ripple_100mv in CI
   * - R12
     - 0.1 C per count cannot be reached with this transfer and 4096 cycles.
     - minor
     - No fix within the specified transfer. 0.192 C per count at tt (VBE and dVBE of run
       runs-budget_frontend, schematic), listed as unmet.
     - pending list (resolution)

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The zcd's random offset (about 3 mV sigma for small input devices) ends every phi2 at
       vx = vcm + offset, about 7 Cu times the offset a cycle (0.8 fC, 4/256). Only its constant part
       is trimmed, and nothing runs mismatch on the core.
     - serious
     - Open. Chopping the zcd together with the BJT swap is the candidate fix; it needs input switches
       at vx whose injection must stay signal-independent.
     - pending list (zcd_offset)
   * - S2
     - The model takes one core charge error, so a residue that drifts with temperature at a corner
       is trimmed out at 25 C and never seen.
     - serious
     - The model is not built yet. Its rule is written into the pending entry: charge error at -40, 25
       and 125 C at every corner, interpolated over temperature.
     - pending list (model)
   * - S3
     - Trim and reading use the same VDDA, so an error from a supply change after trim is never seen.
     - serious
     - The model is not built yet. Its rule is written into the pending entry: trim at 3.3 V, read at
       3.0 and 3.6 V, report the worst.
     - pending list (model)

Review of the first-cut netlists
--------------------------------

These findings came from reading the first-cut netlists and from short block decks and copies of the
whole-macro runs. Each run named below is a bench of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - tt, 3.3 V: the full-width vx dummy overcompensates, +0.72 fC a cycle into vx with 0.38 fC/V,
       about +/-1.6 C after a 25 C trim read at 3.0 or 3.6 V.
     - serious
     - xmrst 0.68/0.45 um against 0.3/0.45 um dummies: -0.08 to -0.10 fC with 0.017 to 0.045 fC/V
       at the three corners.
     - injection bench at 3.0, 3.3 and 3.6 V, three corners
   * - V2
     - The quantizer tail floats between pulses, so 0.57 to 0.62 fC a cycle stays on the vo island.
     - serious
     - Tail reset on phiq_b. At most 0.007 fC is left at every corner at -40, 25 and 125 C.
     - kickback bench, vo from 0.75 to 1.35 V, three corners and three temperatures
   * - V3
     - Every phi2 fall, tt: the coarse gate dips 0.45 V for 0.66 ns (a race between up_b_hold and
       armed), about 1.3e-4 fC into vo.
     - minor
     - The coarse source is gated by phi2 directly and the crossing latch is precharged, so the race
       no longer exists.
     - core bench
   * - V4
     - zcd_trip bench, tt, 30 samples: the zcd trip point has a sigma of 25 mV, and its drift after a
       25 C trim has a sigma of 0.78 fC a cycle (about 12 C). In 4 samples the zcd shows hysteresis.
     - serious
     - The zcd exchanges vx and vcm at its input pair with swap_h and restores the polarity with an
       XOR, so its offset enters the two halves of a conversion with opposite signs. The
       cross-coupled loads are at a ratio of 0.5 in stages 1 and 2 and gone from stage 3, and no
       sample shows hysteresis. The drift that chopping leaves comes from the zcd's delay at the
       fine slope. With stage-1 loads of twice the area it is -0.020 +/- 0.002 fC at -40 C, every
       sample within the 0.032 fC line, and +0.033 +/- 0.009 fC at 125 C, 9 of 30 samples over it,
       worst 0.069 fC (open, see the pending list).
     - zcd_trip bench, 30 samples (rows zcd_drift_cold and zcd_drift_hot)
   * - V5
     - ss_cold, release from power-down: the phases run while vcm is at 0.03 V, and QA carries about
       2x its final current.
     - serious
     - The control holds clk_a high for the first 12 wake-up cycles, the start-up leg injects less
       and stops sooner, the vbp leg stays at 0.5 uA and the vcm branch runs at 2 uA. The front-end
       peak is 1.39x at ss_cold and 1.63x at the worst crossing.
     - wakeup bench (front_end_peak_ratio, first_phase_us, vcm_settle_us), startup bench,
       ``make logic``
   * - V6
     - tt: dVBE is 1.375 mV above nf kT/q ln 31, not removed by a 25 C trim.
     - serious
     - QA and QB at Nx=8 leave 0.06 mV beyond the model's reverse-Early term (0.31 to 0.91 mV over
       the corners, which the model must carry).
     - frontend bench (dvbe_error_mv and its parts) at three corners
   * - V7
     - The vx residue at the end of phi2 is -0.88 mV against the plan's 0.5 mV, and the phases with
       the shifters draw 5 uA against 2 uA.
     - minor
     - Phases and the clock shifter now draw 1.94 uA at tt (2.50 uA at ff), within the plan. The
       residue is still over the plan's line: -1.39 mV at tt and -2.36 mV at ff_hot (core bench,
       signoff sim), and -0.67 to -2.95 mV at the four crossings (``make crossings``); open, see
       the pending list.
     - core bench (vx_residue_mv)
   * - V8
     - Every whole-macro run stops in an npn13G2, and a 256-cycle record costs 50 to 75 CPU-minutes.
     - serious
     - Cause: one time point spans a cascade of switching stages, and PSP103's Newton overshoot
       grows stage by stage until an npn13G2 turns non-finite. In the design: phasegen from 62 to
       40 MOS and the ramp from 63 to 25 (one non-overlap ramp, static zen, a precharged crossing
       latch). In the testbench: a breakpoint every 1 ns through power-up. In the solver: KLU and
       reltol 1e-4 in both configurations, in place of the zero-crossing aid, which is removed.
       At 5e-4 the runs still stopped at the zcd's coarse and fine crossings, and two circuit
       changes at the fine switch moved the stops without removing them. With 1e-4 the records
       finish at tt, ss_cold and ff_hot (1.67, 1.73 and 1.59/256), the core configuration's at
       25 C, and the wake-up and core benches at the four crossings. The clock pin's kit buffer
       gave way to its gate load and the whole-macro benches' step limit went from 2 ns to 10 ns
       (20% fewer Newton iterations over the first 40 us of a record), with the same figures.
       CPU reached: 31 to 36 minutes of one core a record at every corner in CI (37 to 38 in
       signoff sim with 7 jobs), against 15; open, see the pending list (cpu_time).
     - conversion bench at three corners (signoff sim and CI), core configuration (core_bitstream
       at 25 C), wakeup and core benches (``make crossings``)
   * - V9
     - zcd_trip bench, tt: the zcd's delay at the fine slope is 7.3 to 9.8 ns from -40 to 125 C, and
       its coarse-crossing delay 4.7 to 5.7 ns, against the plan's 5 ns and 5.5 ns.
     - minor
     - Open. The fine-ramp margin in phi2 is still 114 ns at 125 C on the core alone, and the
       delay's drift is what the trim leaves (V4).
     - zcd_trip and core_alone benches (fine_ramp_finishes)

Review of the core before layout
--------------------------------

These findings came from a reading of the netlists and benches before the core is drawn, with block
decks and whole-macro runs at the three corners. Every figure after the fix is from the schematic,
and the run that made it is named in the record of runs (doc/runs.csv).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - core_alone, tt, chopped: vx ends phi2 at -1.26, -1.09 and -0.98 mV from vcm at -40, 25 and
       125 C. The fine crossing's overshoot (the zcd's delay times the fine slope) and the fine
       sink's turn-off kick have one sign in both swap states, so chopping keeps them.
     - serious
     - A third, slow segment after the fine crossing brings vx back up to the trip point at a
       quarter of the fine current (7.5 nA). Its gate stays on a reference and its source is
       switched, to the reference when off, and the coarse source is switched the same way. The
       residue is now +0.63 to +0.70 mV at the nine corner and supply points, so the 0.5 mV target
       is missed after the recorded attempts (Design failures, "Residue after the slow segment").
       What is left is the zcd's own kick into vx as it trips. The chopped charge error drifts
       from 25 C by at most 0.018 fC a cycle, within 0.032 fC. The zcd's drift at the slow
       segment's crossing is 0.001 to 0.009 fC in the first six mismatch samples.
     - core_alone bench at tt, ss_cold and ff_hot at 3.0, 3.3 and 3.6 V (runs runs-core_alone and
       runs-core_alone_supply); zcd_trip, 30 samples, in CI (rows zcd_drift_cold and
       zcd_drift_hot; in run ci sample 8 tripped outside the sweep, which now spans it, and in
       run runs-zcd_trip_eight it drifts 0.037 fC from 25 to 125 C, see the pending list), and
       6 samples in run runs-zcd_trip_six
   * - W2
     - bias bench, ss, -40 C, VDDA 3.0 V: the vref branch carries 1.22 of its 2 uA, vcm moves
       0.15 to 0.3 V/V with VDDA, and vref carries 10 mV pp under 100 mV of ripple.
     - serious
     - XM7 feeds vref directly, and the follower's cascode gate gets a leg of its own (0.25 uA and
       a PMOS follower). At 2.95 and 3.6 V the branch is 2.03 to 2.08 times izcd at every corner
       (2.05 at tt and 3.3 V, run runs-bias_tt), and vcm moves 33 to 49 mV/V (36.5 at tt). The
       branch itself is 1.38 uA at ss_cold and 2.95 V, 68% of its 2.04 uA at tt and 3.3 V,
       because izcd, which it mirrors, is PTAT from the beta multiplier. This is not a loss of
       headroom, but the 10% target holds only as a ratio, so it is listed (bias_branch).
     - bias bench, rows vcm_branch and vcm_supply at 2.95 and 3.6 V, three corners (run runs-blocks)
   * - W3
     - swap_h and rst_h change 1.4 to 2.6 ns after clk_h, inside the last 17 to 19 ns of phi2.
     - serious
     - The core retimes both: swap_r follows swap_h only in phi1, and rst_r follows rst_h once phi2
       is low and before phi1e rises. core_alone now takes its phases from phasegen through an
       up-shifter. Margins at the three corners: swap 9.8 ns, reset 5.7 ns, reset before the
       clamp 2.8 ns.
     - retime bench, rows swap_retimed, rst_retimed and rst_before_clamp (run runs-blocks)
   * - W4
     - kickback bench, ff, 3.6 V, 125 C: xmpre and xmc leave -18 to -54 pA on vo while it floats.
     - serious
     - The preset's stack holds its middle node at VDDA when off, the coarse and slow sources are
       switched at the source, and the devices on vo are of minimum width. The kickback bench
       sweeps vo from 0.65 V and no longer subtracts leakage: 2.24 pA worst, at ss_cold, 3.6 V
       and 125 C.
     - kickback bench, rows vo_kickback and vo_leakage (run runs-blocks)
   * - W5
     - The core bench counts swap-low cycles only.
     - minor
     - Sixteen transfers, eight in each swap state, read on either side of the control's own swap,
       and the chopped charge error printed. At tt the whole macro gives 0.328 fC a cycle chopped
       (0.274 with swap low, 0.382 with swap high), against 0.330 fC from core_alone at 25 C
       (both schematic).
     - core bench at tt, outside CI since no row reads it (run runs-core_bench); tests/core.test
       (a record in one swap state fails)
   * - W6
     - A linear count-to-temperature mapping fitted at tt leaves -2.3 C at both ends after the
       25 C trim, and -3.2 C at ss.
     - serious
     - doc/temperature_budget.rst, written by benches/budget.tcl from the frontend and core_alone
       benches at three corners and temperatures, compares a linear with a quadratic mapping.
     - ``make budget``; tests/budget.test
   * - W7
     - ``make logic`` exits 0 with four sequence failures, and several tests pass a crash or a
       factor of 2; the README's figures name no run.
     - serious
     - ``make logic`` fails on any sequence failure, the row logic_sequence reads the count, and a
       swap one cycle late (tests/faults/swap_late.patch) must fail it. In run ci the fault was
       not caught, since the bench's command failed with it; signoff's command is now
       ``make logic-figures`` (Design failures, "Planted swap fault hidden by the logic bench's
       exit"); in run ci2 it was caught. tests/all.tcl fails on a skipped test, the
       missing-input tests check the message, settle_us is pinned, every script reads samples
       through benches/samples.tcl, ``make crossings`` exits non-zero on a failed case, and every
       figure cites doc/runs.csv, written by benches/runs.tcl.
     - unit tests in CI; fault swap_late in CI (run ci2)
   * - W8
     - A record at ss_cold and 3.6 V stops at 260 of its 280 us with a 1.25e-20 s step.
     - serious
     - Every record runs once more at the other supply end of its corner (``make records``), and
       the records' CPU is kept in the record of runs. tt at 3.0 and 3.6 V and ff_hot at 3.0 V
       finish both records: error_lsb 1.40, 1.27 and 1.59/256, shift under 100 mV 0, 1 and
       1/256, 110 to 118 CPU-minutes a pair (schematic). ss_cold at 3.6 V still stops at 25.2 us,
       and in runs ci, ci2 and ci3 the core configuration's record at tt stopped at 18.0 us (pending
       list, records).
     - ``make records`` (runs records-tt_3v0, records-tt_3v6, records-ss_cold_3v6 and
       records-ff_hot_3v0)

