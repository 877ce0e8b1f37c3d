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
     - Not achieved. One 256-cycle record of the schematic costs about an hour of CPU at tt,
       because XSPICE holds trtol at 1 beside the co-simulated control. The ripple records stop at a
       time-out in CI and stay on the pending list.
     - CI wall time in the README; pending list (cpu_time, ripple_100mv)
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
     - Budget line of 0.1 mV at vx during the fine phase.
     - ripple bench
   * - R12
     - 0.1 C per count cannot be reached with this transfer and 4096 cycles.
     - minor
     - No fix within the specified transfer. About 0.19 C per count, listed as unmet.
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
