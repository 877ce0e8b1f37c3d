Temperature error budget
========================

This note is written by ``benches/budget.tcl`` (``make budget``) from the runs runs-budget_frontend
and runs-core_alone in the record of runs (run folders ``build/runs/budget_frontend`` and
``build/runs/core_alone``), made with ``signoff sim`` on the schematic at commit e26647ce7f01. Every
figure below comes from the runs named and the sampler's netlist, and the tables are not edited by
hand.

Each cycle integrates VBE on one unit capacitor Cu or dVBE on alpha units, with opposite signs, so
that without error the bitstream mean is

.. math::

   \mu = \frac{\alpha \Delta V_{BE}}{V_{BE} + \alpha \Delta V_{BE}}

VBE is that of the high-current transistor as the sampler takes it, the mean of both swap states
(vbe_mv of the frontend bench), and dVBE is dvbe_mv of the same bench. From the sampler's netlist,
Cu is 39.99 fF (a cap_cmim at the kit's typical 1.5 fF/um2 and 0.04 fF/um) and alpha is 6.

The core_alone bench gives the chopped charge error q a cycle. It takes the charge into the
integrator, C_I times the step of vo - vx, less the ideal charge, in which a VBE cycle adds Cu VBE
and a dVBE cycle adds -alpha Cu dVBE. A positive q therefore adds charge as a larger VBE term does,
or a smaller dVBE term. The integrator balances over a conversion, so q moves the mean by

.. math::

   \Delta\mu = -\frac{q}{Q_{FS}}, \qquad Q_{FS} = C_u (V_{BE} + \alpha \Delta V_{BE})

where Q_FS is the charge of one full-scale step, 49.8 fC at tt and 25 C. The typical Cu is used at
every corner, because the bench converts vo - vx to charge with the typical C_I, which is two units
of the same capacitor, so a corner's capacitance cancels between q and Q_FS. At tt and 25 C, 1 C of
reading is 0.064 fC a cycle.

Levels and charge error
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 16 16 16

   * - Corner
     - Temperature (C)
     - VBE (mV)
     - dVBE (mV)
     - Front-end mean
     - q (fC a cycle)
     - Mean with q
   * - tt
     - -40
     - 780.30
     - 69.890
     - 0.34955
     - 0.323
     - 0.34283
   * - tt
     - 25
     - 704.42
     - 90.356
     - 0.43491
     - 0.33
     - 0.42828
   * - tt
     - 125
     - 580.96
     - 122.702
     - 0.55893
     - 0.344
     - 0.55241
   * - ff_hot
     - -40
     - 779.05
     - 69.871
     - 0.34986
     - 0.357
     - 0.3424
   * - ff_hot
     - 25
     - 702.46
     - 90.334
     - 0.43553
     - 0.36
     - 0.42829
   * - ff_hot
     - 125
     - 577.85
     - 122.677
     - 0.56021
     - 0.368
     - 0.55321
   * - ss_cold
     - -40
     - 783.25
     - 69.906
     - 0.34875
     - 0.319
     - 0.34211
   * - ss_cold
     - 25
     - 708.54
     - 90.378
     - 0.43353
     - 0.324
     - 0.42706
   * - ss_cold
     - 125
     - 587.07
     - 122.725
     - 0.55640
     - 0.329
     - 0.55018

Mappings
--------

The count-to-temperature mapping is fitted at tt on the mean with the charge error and then held
fixed at every corner. The linear mapping is the line through the tt means at -40 and 125 C, and the
quadratic passes through all three tt means. The one-point trim is a digital offset on the reading,
outside the macro, set at 25 C at each corner, so the error at an end is

.. math::

   e(T) = f(\mu(T)) - f(\mu(25)) - (T - 25)

The front-end row puts the mean without q into the same mapping, and the charge row is the total
less the front-end row, so the two rows add up to the total. With three temperatures the quadratic
meets the tt means exactly, so its tt rows are zero by construction, and no error between -40, 25
and 125 C is seen by these runs.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Mapping
     - Constant (C)
     - Mean (C)
     - Mean squared (C)
   * - linear
     - -309.9067
     - 787.2963
     - 0
   * - quadratic
     - -269.2911
     - 595.2992
     - 214.4661

Error after the 25 C trim
-------------------------

With the linear mapping, in C:

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Corner
     - q drift to -40 C (fC)
     - Front end at -40 C
     - Charge at -40 C
     - Total at -40 C
     - q drift to 125 C (fC)
     - Front end at 125 C
     - Charge at 125 C
     - Total at 125 C
   * - tt
     - -0.008
     - -2.20
     - -0.08
     - -2.27
     - +0.013
     - -2.36
     - +0.08
     - -2.27
   * - ff_hot
     - -0.003
     - -2.45
     - -0.17
     - -2.62
     - +0.007
     - -1.85
     - +0.19
     - -1.66
   * - ss_cold
     - -0.005
     - -1.75
     - -0.13
     - -1.88
     - +0.005
     - -3.27
     - +0.21
     - -3.06

With the quadratic mapping, in C:

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10

   * - Corner
     - q drift to -40 C (fC)
     - Front end at -40 C
     - Charge at -40 C
     - Total at -40 C
     - q drift to 125 C (fC)
     - Front end at 125 C
     - Charge at 125 C
     - Total at 125 C
   * - tt
     - -0.008
     - -0.17
     - +0.17
     - +0.00
     - +0.013
     - +0.27
     - -0.27
     - +0.00
   * - ff_hot
     - -0.003
     - -0.44
     - +0.11
     - -0.33
     - +0.007
     - +0.84
     - -0.19
     - +0.65
   * - ss_cold
     - -0.005
     - +0.30
     - +0.12
     - +0.42
     - +0.005
     - -0.77
     - -0.12
     - -0.90

The worst total with the linear mapping is -3.06 C, at ss_cold and 125 C, outside the
specification's +/-3 C. The worst total with the quadratic mapping is -0.90 C, at ss_cold and 125 C,
within the specification's +/-3 C.

Not covered
-----------

- The charge error comes from the core_alone bench's own diode sources (VBE 0.75 V at 25 C), not
  from the front end's levels, so its change with those levels is not included.
- Mismatch, the supply away from each corner's own and the conversion's quantization are not in this
  budget.
- The two-point trim of the stretch row is not evaluated here.
