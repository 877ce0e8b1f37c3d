Crossings of the ranges
=======================

``make crossings`` runs the shortest bench of each block once at four crossings of the ranges,
outside CI, on the schematic, without mismatch:

- ss_cold: slow MOS, wcs passives, VDDA 3.0 V, -40 C (a corner of the specification);
- ff_hot at 3.0 V: fast MOS, bcs passives, 125 C, with VDDA at its low end
  (``--corner ff_hot --at vdd=3.0``);
- ss_bcs: slow MOS with bcs passives and npn13G2, VDDA 3.0 V, -40 C;
- ff_wcs: fast MOS with wcs passives and npn13G2, VDDA 3.6 V, 125 C.

The last two are defined in ``benches/crossings.toml``. Each bench writes its figures to
``build/crossings/BENCH.txt``. The tables below are copied from those files, from runs of
``make crossings`` on the schematic, with the benches and circuits as committed with this file:
the block benches from one run, and the whole-macro benches (powerdown, core and wake-up) from a
later run of those three, made after their step limit went from 2 ns to 10 ns and the clock pin's
buffer gave way to its gate load (Design failures, "Record CPU: the clock pin buffer and a 10 ns
step limit"). At the crossings that run moved no figure by more than 0.004 fC.
Both configurations simulate with ``method=gear reltol=1e-4 klu``. The earlier runs at reltol 5e-4
stopped in the whole-macro benches with "timestep too small" as the zcd tripped (see Design
failures, "Crossing stops: three attempts, and reltol 1e-4"). Where a block bench broke, it was
mended and run again, and the mend is given.

Bias and start-up
-----------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - vcm (V)
     - irf (nA)
     - izcd (uA)
     - bias VDDA current (uA)
     - start-up, fast and slow ramp (us)
   * - ss_cold
     - 0.967
     - 89.3
     - 0.669
     - 3.28
     - 2.11, 12.3
   * - ff_hot at 3.0 V
     - 0.990
     - 113.7
     - 1.453
     - 6.11
     - 0.83, 7.85
   * - ss_bcs
     - 0.956
     - 107.5
     - 0.825
     - 3.93
     - 1.63, 11.2
   * - ff_wcs
     - 1.023
     - 96.7
     - 1.238
     - 5.29
     - 1.37, 7.76

vcm stays within the plan's 0.85 to 1.15 V, and the start-up within the specification's 20 us.

Front end
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - dVBE (mV)
     - current ratio error (ppm)
     - dVBE above nf kT/q ln 31 (mV)
     - of which reverse Early (mV)
   * - ss_cold
     - 69.906
     - -1.6
     - 0.376
     - 0.311
   * - ff_hot at 3.0 V
     - 122.67
     - -3.1
     - 0.969
     - 0.909
   * - ss_bcs
     - 69.864
     - -2.2
     - 0.335
     - 0.310
   * - ff_wcs
     - 122.73
     - -2.3
     - 1.029
     - 0.912

The first run of the frontend bench at these crossings ran 30 mismatch samples at 25 C at each
crossing. Sample 18 at ff_wcs failed: the operating point at full supply diverged, with the
npn13G2's self-heating turning non-finite. The same operating point also failed at tt without
mismatch. The bench now ramps VDDA from zero in 1 us and reads the two swap states at 14.94 us and
17.94 us. At tt this gives the same dVBE error as before (0.567 mV), and reading 10 us later
changes dVBE by less than 1 uV. With the mend, all 30 samples at ff_wcs pass, with a dVBE sigma of
0.146 mV (limit 0.4 mV). At the other three crossings, the first run gave a sigma of 0.146 mV
(ss_cold), 0.138 mV (ff_hot at 3.0 V) and 0.134 mV (ss_bcs).

vx injection
------------

Charge into vx from the vx reset switch and its dummies, a cycle, with the own rows' limits of
+/-0.13 fC and +/-0.053 fC/V:

.. list-table::
   :header-rows: 1

   * - Crossing
     - at 3.0 V (fC)
     - at 3.3 V (fC)
     - at 3.6 V (fC)
     - supply coefficient (fC/V)
   * - ss_cold
     - -0.096
     - -0.082
     - -0.069
     - 0.045
   * - ff_hot
     - -0.100
     - -0.095
     - -0.088
     - 0.020
   * - ss_bcs
     - -0.097
     - -0.083
     - -0.070
     - 0.044
   * - ff_wcs
     - -0.100
     - -0.095
     - -0.087
     - 0.021

The injection bench sweeps VDDA itself, so ``--at vdd=3.0`` does not change it at ff_hot.

Kickback into vo
----------------

Worst net charge into the integrator over one quantizer pulse, for vo from 0.75 to 1.35 V, at -40,
25 and 125 C (own row: +/-0.025 fC):

.. list-table::
   :header-rows: 1

   * - Crossing
     - -40 C (fC)
     - 25 C (fC)
     - 125 C (fC)
   * - ss_cold
     - -0.0023
     - 0.0035
     - 0.0024
   * - ff_hot at 3.0 V
     - 0.0042
     - 0.0048
     - 0.0045
   * - ss_bcs
     - 0.0027
     - 0.0041
     - 0.0021
   * - ff_wcs
     - -0.0064
     - -0.0047
     - -0.0070

The first run stopped at ss_bcs, -40 C, in the operating point: with rst_h low and the comparator
reset, the quantizer's SR latch holds, and the balanced latch did not converge on bs_h. The bench
now sets bs_h low and its partner high with ``.nodeset``, the state that rst_h leaves in the
macro. At tt, 25 C, the worst figure is 0.0025 fC with the mend.

zcd trip point
--------------

The nominal zcd (no mismatch) after a 25 C trim, as charge a cycle on the vx island (own rows:
+/-0.032 fC; the rows themselves run 30 mismatch samples at tt):

.. list-table::
   :header-rows: 1

   * - Crossing
     - drift to -40 C (fC)
     - drift to 125 C (fC)
     - fine delay at -40 C (ns)
   * - ss_cold
     - -0.0196
     - 0.0264
     - 8.65
   * - ff_hot at 3.0 V
     - -0.0197
     - 0.0271
     - 6.58
   * - ss_bcs
     - -0.0194
     - 0.0262
     - 8.68
   * - ff_wcs
     - -0.0191
     - 0.0272
     - 5.94

The zcd_trip bench sets its own temperatures (-40, 25 and 125 C) at every crossing.

Power-down
----------

VDDA current of the whole macro in power-down with the bench clock running (limit 100 nA):
0.117 nA at ss_cold, 11.5 nA at ff_hot at 3.0 V, 0.118 nA at ss_bcs and 14.0 nA at ff_wcs.

Whole-macro core and wake-up
----------------------------

Wake-up, dVBE within 0.5 mV of its final value after release (limit 20 us), with the front-end
current's peak against its final value (V5 asks for at most 2 times):

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle (us)
     - vcm settled (us)
     - first phase after release (us)
     - front-end peak ratio
     - final dVBE (mV)
   * - ss_cold
     - 7.49
     - 7.49
     - 12.53
     - 1.39
     - 69.903
   * - ff_hot at 3.0 V
     - 6.49
     - 8.49
     - 12.54
     - 1.00
     - 122.67
   * - ss_bcs
     - 6.49
     - 6.49
     - 12.52
     - 1.00
     - 69.864
   * - ff_wcs
     - 6.49
     - 8.49
     - 12.54
     - 1.00
     - 122.73

dVBE settles within 20 us at every crossing, and the front-end peak stays below 2 times its
final value.

In the core bench, the charge error is the mean over the counted cycles and vcm the mean at the end
of phi2. The other figures are those of the worst cycle.

.. list-table::
   :header-rows: 1

   * - Crossing
     - charge error (fC a cycle)
     - worst cycle (fC)
     - vx residue, end of phi2 (mV)
     - vo charge in phi1 (fC)
     - zcd tail shift (mV)
     - vcm (V)
   * - ss_cold
     - -0.077
     - -0.094
     - -0.67
     - -1.82
     - -0.22
     - 0.967
   * - ff_hot at 3.0 V
     - -0.705
     - -0.773
     - -2.95
     - -2.31
     - -1.37
     - 0.990
   * - ss_bcs
     - -0.198
     - -0.242
     - -1.22
     - -2.19
     - -0.43
     - 0.956
   * - ff_wcs
     - -0.356
     - -0.394
     - -1.71
     - -2.15
     - -0.82
     - 1.023

The vx residue is over the plan's 0.5 mV at every crossing, which the pending list carries. The
charge error grows from ss_cold through
ss_bcs and ff_wcs to ff_hot at 3.0 V, where it is about nine times the ss_cold figure, and the vx
residue and the zcd tail shift grow in the same order. vcm agrees with the bias bench to the digits
shown.

Runs not made
-------------

None. Every bench ran at every crossing.
