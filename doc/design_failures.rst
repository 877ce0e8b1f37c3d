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
The benches then limited the step to 2 ns. Since the crossing latch is precharged (V8 in the design
review) and the solver runs at reltol 1e-4, the whole-macro benches hold a 10 ns limit (see "Record
CPU: the clock pin buffer and a 10 ns step limit").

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

vx reset dummy overcompensated
------------------------------
tt, 3.3 V, injection bench: +0.72 fC went into vx each cycle, with 0.38 fC/V of supply
coefficient. The vx-side dummy was as wide as the switch and took its whole channel charge, while
the switch leaves only about half of its own on vx. The switch is now 0.68/0.45 um against
0.3/0.45 um dummies. The injection is -0.083 to -0.097 fC at 3.3 V at the three corners, with 0.017
to 0.045 fC/V. A 0.70 um switch would null the supply coefficient but gives -0.14 fC at ff_hot.

Quantizer tail left floating
----------------------------
tt, 25 C, kickback bench: 0.57 to 0.62 fC stayed on C_I after each phiq pulse, for vo from 0.75 to
1.35 V. The tail node floated between pulses at a level set by vo, so the input pair did not end a
pulse in the state it began it. A minimum NMOS now resets the tail on phiq_b. What is left is within
+/-0.007 fC at every corner at -40, 25 and 125 C.

Random offset of the zcd
------------------------
tt, zcd_trip bench, 30 mismatch samples: the zcd's trip point has a sigma of 25 mV, and after a 25 C
trim it drifts by a sigma of 2.7 mV at -40 C and 2.3 mV at 125 C, that is 0.78 fC a cycle or about
12 C of reading. Nothing in the first cut cancels it. In 4 of the 30 samples the zcd also shows
hysteresis, which we take to come from the cross-coupled loads at a ratio of 0.75.

Core block bench stopped on the diode pair
------------------------------------------
tt, -40 C: the first core_alone bench, with its own npn13G2 pair, stopped at 3.6 us after the
self-heating returned NaN, and with a 2 ns step limit the ramp's done latch set together with its
crossing latch. The diode nodes now come from sources through the diodes' own resistance, and the
bench runs with a 1 ns step, reltol 1e-4 and KLU. Some runs still stop (1 of 9 nominal runs and 4 of
8 mismatch samples).

Front end overdriven at release
-------------------------------
ss_cold: QA reached about 2x its final current after power-down release, and the phases already
ran while vcm was at 0.03 V. The start-up leg pushed vbn 30 to 110 mV above its final value, and the
vbp mirror leg, which takes its current from vbn, followed. The injection is now smaller and stops
about 1 us after the core conducts, and the vbp leg stays at 0.5 uA, so that it slews past most of
the overshoot (at 1 or 2 uA the front end peaked at 2.1 to 4.7x). The control also holds clk_a high
for the first 12 wake-up cycles, so the phases rest in their power-down state until the bias is up.
In the wakeup bench the peak is now 1.39x at ss_cold and 1.63x with fast MOS and wcs passives at
-40 C, and the first phase edge comes 12.5 us after release.

Charge sharing at the core's power-down switch
----------------------------------------------
ss_cold: with XS2 between core_gate and M2, closing it at release pulled core_gate about 1 V down.
Together with a stronger shut-off device this disarmed the start-up before the core ran, and the
multiplier stayed near zero current. XS2 now sits below M2.

vcm branch too slow
-------------------
ss_cold: vcm was still at 0.94 V 19 us after release in a block deck of the bias and front end,
because 0.5 uA charged 2.5 pF of filter capacitors. The branch now runs at 2 uA, and vcm settles
within about 9 us of release at every corner.

Start-up disarmed by a fast supply ramp
---------------------------------------
ss_cold, 1 us VDDA ramp: bias_startup reached 30 to 46 us. core_gate lagged VDDA, so XMk conducted
and raised start before the core ran. A pull-down, fed whenever the bias is on, now holds start low
until vbn is up, and XMsteal then removes it. bias_startup is 12.3 us at ss_cold.

Non-PTAT dVBE
-------------
tt, frontend bench: dVBE was 1.375 mV above nf kT/q ln 31. Of that, 0.86 mV came from emitter
resistance, high injection and self-heating at Nx=1, and 0.52 mV from the model's reverse-Early term.
QA and QB now use Nx=8, which leaves 0.06 mV beyond the reverse-Early term at every corner. The
reverse-Early part (0.31 mV at ss_cold, 0.51 mV at tt, 0.91 mV at ff_hot) follows the collector
voltage and cannot be removed by the transistor density, so the model must carry it.

Logic cascades stopped every whole-macro run
--------------------------------------------
Every corner: whole-macro runs stopped with "timestep too small" in an npn13G2, mostly a few
nanoseconds after a clock edge. One time point spanned a cascade of about ten switching stages (the
up-shifter, three delay chains in phasegen, the ramp's preset timer and latches), and PSP103 has no
voltage limiting, so the Newton overshoot grew stage by stage until the npn13G2 thermal nodes turned
non-finite. phasegen now sets both non-overlap gaps from one slow ramp read through a low and a high
threshold, zen is static through a conversion, the vo preset runs in the gap between phi1e and phi2
that the phases already leave, the ramp's crossing latch is a precharged node, the fine sink is gated
by up and vxhi, and the drivers are sized for their loads. phasegen went from 62 to 40 MOS and the
ramp from 63 to 25. The core and wakeup benches then finished at tt, ss_cold and ff_hot, and a
conversion at tt took 2738 CPU-s.

Preset ahead of the vx switch
-----------------------------
tt, core bench: the first version of the reworked phases gave -0.75 fC a cycle. The preset gate,
NOR(clock, phi2), had one stage fewer than phi1e, so it pulled vo down 0.3 ns before the vx switch
had opened. phi1e is now a third input of the preset gate.

zcd hysteresis under mismatch
-----------------------------
tt, zcd_trip bench: in 4 of 30 samples the zcd tripped 1 to 8 mV away from the usual point, and its
drift reached 6.5 mV. The cross-coupled loads at a ratio of 0.75 could latch once mismatch was added,
and chopping cannot cancel hysteresis. The ratio is now 0.5 in stages 1 and 2 and stage 3 has no
cross-coupling. Every sample's window is 0.92 to 1.41 mV, which is twice the delay times the slope.

Drift left after chopping
-------------------------
tt, 125 C, zcd_trip bench: after chopping, 17 of 30 samples still drift by more than 0.032 fC after
the trim (up to 0.103 fC). The zcd's delay at the fine slope grows with temperature and with the
sample's raw offset, and the overshoot it causes has the same sign in both swap states. This is open.

zcd_trip operating point
------------------------
tt, -40 C, swap high: the operating point from a full supply failed in 3 of 30 samples. The bench now
ramps the supply from zero.

Core bench residue after the swap
---------------------------------
tt, core_alone bench: the residue was -2 to -5 mV after the swap, because the bench kept 26 kOhm on
the node that carries 31 uA once swapped. The bench's source resistances now swap with the currents.

zcd delay drift in high-offset samples
--------------------------------------
tt, 125 C, zcd_trip bench: after chopping, the samples with a raw offset above about 30 mV still
drift by up to 0.1 fC a cycle after the 25 C trim. At the fine slope the zcd is a linear chain of
about 48 dB (an AC run at the trip point), so the overshoot is the slope times its group delay, which
is 6.1 ns at 25 C and 7.4 ns at 125 C with a PTAT bias. Mismatch in the stage-1 loads steers the input
pair at the trip point and makes that delay grow faster with temperature. A 54 mV offset placed at
the pair's gate gave +0.023 fC, like the nominal zcd, and a 0.5 uA offset current at node a gave
+0.044 fC. The stage-1 loads now have twice the area at the same W/L, which brought the worst sample
from 0.103 to 0.069 fC and the samples over 0.032 fC from 17 to 9 of 30. Doubling the output stage,
stage 2 or stage 1 alone did not help, because the node capacitance grows with the current. A bias
current following about T^1.65, tried in the bench only, flattens the nominal delay (+0.015 fC) but
leaves the worst sample at +0.068 fC. The change costs about 2.3 uA. The drift is open.

Core bench stopped during the supply ramp
-----------------------------------------
tt, core bench, after the bias and front-end changes: the run stopped at 0.158 us, with VDDA at
1.04 V, on "timestep too small" in the front-end npn13G2. The supplies ramp linearly, so the step
grows to its 2 ns limit while the latches and the bias start-up leg resolve at no fixed moment. One
time point then spans a whole resolution, and the Newton iterate turns non-finite. The macro
testbench now places a time point every nanosecond until 0.1 us after the supplies are up. Power-up
then passes at the three corners with reltol 4e-4 to 6e-4 and with a 0.4 us ramp, for about 2,000
more time points a run.

Conversion stopped at a coarse crossing
---------------------------------------
ss_cold, conversion bench: with the power-up points in, the run stopped at 79.16 us, at a coarse
crossing, in the bias npn13G2. vx runs straight through vcm at 2 to 6 mV/ns, so the step sits at its
2 ns limit just as the zcd and the crossing latch switch. The macro testbench now carries a
zero-crossing source that reads vx and vcm, loads neither, and drives its own capacitor, whose
truncation error keeps the step short through the crossing. Its charge grows e-fold every 7.4 mV of
vx above vcm, so every approach from above is stepped finely, and it costs more Newton iterations
than a run without it. A narrower aid, 1 uC times tanh((vx - vcm - 10 mV)/10 mV) on a 1 F
capacitor, stopped the tt conversion at 34.36 us, on "timestep too small" in the front end's QB
(1454 CPU-s), where the run without an aid finishes, so the exponential aid stayed. It has since
been removed (see "Crossing stops: three attempts, and reltol 1e-4").

Larger step limits stop at the phase generator's thresholds
-----------------------------------------------------------
tt: with a 5 ns step limit the run stopped at 18.53 us, at the start of phi1. With 10 ns the steps
just before phi1, phi2 and the end of phiq reached 2.4 to 3.2 ns, because the thresholds watch the
slow dly and qdly ramps. The testbenches kept the 2 ns limit. Those runs were at reltol 5e-4; at
1e-4 the whole-macro benches run with a 10 ns limit (see "Record CPU: the clock pin buffer and a
10 ns step limit").

Stops at the zcd's fine crossing
--------------------------------
tt, ss_cold and ff at 25 C, conversion and wakeup benches without the zero-crossing aid: the runs
stopped at tt at 92.25 us, at ff with 25 C at 21.31 us and in the ss_cold wake-up at 20.40 us, each
150 to 400 ns into phi2, with "timestep too small" in an npn13G2 of the front end or the bias. The
last accepted points, saved from a copy of each run, show the zcd's output and vxhi in mid-swing at
the fine crossing, and the fine sink's gate gf, its switch node and the shared fine reference line
irf pulled down together by 3 to 4 mV a step through the switch's gate overlap, while vx moves by
less than 0.1 mV a step. The kick on irf reaches the bias loop, and the Newton iterate leaves the
npn13G2's range. A 1 pF capacitor on irf inside the ramp carried the ss_cold wake-up through and
moved the ff stop at 25 C from 21.31 us to 38.03 us (a clock-edge cascade), but the ff_hot
conversion then stopped at 105.25 us, and the core_alone bench's fine ramp no longer started within
its window, since its 100 nA reference charges the capacitor for about 6 us. The capacitor is not
kept. The testbench's zero-crossing aid (see "Conversion stopped at a coarse crossing") carries the
three wake-ups through, but in CI the records still stopped with it, at tt at 144.26 us and at
ss_cold at 114.41 us, and ff at 25 C stops at 42.22 us. The aid is now removed; see the next section.

Crossing stops: three attempts, and reltol 1e-4
-----------------------------------------------
Runs (schematic): the first 150 us of the conversion testbench (supplies, control, wake-up, reset and about 125
counted cycles), run directly in ngspice 45 from a copy of a signoff run folder with the 256-cycle
measurements left out, gear, KLU, seed 1, no zero-crossing aid. With reltol 5e-4 the runs stopped at
tt at 92.25 us, at ss_cold at 20.40 us and at ff with 25 C at 54.03 us; ff_hot reached 150 us (785
CPU-s). Saving every node over the last 0.3 us before each stop showed one of two places:

- the fine crossing: vxhi falling through 3.0 to 3.2 V, the zcd's output stage g in mid-swing, gf,
  the fine switch node and irf falling 7 to 9 mV a step, steps of 0.7 to 2 ns;
- the coarse crossing: vo rising 16 mV a step on the coarse current, the zcd's g rising 0.45 V in one
  1.6 to 1.8 ns step, before vxhi has moved.

In both the accepted steps look calm, and the next step fails: Newton's iterate, with no voltage
limiting in PSP103, runs away through the zcd and the ramp, reaches the front end through vx and
the capacitor plates, which sit on na and nb in phi2, and turns the npn13G2 non-finite. ngspice
then retries from that iterate and cannot recover.

1. A dummy on the fine switch node (fine switch 0.6/0.45 um, a shorted 0.3/0.45 um dummy driven by
   vxhi_b), to cancel the channel charge that pulls irf down: tt stopped at 19.37 us, ff at 25 C at
   18.22 us and ss_cold at 135.17 us, at the fine crossing. Not kept.
2. A skewed vxhi_b inverter in the ramp (0.3/2 um PMOS, 0.6/0.45 um NMOS, threshold near 1 V), so
   that the fine switch opens before the sink's gate is grounded and irf never sees a path to
   ground: no stop at the fine crossing, but tt stopped at 38.11 us and ss_cold at 78.16 us at coarse
   crossings; ff at 25 C reached 150 us. Not kept, since it leaves the stops and moves the fine
   sink's turn-off.
3. reltol 1e-4 with KLU and the netlists unchanged: tt, ss_cold, ff_hot and ff at 25 C all reached
   150 us, with 1158 to 1214 CPU-s each, about 8 CPU-s a simulated microsecond (5e-4 without the aid:
   about 5; 5e-4 with the aid: about 25 on the core bench).

reltol 1e-4 is now the [spice] option of both configurations, and the testbench carries no
zero-crossing aid. Its accuracy cost, by runs of the core bench at tt (signoff sim, schematic): the
charge error is -0.249 fC a cycle and the vx residue -1.39 mV, against -0.246 fC and -1.38 mV at 5e-4
with the aid. It is a way through, not the cure that the crossing cascades need: the steps stay long
until a stage of the zcd is already moving. The 256-cycle records then finished at tt, ss_cold and
ff_hot (signoff sim, schematic) in about 39 minutes of one core each on a loaded machine, against
the plan's 15 (see the pending list).


Record CPU over the plan's budget
---------------------------------
Every corner, conversion bench at reltol 1e-4: a 256-cycle record took about 39 minutes of one core
against the plan's 15. Runs of the first 150 us of the conversion testbench, made as in "Crossing
stops: three attempts, and reltol 1e-4" with eight runs side by side on the 8 cores, tried two
solver levers on the unchanged schematic netlists:

- ``set xtrtol=7`` before the transient, at reltol 1e-4: about 30% less CPU a simulated
  microsecond, but every run stopped on "timestep too small" (tt at 25.10 us, ss_cold at 30.43 us,
  ff at 25 C at 30.03 us, ff_hot at 71.25 us). Not kept.
- reltol 2e-4: all four reached 150 us, but with 1329 to 1389 CPU-s against 1158 to 1214 at 1e-4,
  so the looser tolerance costs more rejected steps than it saves. Not kept.

Together with the thinner phasegen and ramp and the KLU solver, these are the recorded attempts on
the CPU. The rest must come from fewer time points a cycle in the design, which is open; the next
section gives the changes made since.


Record CPU: the clock pin buffer and a 10 ns step limit
-------------------------------------------------------
Runs (schematic): the first 40 us of the conversion testbench (supplies, control, wake-up, reset and
about 16 counted cycles from 23.5 us), run directly in ngspice 45 from a copy of a signoff run
folder, gear, reltol 1e-4, KLU, seed 1, with about seven runs side by side on the 8 cores, counting
Newton iterations and time points. At tt with the committed netlists and a 2 ns step limit the run
took 220,973 iterations and 1661 time points a counted cycle (25 to 40 us): 978 steps a cycle under
0.1 ns, 255 under 10 ps and 418 at the limit. The points gather at the edges, each cascade stepped
at 5 to 20 ps for about 3 ns:

- clock fall, about 270 points: the clock pin's kit buffer 34, the up-shifter about 78, and
  phasegen's cascade (phi1e falling, the preset, the zcd's enable and qdly) about 120;
- phi1, phi1e and phiq rising, with the quantizer's regeneration and the bitstream, about 205;
- clock rise about 170; phi2 rising 93; phi2 falling 90; phiq falling 80; phi1 falling 64;
- the coarse crossing about 115 and the fine crossing about 70.

Changes tried, tt, iterations over the 40 us:

- the clock pin's kit buffer replaced by its gate load, 2 fF: 207,403 (6% fewer), 1609 points a
  cycle. Kept. The control's clock input cell is its adc_bridge, as for its other inputs, and the
  buffer drove no node that an analog block sees.
- the four kit buffers between the control's bridges and the shifters removed: 218,306 (1% fewer).
  Not kept: they are the control's output cells, and without them an ideal source would drive the
  shifters.
- a 5 ns step limit: 200,394; a 10 ns limit: 194,622 (12% fewer), 1350 points a cycle, 109 steps a
  cycle at the limit. 10 ns kept in the conversion, wake-up, core and power-down benches; the
  block benches are unchanged.
- both buffer changes with the 10 ns limit: 177,526 at tt (20% fewer), 179,200 at ss_cold and
  169,191 at ff_hot, each to 40 us.
- on top of that, a looser solver: all six runs stopped with "timestep too small" in an npn13G2
  (QA, QB or the bias's Q1). With ``set xtrtol=7``: tt at 15.342 us and ff_hot at 20.344 us, each
  after a run of 10 ns steps in phi2 with the fine crossing inside one step, and ss_cold at
  17.027 us as phi1 ended. With reltol 5e-4: tt at 20.251 us (the fine crossing, vxhi falling),
  ss_cold at 24.528 us (phi1 rising with the quantizer) and ff_hot at 24.033 us (phi2 rising). The
  short steps at the edges are what keep the Newton iterate finite, so the solver cannot be
  loosened with these netlists. Not kept.

Full runs with the pin's 2 fF gate load and the 10 ns limit (signoff sim, schematic, conversion, core,
wake-up and power-down at tt, ss_cold and ff_hot, 7 jobs, with 6 to 8 single-thread runs side by
side on the 8 cores): every run finished. The figures are those of the runs before: error_lsb 1.666,
1.728 and 1.587/256; the core's charge error -0.247, -0.075 and -0.504 fC a cycle with vx residues
of -1.39, -0.67 and -2.36 mV; wake-up 6.49, 7.49 and 5.49 us; power-down 0.31, 0.12 and 13.96 nA.
The crossings of the core, wake-up and power-down benches moved by no more than 0.004 fC
(``make crossings``). A record took 2201 to 2301 s of wall time, 37 to 38 minutes of one core,
against 39 to 44 in the last CI run before, which ran 8 jobs side by side. In the CI run on the
change (``.ci/run`` on a clean clone, 8 jobs, the same figures) the six records took 1885 to
2134 s, 31 to 36 minutes, and the whole run 2339 s against 3061 s. The budget of 15 minutes is
still missed by more than 2 times. What is left is PSP evaluation at every iteration (248 MOS of the project's own and 16 in
kit cells) through some ten edge cascades a cycle; each change weighed and not yet made (the zcd's
double inversion of its enable, shared inverters for swap_b, pd_l and phi1e_b, 6-MOS shifters,
phi2's fall taken on the clock's rise) is estimated, from the points that it would remove, at 2 to
5%.

Records stopped with the clock pin at 2.26 fF
---------------------------------------------
CI (``.ci/run`` on a clean clone of 24a2849, schematic): with the clock pin's load raised from 2 fF
to 2.26 fF, the Liberty figure of sg13g2_buf_1's input, the ss_cold conversion record stopped at
177.399 us ("timestep too small", 1.25e-20 s, in the front end's QA) and the core configuration's
ff_hot record at 25 C at 161.218 us (QB). The same netlists with 2 fF finished every record in CI
on ea6bb3f and in signoff sim. So a record's finishing at reltol 1e-4 and a 10 ns step limit
depends on its trajectory, not on a margin: a 0.26 fF change on a node that no analog block sees
moved two records onto a stop. The load is back at 2 fF. The cause of the 1.25e-20 s steps, the
same size as at the ripple source's repeat points, is not found yet; it is open with the record's
CPU (see the pending list, cpu_time).

Rippled records failed their operating point, then stopped at the source's repeats
----------------------------------------------------------------------------------
tt, ripple bench (signoff sim outside CI, from a copy of the configuration under build/ with a
longer time-out): the 100 mV and 200 mV records stopped at once with "Transient op failed, timestep
too small" at the bias's Q1. The ripple source started at -pp/2 at 0 s, where VDDA's ramp starts at
0 V, so the operating point saw -50 or -100 mV on VDDA. In CI the bench fails at its 5-minute
time-out, so the stop had not been read.

The first mend held the ripple at 0 V until its first edge at 1.005 us and then repeated one 100 ns
period of a PWL source (``r=``). Its operating point held, but three of the five rippled records
that ran stopped with "timestep too small" and a step of 1.25e-20 s: tt at 200 mV at 246.706 us,
ff_hot at 100 mV at 258.306 us and at 200 mV at 249.006 us, each at the PWL's repeat point, where
the period's last point and the next period's first fall on the same instant. tt and ss_cold at
100 mV finished: 113 and 90 ones, against 113 and 91 in the quiet records, so a shift of 0 and
1/256. Over the 233 counted cycles that ff_hot at 100 mV ran, its bitstream held 132 ones, as the
quiet record's first 233 cycles did.

The ripple is now a pulse from 0 V up to pp, with VDDA's DC pp/2 below vdd, so VDDA is vdd - pp/2
until 1.005 us and then the same square as before; a check deck put it within 1e-15 V of the
-pp/2 to +pp/2 pulse from 1.005 us to 285 us. With it the ripple bench (signoff sim, outside CI)
finished at tt and ff_hot: 113 and 145 ones in each of the quiet, 100 mV and 200 mV records, a
shift of 0/256. At ss_cold the records ran with the repeating PWL and all three finished: 91 ones
quiet, 90 at 100 mV and 89 at 200 mV, shifts of 1 and 2/256. A quiet record took 32 to 33 minutes
of one core and a rippled one 45 to 52, with six runs on the 8 cores.


Slow segment with a switched gate
---------------------------------
core_alone, tt, 25 C (signoff sim on the working tree, schematic, not in the record of runs): the
first slow segment switched the gate of its 0.6/8 um source between VDDA and its reference. The gate
took 150 ns to fall from 3.30 to 2.66 V, since the reference diode carries only 100 nA, so the
source never brought vx back up before phi2 ended, and vx ended phi2 about 1.1 mV below vcm as it
had without the segment. The gate of each ramp source now stays on its reference and the source
terminal is switched, to VDDA when on and to the reference when off, which stops the current within
a nanosecond and moves no gate charge.


Residue read on the phi2 edge
-----------------------------
core_alone at the three corners (working tree, not in the record of runs): the bench read vx where
phi2 had fallen to 90%, and by then the edge had pulled vx down by 14 to 19 mV through the switches'
gates. vx is now read 1 ns before phi2 starts to fall.


Residue after the slow segment
------------------------------
core_alone at tt, ss_cold and ff_hot (signoff sim, schematic). The target is a chopped vx residue
within 0.5 mV at the end of phi2. Four settings were run. The first three ran on the working tree
during the repair and are not in the record of runs; the kept one is.

- Slow source 5 nA, coarse source gate-switched (0.3/8 um): 0.51 to 0.59 mV, but at 125 C one cycle
  at tt and one at ss_cold did not finish in phi2. The coarse source's channel charge went onto vo
  as it switched off, and vx overshot the crossing by up to 55 mV.
- Slow 4 nA, coarse source 0.3/4 um: 0.55 to 0.58 mV, every cycle finished, with 10 ns to spare at
  ss_cold and 125 C, and vo leaked 6.0 pA at ff_hot, 3.6 V and 125 C.
- Slow 4 nA, coarse source switched at its source: 0.55 to 0.58 mV, a coarse overshoot of 14 to 20
  mV and 2.2 pA of leakage. With 5 nA a cycle at ss_cold and 3.6 V did not finish (its slow segment
  took 291 ns).
- Slow 7.5 nA, kept: 0.63 to 0.70 mV at all nine points of three corners and 3.0, 3.3 and 3.6 V,
  with at least 56 ns to spare (runs runs-core_alone and runs-core_alone_supply).

The residue hardly follows the slow current because most of it is the zcd's own kick as it trips: at
tt and 25 C vx rose 0.55 mV in the 9 ns in which vxhi rose, where the slope alone gives about 0.1
mV. Reaching 0.5 mV needs a zcd whose output stage kicks its input less, which is not part of this
repair, so the figure is listed with the pending items. Its drift is what the trim leaves, and that
is within 0.018 fC a cycle from 25 C at every point.


Leakage of the floating vo at 125 C
-----------------------------------
kickback bench at ff_hot, 3.6 V and 125 C (signoff sim on the working tree during the repair, not in
the record of runs): with the preset's stack and the gate-switched coarse source, vo gained 20.6 pA.
An operating point with vo held at 1.0 V gave the parts: 31.8 pA out through the preset's stack,
whose middle node sat at 31 mV, and 8.9 pA into vo from the coarse source (2.85 pA of channel, 2.4
pA of GIDL and 3.7 pA from the drain's gate-edge junction, all in proportion to its width). The
stack's middle node is now held at VDDA when off, the coarse and slow sources are switched at their
sources (so their gates stay near their drains and draw no GIDL), and the devices on vo are of
minimum width: 2.2 pA worst (run runs-blocks).


Core bench on bench sources
---------------------------
core bench, tt (signoff sim on the working tree and on copies of it, schematic, not in the record of
runs): to see eight transfers in each swap state within 17 cycles, a version of the bench drove the
level shifters, phasegen, the bias, the front end and the core from bench sources with the control's
edges, in place of the control. It stopped with a 1.25e-20 s step in a front-end or bias npn13G2
between 15.4 and 18.0 us, within three cycles of the first phase, in five of five runs: with the
repaired core, with the earlier ramp, without the retiming latches and with the earlier bias. The
bench on the whole macro with the control in Icarus finished its 42 us with the repaired core. The
cause of the difference is not found. The bench now runs the whole macro past the control's own
swap, at the middle of a 256-cycle count, and reads the eight cycles on each side of it.


zcd sample outside the sweep
----------------------------
CI on b5b3174 (run ci in the record of runs), zcd_trip, 30 mismatch samples at tt: the bench drove
vx 40 mV each way past vcm, and sample 8 tripped outside that span at -40 C, so its run gave no
value and both drift rows failed. The other 29 samples met them. A sweep of 70 mV each way, with a
higher coarse peak, lost the slow crossing in 5 of 8 samples (signoff sim on the working tree, not
in the record of runs) and was not kept. The sweep now runs from the same coarse peak down to 56 mV
below vcm and back up to 59 mV above it, with the reset switch held open to the end (a first try
left its 8 us pulse as it was, so the switch closed before the slow crossing of the longer run).
Over the first 8 samples (run runs-zcd_trip_eight, schematic) every run gives a value: sample 8 trips at -42.8
and +43.0 mV at -40 C, its drift from 25 C is met at -40 C, and from 25 to 125 C it is 0.037 fC a
cycle against 0.032. In CI on a761285 (run ci2) all 30 samples gave values, all met the cold row,
and sample 8 alone missed the hot one (schematic). Open, see the pending list (zcd_drift_hot).


Supply-end records judged by signoff's exit
-------------------------------------------
make records, on 88f0802: the three records that finished (runs records-tt_3v0, records-tt_3v6 and
records-ff_hot_3v0, schematic) left no result file, because the target failed whenever signoff sim
exited non-zero, and it always does while the model's row gives no value. The targets of ``make
records`` and ``make ripple200`` now keep the log and pass when the bench printed its own figures
(error_lsb and the ripple's shift), and fail when it did not.


Planted swap fault hidden by the logic bench's exit
---------------------------------------------------
CI on b5b3174 (run ci): the swap one cycle late gave four sequence failures, but the logic bench's
command, ``make logic``, exited non-zero on them, so signoff read an error rather than a failed
row and the fault did not count as caught. A first fix, a command that exited 0 after printing the
counts, still failed the same way in ``signoff sim`` on a patched copy, since the bench ended in
``$fatal`` and signoff took the fatal line for a run with no value. signoff's logic bench is now
``make logic-figures``, which runs the bench with ``+figures``: it prints the counts and finishes
without ``$fatal``, and fails only when the bench stops before printing them. On the patched copy
``signoff sim`` then read logic_sequence as missed (4, at most 0), and on a clean copy as met.
``make logic`` runs it and then fails on any failure or unknown output.
