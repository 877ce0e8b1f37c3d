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
of `signoff sim` or `make crossings` (doc/crossings.rst). The last column gives the limit.

| Figure | Bench | Corner | Value | Limit |
|---|---|---|---|---|
@@RESULTS@@

Not met or not measured yet, each with its reason in `signoff/pending`:
@@OPEN@@

## Ports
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
    make test     # CI's check: the measurement tests, then signoff run on signoff/hackle_therm.toml

`make` prints the count of ones, the predicted mean `mu_pred` and `error_lsb`, the difference in
1/256 between the count and the mean predicted from the VBE and dVBE simulated in the same run.
`make convert CORNER=ss_cold` runs another corner.

## Tools

The project uses what the machine has installed: ngspice 45 with its XSPICE code models and the
`ivlng` co-simulation library, Icarus Verilog 13, Tcl 8.6 with tcltest, GNU make and the IHP SG13G2
PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages (make, tcl, tcllib, rsync) and stops
with an error where one of the others is missing.

Sign-off is the `signoff` command, which the project needs but does not contain. `signoff run`
simulates every bench of `signoff/hackle_therm.toml` at the typical, slow-cold and fast-hot corners,
holds each figure to the specification's limits in `signoff/hackle_therm.limits.toml` (an unchanged
copy of the locked limits) and prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

The last `.ci/run` on a clean clone took 2604 s of wall time on 8 cores and ended SIGNOFF OPEN:
dvbe_mismatch, powerdown_current, bias_startup and logic_reset passed, and every other row failed
under its pending entry. The tt conversion alone takes about 36 CPU-minutes before it stops. The
ripple bench is stopped in CI by its 5-minute time-out.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `hackle_therm` |
| rtl/ | `hackle_ctrl`, the conversion control |
| benches/ | ngspice testbenches, and the Tcl measurements that read their samples |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review table and design notes |
