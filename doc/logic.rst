Logic testbench and reset test
==============================

The trim search in ``rtl/iref_sar.sv`` is checked in Icarus Verilog by two
testbenches. The logic testbench runs the search against the real-number model
of IOUT, a ramp model and a comparator model, and requires the code that its
own models predict. The reset test looks for unknown outputs around the reset.

Models
------

``tests/iref_analog_models.sv`` holds the two analog models. Both are
event-driven, so a crossing time is exact to the 1 ps resolution of the
simulation.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Behaviour
   * - iref_ramp
     - Integrates IOUT into C while RAMP_RST is low, and holds 0 V while it is
       high. Each change of RAMP_RST, IOUT or C starts a linear segment.
   * - iref_comparator
     - Raises CMP a delay after the ramp passes VREF plus the offset, and drops
       it as soon as the ramp is reset.

IOUT comes from ``iref_model`` at the code that the SAR drives, at the case's
temperature and supply.

Prediction
----------

The decision of each bit holds CMP as it was two clock periods after the
ramp's release. A code is kept when its ramp is still below VREF plus the
offset at that edge, less the comparator's delay:

.. math::

   I_{OUT}(code) \cdot (2 T_{clk} - t_d) / C < V_{REF} + V_{os}

The testbench predicts the largest code that meets this condition, or code 0
when none does, and the search must end on exactly that code. Note that the
code nearest C x 0.6 V / 2 us is not the right answer once the offset and
the delay are included. With 25 ns and +6 mV the threshold is 1.0228 times the
target, so a target of 100.49 units ends on code 54, two steps above code 52.

Cases
-----

Each case writes its own parameter table into the run folder. The table has
N = 1.1, unit weights, and I1 and I2 that follow temperature and supply
linearly. Its currents are scaled so that C x 0.6 V / 2 us equals the case's
target, in units of Id / 20, at the case's temperature and supply.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Group
     - Settings
     - Cases
   * - Sweep
     - threshold halfway between codes, from 47.5 to 112.5 units, tt
     - 66, codes 0 to 63 with both ends clamped
   * - Code boundaries
     - threshold 0.02 units either side of codes 0, 1, 2, 4, 8, 16, 32, 48,
       56, 60, 62 and 63, at tt with no offset or delay and at ss_cold with
       +12 mV and 25 ns
     - 48
   * - Corners
     - C of 14.8, 16.7 and 18.8 pF (ff_hot, tt, ss_cold, at the corner's
       temperature and supply), offsets of -12, 0 and +12 mV, delays of 0 and
       25 ns, targets of 49.69, 60.62, 75.27, 89.45, 100.49 and 106.31 units
     - 108
   * - Design review
     - target 100.49 units, +6 mV, 25 ns, tt
     - 1, which must end on code 54

Each target of the corner group keeps all six of its thresholds at least 0.12
units away from a code, so no case depends on a tie. In the boundary group the
nearest ramp lands 0.1 to 0.3 mV from the threshold, 0.3 to 1 ns of ramp
time. Every case is checked twice: the final code against the prediction, and
DONE within 300 clocks of the reset release. A last check requires that the
predictions cover all 64 codes.

Reset test
----------

``tests/tb_iref_reset.sv`` holds RST_N low with the clock running, releases it,
and samples CODE, RAMP_RST, CAL_EN and DONE 1 ns after every clock edge, from
the start of the reset until 10 clocks after DONE. It covers the following:

- the power-up reset, from the start of the simulation
- CMP held at 0, held at 1, toggling every 0.7 us and toggling on each falling
  clock edge
- resets of 1 and 5 clocks, released with the clock high and with it low
- a 3-clock reset with the clock stopped, for each drive of CMP
- a reset in the middle of a search

The figure is the number of output bits found unknown (X or Z), summed over
every sampled edge. The test stops with an error if DONE does not rise within
300 clocks.

Running it
----------

Run both testbenches with::

    make logic

``tests/logic.sh`` compiles and runs them in ``$SIGNOFF_DIR``, or in
``build/logic`` when that is not set, and prints ``failures`` and
``unknown_outputs``. It exits non-zero if a compile or a run fails or a figure
is missing. The sign-off bench ``logic`` runs the same script once, with no
corner, for rows ``logic_bench`` and ``logic_reset``::

    signoff sim signoff/iref.toml logic --out build/logic_sim

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - passed checks
     - 448
   * - failures (row ``logic_bench``, at most 0)
     - 0
   * - unknown_outputs (row ``logic_reset``, at most 0), over 3637 edges
     - 0

The planted fault ``fault_logic`` makes the decision read the first
synchroniser stage, so CMP is sampled three periods after the release. With
it applied to a copy, the logic testbench reports 213 failures.
