Design failures
===============

Each note gives the case that failed, its cause and the fix. Every figure is from a schematic
simulation in ngspice at the corner named. The notes on the whole macro's operating point and on the
npn13G2 come from the project's own wakeup, core and conversion benches. The other figures come
from block development benches run while each block was designed, which are not kept in the
project.

Bias start-up too slow on a fast VDDA ramp
------------------------------------------
tt, 1 us ramp: the bias took 9 to 12 us to settle. The front end's gate load (about 5 pF on vbp)
sat inside the beta-multiplier loop. The loop now runs at 0.25 uA on its own, a separate 0.5 uA leg
drives vbp, and a weaker device shuts the start-up leg off so that it injects for longer. Start-up
is 5.5 us at tt.

Start-up deck stopped at ss_cold
--------------------------------
A start-up deck that held a steady copy of the bias beside two copies starting from 0 V stopped
with "timestep too small" on an npn13G2. The bench now runs one copy three times in sequence.

vcm residue after each sampler step
-----------------------------------
tt: vcm was 150 uV off 300 ns after a 40 fC step, because the follower's gate capacitance kicked
the reference node, which recovers through about 0.8 MOhm. The follower was shrunk to 6/0.5 um with
1.5 pF on its gate node and 0.49 pF on vcm. The residue is now at most 6 uV at the three corners.

Power-down leakage of the bias mirrors
--------------------------------------
ff_hot: bias and front end drew 7.7 nA in power-down, because the wide NMOS mirrors leak at zero
gate voltage. A series NMOS switch, opened in power-down, now sits in each mirror drain: 3.1 nA.

vcm moved with supply ripple
----------------------------
tt, 100 mV of ripple on VDDA: vcm moved 1.5 mV, from drain-induced barrier lowering in the short
follower device. The follower got a cascode and an RC filter (300 kOhm rppd with 1.5 pF), which
leaves about 20 uV.

Slow first zero-crossing comparator
-----------------------------------
tt: the first zcd took 9 ns at the coarse crossing and 16.5 ns at the fine one, because its mirror
output slewed rail to rail. It now has a push-pull output driven from the second and third stages,
with a cross-coupled load of ratio 0.5 in the third stage for fast recovery. The output stage is
balanced by device ratios, so its systematic offset moves with the corner.

Core too slow to simulate
-------------------------
tt: the core cost 10.6 CPU-seconds a cycle with a 0.5 ns step limit and 60 MOS of sampler decode.
The sampler now decodes with series switch pairs (23 MOS) and the benches use a 2 ns step limit:
2.5 s a cycle for the core alone.

Ramp latch flipped at a 5 ns step limit
---------------------------------------
tt: with a 5 ns maximum step the ramp's crossing latch flipped when the preset timer switched, so
the coarse current never started. This is a numerical effect of the large step, not a circuit event.
The benches limit the step to 2 ns. The latch itself is not hardened yet.

vx reset switch injection
-------------------------
tt: every vo step came out 6 mV large, about 0.5 fC a cycle from the vx reset switch. The switch is
now at minimum size (0.3/0.45 um) with full-size dummies.

vo clamp race at the end of the reset cycle
-------------------------------------------
The vo clamp was first enabled by rst_h while phi2 was low. rst_h falls at the clock edge that
ends phi2, so a late rst_h closed the clamp for a moment after the first transfer. The clamp is now
enabled by rst_h during phi1, which rises at least 5 ns after phi2 falls.

Phases inverted in power-down
-----------------------------
tt, phasegen alone: a three-stage delay cell inverted, so phi1 came out inverted. The delay cell is
now a non-inverting pair with the right polarities.

Phase generator current
-----------------------
tt: phasegen and the shifters drew 6.9 uA while running. Delay cells slow on both edges crowbarred
twice a cycle. Each delay is now slow on one edge only with a fast reset, which gives 5.0 uA. This is
still above the plan's 2 uA line for phases and shifters.

zen dropped between phi1 and phi2
---------------------------------
After the delay change, zen fell for a moment between phi1 and phi2. zen is now held by the merged
clock, which is high while clk_h is low, instead of by phi2.

Kit buffers stopped on fast bridge edges
----------------------------------------
Every corner: "timestep too small" at the kit buffer right after a d_cosim output. The cause was the
1 ns edge of the dac_bridge into the PSP buffer. The bridges now have 2 ns edges.

Icarus time reversal with a looser trtol
----------------------------------------
tt: loosening XSPICE's forced trtol of 1 let the analog solver reject steps after Icarus had
advanced, which Icarus cannot undo ("time reversal"), and the run stopped. trtol stays at 1. This
sets the number of time points, and so most of the CPU time of a whole-macro run.

Operating point of the whole macro
----------------------------------
tt: the DC operating point of the whole macro failed (gmin and source stepping). The macro benches
now ramp both supplies from zero in 0.5 us, so the run starts from a trivial operating point, as a
chip does at power-up.

npn13G2 stopped the whole-macro run at a phase edge
---------------------------------------------------
tt, reltol 5e-4: the conversion, wake-up and core benches all stopped at 28.04 us with "timestep
too small" in QB of the front end, right after a falling clock edge, when the dVBE capacitors leave
the low node. With reltol 1e-3 the same stop came at other phase edges, in QA, QB or the bias
transistor. Each phase edge steps the charge on the 30 fF diode nodes by up to 20 fC. A 1 pF
cap_cmim now decouples each diode node, which makes the step about 20 mV instead of 80 mV, and the
run goes through. With 1 uA in the low transistor the node still settles with a time constant of
about 26 ns, well inside phi1. Switching the transistors' self-heating off also let the run through,
but it was kept on, since it shifts VBE by about 0.5 mV at 31 uA. Both power-down nodes are now held
at VSS as well, so no diode node is left to gmin.

npn13G2 still stops the runs at ss_cold and ff_hot
--------------------------------------------------
With the 1 pF decoupling in place, the wake-up run still stops with "timestep too small" in an
npn13G2: at 3.5 us at ss_cold (QB) and at 17.5 us at ff_hot (QA). Switching self-heating off moved
the stops (5.1 us at ss_cold in the bias transistor, 33.4 us at ff_hot in QA) but did not remove
them, so self-heating stays on. Looser tolerances (reltol 1e-3, chgtol 1e-13, gmin, rshunt) stopped
earlier. This is open: the conversion and wake-up rows at those corners have no figure.

The stops came from self-heating returning NaN
----------------------------------------------
The logs of the stopped runs carry "The temperature limiting function received NaN" from the
npn13G2's self-heating just before the stop. At tt the whole conversion stopped this way at
202.46 us, after 36 CPU-minutes. At ss_cold the stop at 3.5 us went away with a charge tolerance of
1e-16 C (ngspice's chgtol), with a 1 ns step limit, or with reltol 1e-4, but the first 12 us then
took 7.5 to 15.5 CPU-minutes at ss_cold, where 22 us at tt took 4 minutes without them. That puts a
256-cycle record at several CPU-hours.
With self-heating switched off in all three transistors (and the 1 pF decoupling kept), the tt
conversion stopped earlier, at 40.4 us in QA. None of these is in the benches yet, so the
whole-macro rows stay open.
