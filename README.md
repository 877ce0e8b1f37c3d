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

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice, and
names its run in the record of runs, doc/runs.csv, which holds each run's commit, corners and CPU.

| Figure | Bench | Corner | Value | Run | Limit |
|---|---|---|---|---|---|
| 256-cycle mean from reset against VBE and dVBE (`error_lsb`) | conversion | tt, ss_cold, ff_hot | 1.33, 1.27, 1.41 | ci2 (ci the same) | 3/256 |
| Shift of the count under 100 mV pp of VDDA ripple, with the co-simulated control | conversion | tt, ss_cold, ff_hot | 0, 0, 1 | ci2 (ci the same) | 2/256 |
| Shift of the count under 200 mV pp of VDDA ripple, with the co-simulated control, outside CI (`make ripple200`) | conversion | tt, ss_cold, ff_hot | 1, 0, 1 | ripple200 | 2/256 (stretch) |
| VDDA current averaged over a conversion | conversion | tt | 63.4 uA | ci2 (ci the same) | 80 uA |
| Chopped vx residue at the end of phi2 | core_alone | three corners, 3.0 to 3.6 V | +0.63 to +0.70 mV, not met | runs-core_alone, runs-core_alone_supply | (plan: 0.5 mV) |
| Drift of the chopped charge error from 25 C | core_alone | three corners, 3.0 to 3.6 V | within 0.018 fC a cycle | runs-core_alone, runs-core_alone_supply | 0.032 fC |
| Chopped charge error a cycle in the whole macro, eight transfers in each swap state | core | tt | 0.328 fC (core_alone at 25 C: 0.330) | runs-core_bench | none |
| vo leakage at 125 C and 3.6 V | kickback | three corners | 2.24 pA | runs-blocks | 5.4 pA |
| vcm branch over izcd, 2.95 and 3.6 V | bias | three corners | 2.03 to 2.08 | runs-blocks | 1.85 to 2.26 |
| Swap and reset retimed clear of phi2 | retime | three corners | 9.8, 5.7 and 2.8 ns of margin | runs-blocks | 0 |

The ripple's shift depends on whether phi1e falls before or after the ripple's edge 5 ns after the
clock's falling edge. The co-simulation's bridges delay clk_a against the clock pin, and the shift
with the control's own gate delay is not measured.

Not met or not measured yet, each with its reason in `signoff/pending`: the vx residue, whole-macro
records that stop (the core configuration's record at tt in CI, and ss_cold at 3.6 V outside
it; the other supply ends finish, runs records-tt_3v0, records-tt_3v6 and records-ff_hot_3v0), one
zcd mismatch sample's drift at 125 C, the record's CPU, the model, the control's flow, the core layout, most planted faults, the
datasheet and the resolution of 0.1 C per count.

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

There is no real-number model yet, so `make` runs the transistors: a quiet 256-cycle record and
one under 100 mV of VDDA ripple, side by side on two cores, which took 44 to 57 and 61 to 76
CPU-minutes at each corner in runs ci and ci2. It prints the count of ones, the predicted mean
`mu_pred`, `error_lsb` (the difference in 1/256 between the count and the mean predicted from the
VBE and dVBE simulated in the same run) and the ripple's shift of the count. `make convert
CORNER=ss_cold` runs another corner. `make crossings` runs the shortest bench of each block at four
crossings of the ranges, outside CI ("Crossings of the ranges" in doc/), and `make logic` runs the
control's Icarus bench alone and fails on any sequence failure.

Outside CI, `make records` runs the conversion bench at the other supply end of each corner (tt
at 3.0 and 3.6 V, ss_cold at 3.6 V, ff_hot at 3.0 V), `make ripple200` runs the quiet and the
200 mV record at the three corners, and `make budget` runs the frontend and core_alone benches at
three temperatures and writes doc/temperature_budget.rst. `make runs RUN=name DIRS="..."` writes
the rows of one run into the record of runs, doc/runs.csv, from signoff's run folders
(`CONFIG_NAME=hackle_therm` for `signoff sim` folders, and `COMMIT=hash` when the tree has moved on
since the run).

The control holds the phases (clk_a high) for the first 12 of its 20 wake-up cycles, so that no
block switches before the bias and vcm are up, and the zcd is chopped with the same swap that
exchanges the front end's currents at half length. The core retimes swap and reset into phi1
(swap_r, rst_r), so that neither changes while phi2 integrates.

## Tools

The project uses what the machine has installed: ngspice 45 with its XSPICE code models and the
`ivlng` co-simulation library, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make and the IHP SG13G2
PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages (make, tcl, tcllib, rsync), finds
`ivlng.so` beside the installed ngspice and the kit under `$PDK_ROOT/ihp-sg13g2`, and stops with
an error where any of them is missing.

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

The last `.ci/run` on a clean clone ran on commit afc9fd0 (run ci3 in the record of runs), with
nothing else running on the machine's 8 cores: both configurations ended SIGNOFF OPEN (everything
that failed is on `signoff/pending`), so it exited 0, in 4237 s (70.6 minutes) of wall time, within
the 75 minutes that CI may take; the run before it (ci2, on a761285, with the same netlists) took
4570 s (76.2 minutes), over. The planted swap fault was caught in both. The run is set by its
longest process, a rippled 256-cycle record, which cost 67.6 to 69.8 CPU-minutes in ci3, 74.5 to
75.6 in ci2 and 61 to 63 in run ci (on b5b3174); the quiet records cost 49.6 to 51.2, 54.5 to 57.2
and 44 to 47. The rippled records already had a core each from the start (the quiet records and the
core's configuration run at nice 5), so CI's time falls only with the record's own CPU, which
moved by a tenth between ci2 and ci3 with the same netlists; that is the pending row cpu_time.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `hackle_therm` |
| rtl/ | `hackle_ctrl`, the conversion control |
| benches/ | ngspice testbenches, and the Tcl measurements that read their samples |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review table, design notes and the crossings run |
