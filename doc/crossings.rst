Corner crossings
================

iref is signed off at three locked corners. Slow transistors meet the low
supply and the cold end there, fast ones meet the high supply and the hot end,
and the resistor and MIM capacitor move with the transistors: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -20 C, passives high) and ff_hot (ff, 1.98 V,
85 C, passives low). The specification's ranges also allow the pairings
below, which those corners leave out. Each block's shortest bench is run once
at every one of them, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistor and MIM capacitor
     - Pairing
   * - ss_cold_hv
     - ss
     - 1.98 V
     - -20 C
     - high
     - slow and cold at the high supply
   * - ff_hot_lv
     - ff
     - 1.62 V
     - 85 C
     - low
     - fast and hot at the low supply
   * - ss_cold_cap_low
     - ss
     - 1.62 V
     - -20 C
     - low
     - passives against slow transistors
   * - ff_hot_cap_high
     - ff
     - 1.98 V
     - 85 C
     - high
     - passives against fast transistors
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
     - slow NMOS, fast PMOS
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical
     - fast NMOS, slow PMOS

Running the crossings
---------------------

Run every crossing with::

    make crossings

The configuration, ``records/iref_crossings.toml``, includes
``signoff/iref.toml`` and adds the six corners. It lies outside ``signoff/``,
so CI never runs it. The target runs startup, loop, headroom, ramp, supply,
tempco and powerup at every crossing on two cores, and adds the comparator's
own bench once ``benches/comparator.sp`` exists. Until then it prints a line
saying that it skipped that bench. Note that a bench named ``comparator`` must
then be entered in ``signoff/iref.toml``, or the target stops with an error.

Every row of ``signoff/iref.limits.toml`` and ``signoff/iref.toml`` that reads
one of these benches is judged at each crossing, and the target exits non-zero
when a row is missed or a run fails. The 30-sample mismatch row is left out.
As at the locked corners, the rows ``calibrated`` and ``final_code`` run
powerup at 27 C with the crossing's process and supply, ``done_cycles`` runs
it at the crossing's own temperature, and the start-up rows use both supply
ramps (10 us and 1 ms). The run takes about 7.5 minutes, and its output is
recorded in ``records/crossings.txt``.

Results
-------

Every figure below comes from one run, ``make crossings`` on commit ec311bc,
which ran::

    signoff sim records/iref_crossings.toml startup loop headroom ramp supply tempco powerup \
        --corner ss_cold_hv,ff_hot_lv,ss_cold_cap_low,ff_hot_cap_high,sf,fs --samples 0 -j 2

The figures come from the schematic netlists, because no block is drawn yet.
At that commit the three leaves of the core (lntc4, lntc5 and the subtracter)
carry no estimated wire loads, since those were taken out for the drawn core,
so the core ran without any wire capacitance. That bears mostly on the loop
and start-up figures. The comparator bench was skipped, because
``benches/comparator.sp`` does not exist on this branch.

Every row is met at every crossing, and every block works at each of them.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_cap_low
     - ff_hot_cap_high
     - sf
     - fs
     - Status
   * - calibrated (at 27 C)
     - 6%
     - 0.30%
     - 0.04%
     - 0.77%
     - 0.66%
     - 0.06%
     - 0.77%
     - met
   * - done_cycles
     - 300
     - 79.5
     - 79.5
     - 79.5
     - 79.5
     - 79.5
     - 79.5
     - met
   * - temperature (codes 0, 32, 63)
     - 5%
     - 2.79%
     - 1.69%
     - 2.92%
     - 1.56%
     - 2.99%
     - 1.65%
     - met
   * - supply (code 32)
     - 2%
     - 0.065%
     - 0.195%
     - 0.065%
     - 0.195%
     - 0.155%
     - 0.101%
     - met
   * - loop_lntc4
     - 0.8
     - 0.544
     - 0.568
     - 0.544
     - 0.568
     - 0.554
     - 0.540
     - met
   * - loop_lntc5
     - 0.8
     - 0.324
     - 0.425
     - 0.320
     - 0.428
     - 0.382
     - 0.348
     - met
   * - start_lntc4 (10 us / 1 ms ramp)
     - 20 us
     - 2.5 / 0 us
     - 2.5 / 0 us
     - 4.2 / 0 us
     - 1.3 / 0 us
     - 5.7 / 0 us
     - 1.1 / 0 us
     - met
   * - start_lntc5 (10 us / 1 ms ramp)
     - 20 us
     - 2.1 / 0 us
     - 3.1 / 0 us
     - 3.8 / 0 us
     - 1.9 / 0 us
     - 4.9 / 0 us
     - 1.1 / 0 us
     - met

.. list-table:: Rows of the project
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_cap_low
     - ff_hot_cap_high
     - sf
     - fs
     - Status
   * - ramp_pedestal
     - 0.25%
     - 0.095%
     - 0.095%
     - 0.088%
     - 0.107%
     - 0.091%
     - 0.097%
     - met
   * - ramp_leakage
     - 10 nA
     - 0.001 nA
     - 0.144 nA
     - 0.001 nA
     - 0.144 nA
     - 0.005 nA
     - 0.001 nA
     - met
   * - headroom_core
     - 0 mV
     - 78.2 mV
     - 34.5 mV
     - 69.0 mV
     - 41.4 mV
     - 58.5 mV
     - 60.7 mV
     - met
   * - headroom_trim
     - 0 mV
     - 88.1 mV
     - 60.1 mV
     - 78.9 mV
     - 56.4 mV
     - 71.5 mV
     - 104.5 mV
     - met
   * - headroom_comparator
     - 0 mV
     - 307.7 mV
     - 86.1 mV
     - 275.9 mV
     - 88.3 mV
     - 351.6 mV
     - 54.4 mV
     - met
   * - final_code (at 27 C)
     - 4 to 59
     - 39
     - 10
     - 21
     - 26
     - 20
     - 28
     - met

Three rows are set at the typical corner alone, so the crossings are not held
to them. The same run prints their figures, which are given here for
reference. Note that ``signoff sim --corner`` still judges them, so a
crossing that exceeded calibrated_tt or supply_current would make the target
exit non-zero. The stretch bar of 2.5% would be exceeded at ss_cold_hv,
ss_cold_cap_low and sf.

.. list-table:: Rows set at typical, for reference
   :header-rows: 1

   * - Row
     - Limit at tt
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_cap_low
     - ff_hot_cap_high
     - sf
     - fs
   * - calibrated_tt (at the crossing's temperature)
     - 6%
     - 0.34%
     - 1.80%
     - 0.65%
     - 1.82%
     - 0.06%
     - 0.77%
   * - supply_current (at the crossing's temperature)
     - 45 uA
     - 28.3 uA
     - 19.3 uA
     - 28.2 uA
     - 19.5 uA
     - 22.2 uA
     - 23.5 uA
   * - temperature_stretch
     - 2.5%
     - 2.79%
     - 1.69%
     - 2.92%
     - 1.56%
     - 2.99%
     - 1.65%

.. list-table:: Other figures of the same run
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_cap_low
     - ff_hot_cap_high
     - sf
     - fs
   * - ramp capacitance measured by powerup
     - 18.76 pF
     - 14.79 pF
     - 14.79 pF
     - 18.76 pF
     - 16.72 pF
     - 16.72 pF
   * - output after calibration at 27 C
     - 5.65 uA
     - 4.44 uA
     - 4.47 uA
     - 5.67 uA
     - 5.01 uA
     - 5.05 uA
   * - untrimmed output at code 32 (tempco, 27 C)
     - 5.20 uA
     - 6.11 uA
     - 5.19 uA
     - 6.12 uA
     - 5.91 uA
     - 5.31 uA
   * - start-up sense unit of lntc4, lntc5 (10 us ramp)
     - 424, 275 nA
     - 250, 95 nA
     - 423, 273 nA
     - 251, 95 nA
     - 306, 151 nA
     - 338, 193 nA

Smallest margins
----------------

The figures that come closest to their limits are these:

- The core's saturation margin falls to 34.5 mV at ff_hot_lv, the smallest of
  any crossing. At the same process and temperature with 1.98 V
  (ff_hot_cap_high) it is 41.4 mV, so the low supply costs about 7 mV there.
- The comparator's margin falls to 54.4 mV at fs, against 86 to 352 mV at the
  other crossings.
- The temperature figure is largest at sf (2.99%) and at the slow crossings
  (2.79% and 2.92%). That is well inside the 5% row, but above the stretch
  bar, which is set at typical alone.
- Start-up is slowest at sf, 5.7 us for lntc4 and 4.9 us for lntc5 after the
  10 us ramp, against 20 us.
- Calibrated at 85 C (the done_cycles run) the output lies 1.8% from its
  target at both fast crossings, against 0.04% and 0.66% at 27 C.

When the passives move against the transistors, calibration follows the
capacitor as intended. At ss_cold_cap_low the output settles at 4.47 uA
(code 21) on 14.79 pF, and at ff_hot_cap_high at 5.67 uA (code 26) on
18.76 pF.

What was not run
----------------

- The comparator's own bench, which is not on this branch.
- The psr bench (supply_noise row) and the 30-sample mismatch row, at any
  crossing.
- Any extracted netlist, since no block is drawn yet.
- sf and fs at the ends of the supply and temperature ranges, or with the
  passives away from typical.
