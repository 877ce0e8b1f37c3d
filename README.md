# hackle-therm

hackle-therm is a smart temperature sensor hard macro for IHP SG13G2. Two diode-connected npn13G2
transistors, biased 1:31, give VBE and dVBE. A first-order incremental sigma-delta converter in
comparator-based switched-capacitor (CBSC) form integrates either -VBE or 6 dVBE each cycle, so the
mean of its bitstream is

    mu = 6 dVBE / (VBE + 6 dVBE)

The integrator has no op-amp. A zero-crossing comparator (zcd) watches the virtual ground vx while a
switched current source ramps the integrator output vo: a coarse ramp up to the crossing, then a fine
ramp back, each stopped by the zcd, so the integrator draws no static current. A clocked latch
quantizes vo, and the control logic counts the ones over 4096 cycles of the 1 MHz clock. The macro
powers down to leakage between conversions.

```
          VDDA 3.0-3.6 V (sg13_hv MOS)                                    VDD 1.2 V
 +---------------------------------------------------------------+   +------------------+
 | bias --vbp/vbpc--> frontend --na,nb--> core                    |   | hackle_ctrl (SV) |
 |  |  \--vcm, izcd, irc, irf --------->  sampler (cap DAC)       |   |  wake, reset,    |
 |  |                                     zcd + ramp (CBSC)       |   |  swap, count,    |
 |  |                                     quantizer --bs_h--------+-->|  result[11:0]    |
 |  +<-- pd_h, swap_h, rst_h, clk_h <-- lshift_up x4 <------------+---|  pd, swap, rst   |
 |                phasegen: clk_h -> phi1, phi1e, phi2, phiq, zen |   +------------------+
 +---------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice at the
corner named: "CI" marks a figure of the last `.ci/run` (`signoff run`), and a bench name alone one
of `signoff sim` or `make crossings` ("Crossings of the ranges" in doc/). The last column gives the limit.

| Figure | Bench | Corner | Value | Limit |
|---|---|---|---|---|
| 256-cycle mean from reset against VBE and dVBE (`error_lsb`) | conversion | tt, ss_cold, ff_hot | 1.67, 1.73, 1.59 (CI) | 3/256 |
| The same, core configuration at 25 C | conversion | tt, ss_cold, ff_hot | 1.67, 1.03, 1.50 (CI) | 3/256 |
| VDDA current averaged over a conversion, composed | conversion | tt | 59.7 uA (CI) | 80 uA |
| Shift of the 256-cycle count under 100 mV pp of VDDA ripple | ripple, outside CI | tt, ss_cold, ff_hot | 0, 1, 0 (signoff sim; ss_cold with the earlier ripple source) | 2/256 |
| The same under 200 mV pp (stretch row) | ripple, outside CI | tt, ss_cold, ff_hot | 0, 2, 0 (same runs) | 2/256 |
| dVBE mismatch sigma, 30 samples | frontend | tt, 25 C | 0.141 mV (CI) | 0.4 mV |
| Wake-up, dVBE within 0.5 mV, worst corner | wakeup | ss_cold | 7.49 us (CI) | 20 us |
| Power-down VDDA current, clock running | powerdown | ff_hot | 14.0 nA (CI) | 100 nA |
| Bias start-up, worst of fast and slow ramp | startup | ss_cold | 12.3 us (CI) | 20 us |
| Charge into vx from its reset switch, worst of 3.0, 3.3 and 3.6 V | injection | three corners | -0.100 fC (CI) | +/-0.13 fC |
| Supply coefficient of that charge, worst | injection | three corners | 0.045 fC/V (CI) | +/-0.053 fC/V |
| Kickback into vo over a quantizer pulse, worst | kickback | three corners, three temperatures | -0.0061 fC (CI) | +/-0.025 fC |
| zcd drift 25 C to -40 C after trim, worst of 30 samples | zcd_trip | tt | -0.025 fC a cycle (CI) | +/-0.032 fC |
| zcd drift 25 C to 125 C after trim, worst of 30 samples | zcd_trip | tt | 0.069 fC a cycle (CI), not met | +/-0.032 fC |
| Cycles whose fine ramp is still running when phi2 ends | core_alone | three corners | 0 (CI) | 0 |
| Core charge error, mean over 16 cycles | core | tt, ff_hot | -0.249, -0.505 fC a cycle (signoff sim) | (0.2 fC is 1/256) |
| vx residue at the end of phi2 | core | tt, ff_hot | -1.39, -2.36 mV (signoff sim) | (plan: 0.5 mV) |
| vcm | core | tt | 1.008 V (signoff sim) | (plan: 0.85 to 1.15 V) |
| Control outputs unknown after reset | logic | none | 0 (CI) | 0 |

Not met or not measured yet, each with its reason in `signoff/pending`:
- A record costs 31 to 36 minutes of one core at every corner in CI, far over the plan's budget of 15;
  the ripple rows are not measured in CI, because nine records do not fit its time; outside CI
  they are met at the three corners.
- The zcd's drift to 125 C after the trim is over its line in 9 of 30 samples.
- The vx residue at the end of phi2 is over the plan's 0.5 mV.
- The model, the control's flow, the core layout, the planted faults and the datasheet are not built.
- The resolution is about 0.19 C per count, not the specification's 0.1 C (see the design review).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.3 V | analog supply, 3.0 to 3.6 V |
| VDD | supply | 1.2 V | logic supply, 1.08 to 1.32 V |
| VSS | ground | | one ground for both domains |
| clk | input | VDD | 1 MHz conversion clock |
| rst_n | input | VDD | asynchronous reset, active low |
| start | input | VDD | starts one conversion from power-down |
| osr1, osr0 | input | VDD | cycles per conversion: 0 = 4096, 1 = 1024, 2 = 256 |
| busy | output | VDD | high from start until the result is valid |
| done | output | VDD | one-cycle pulse when the result is updated |
| result11 to result0 | output | VDD | ones counted, scaled to 4096 cycles |
| bs | output | VDD | raw bitstream, for test |

## Use

On a fresh machine of this kind two commands do everything:

    make          # builds the control for co-simulation, converts once at typical, prints the reading
    make test     # CI's check: the measurement tests, then signoff run on both configurations

There is no real-number model yet, so `make` runs the transistors: one 256-cycle record, about 38
minutes of one core at tt. It prints the count of ones, the predicted mean `mu_pred` and
`error_lsb`, the difference in 1/256 between the count and the mean predicted from the VBE and dVBE
simulated in the same run. `make convert CORNER=ss_cold` runs another corner. `make crossings` runs the shortest
bench of each block at four crossings of the ranges, outside CI ("Crossings of the ranges" in doc/), and
`make logic` runs the control's Icarus bench alone.

The control holds the phases (clk_a high) for the first 12 of its 20 wake-up cycles, so that no
block switches before the bias and vcm are up, and the zcd is chopped with the same swap_h that
exchanges the front end's currents at half length.

## Tools

The project uses what the machine has installed: ngspice 45 with its XSPICE code models and the
`ivlng` co-simulation library, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make and the IHP SG13G2
PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages (make, tcl, tcllib, rsync) and stops
with an error where one of the others is missing.

Sign-off is the `signoff` command, which the project needs but does not contain. `make signoff`
runs `signoff run` on its two configurations side by side: `signoff/hackle_therm.toml` (the whole
macro, kind models) simulates every bench at the typical, slow-cold and fast-hot corners, and
`signoff/core.toml` (kind analog) holds the core's own row, `core_bitstream`, at 25 C at every
corner. Each holds its figures to the specification's limits in an unchanged copy of the locked
limits file and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, with its reason.

Both configurations simulate with `method=gear reltol=1e-4 klu`. At reltol 5e-4 the whole-macro
records stop with "timestep too small" in an npn13G2 as the zcd trips; at 1e-4 they finish
(Design failures, "Crossing stops: three attempts, and reltol 1e-4"). The whole-macro
benches limit the step to 10 ns (the block benches set their own), and the whole-macro testbench
places a time point every 1 ns through power-up, on a source that no block sees
(Design failures, "Record CPU: the clock pin buffer and a 10 ns step limit").

Time of each bench at one corner, one core (schematic, signoff sim runs with 6 to 8 runs on the 8
cores): a conversion record 37 to 38 minutes at tt, ss_cold and ff_hot (31 to 36 in CI); wakeup about 3.5 minutes;
core about 4.5 minutes; powerdown about 40 s; core_alone about 1.5 minutes; frontend about 4 CPU-seconds a sample;
zcd_trip one to two CPU-minutes a sample; the ripple bench three records side by side, a quiet
one 32 to 33 minutes and a rippled one 45 to 52 (with 6 runs on the 8 cores).

The last `.ci/run` on a clean clone ran on commit 24a2849 and failed (SIGNOFF FAIL for both
configurations, 2196 s): with the clock pin's load at 2.26 fF in place of 2 fF, the ss_cold
conversion and the core configuration's ff_hot record stopped with "timestep too small" (Design
failures, "Records stopped with the clock pin at 2.26 fF"). The load is back at 2 fF, so the
netlists and benches are again those of ea6bb3f, apart from comments; CI has not been run again
on the final commit. The run on ea6bb3f took 2339 s of wall time on 8 cores (00:48 to 01:27 UTC on
2026-12-24), with nothing else running. It passed: `make test` ended with
SIGNOFF OPEN for both configurations, every open item being on `signoff/pending`, with the same
figures as the run before on 5b287f4 (3061 s). The three conversion records of each configuration
took most of that time, 31 to 36 minutes of one core each (39 to 44 on 5b287f4).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `hackle_therm` |
| rtl/ | `hackle_ctrl`, the conversion control |
| benches/ | ngspice testbenches, and the Tcl measurements that read their samples |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review table, design notes and the crossings run |
