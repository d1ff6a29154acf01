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
so CI never runs it. The target draws the core first (``make layout``), then
runs startup, loop, headroom, ramp, supply, tempco, powerup and comparator at
every crossing on two cores. If ``benches/comparator.sp`` is missing, it
prints a line saying that it skipped that bench.

Every row of ``signoff/iref.limits.toml`` and ``signoff/iref.toml`` that reads
one of these benches is judged at each crossing, and the target exits non-zero
when a row is missed or a run fails. The 30-sample mismatch rows are left out
(``--samples 0``). As at the locked corners, the rows ``calibrated`` and
``final_code`` run powerup at 27 C with the crossing's process and supply,
``done_cycles`` and ``settle_us`` run it at the crossing's own temperature,
and the start-up rows use both supply ramps (10 us and 1 ms). The run took
16 minutes while a CI run shared the machine, and its output is recorded in
``records/crossings.txt``.

Results
-------

Every figure below comes from one run, ``make crossings`` on commit 5c40170,
which ran::

    signoff sim records/iref_crossings.toml startup loop headroom ramp supply tempco powerup comparator \
        --corner ss_cold_hv,ff_hot_lv,ss_cold_cap_low,ff_hot_cap_high,sf,fs --samples 0 -j 2

The core (lntc4, lntc5 and the subtracter) is simulated from its extracted
layout, with the wire capacitance that Magic extracts, in every bench that
holds it. The trim mirror, the ramp and the comparator are still schematic.
signoff therefore reports each row as judged "on the schematic", and its
closing line in the record names the three schematic blocks. The ramp bench
holds the ramp alone, so its figures are the same as at ec311bc. The
comparator is the PMOS-input design, and the lntc5 driver is 0.835 um wide.

Two rows of the comparator are missed, each at one crossing:

- ``comparator_delay`` is 25.13 ns at ff_hot_lv, against at most 25 ns.
- ``comparator_crossing`` is 0.561% at fs, against at most 0.5%.

Every other row that the crossings are held to is met at each of them. Every
block works at every crossing, and calibration ends inside the trim range with
the output within 0.62% of its target at 27 C.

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
     - 0.01%
     - 0.40%
     - 0.46%
     - 0.34%
     - 0.10%
     - 0.62%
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
     - 2.73%
     - 1.81%
     - 2.86%
     - 1.69%
     - 3.06%
     - 1.64%
     - met
   * - supply (code 32)
     - 2%
     - 0.066%
     - 0.193%
     - 0.066%
     - 0.193%
     - 0.162%
     - 0.091%
     - met
   * - loop_lntc4
     - 0.8
     - 0.544
     - 0.568
     - 0.544
     - 0.568
     - 0.553
     - 0.541
     - met
   * - loop_lntc5
     - 0.8
     - 0.324
     - 0.425
     - 0.320
     - 0.428
     - 0.381
     - 0.348
     - met
   * - start_lntc4 (10 us / 1 ms ramp)
     - 20 us
     - 2.3 / 0 us
     - 2.3 / 0 us
     - 4.1 / 0 us
     - 0.9 / 0 us
     - 4.0 / 0 us
     - 1.1 / 0 us
     - met
   * - start_lntc5 (10 us / 1 ms ramp)
     - 20 us
     - 1.7 / 0 us
     - 2.3 / 0 us
     - 3.3 / 0 us
     - 1.3 / 0 us
     - 3.2 / 0 us
     - 0.7 / 0 us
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
     - 78.1 mV
     - 34.4 mV
     - 69.0 mV
     - 41.3 mV
     - 58.4 mV
     - 60.7 mV
     - met
   * - headroom_trim
     - 0 mV
     - 88.2 mV
     - 60.2 mV
     - 79.0 mV
     - 56.5 mV
     - 71.5 mV
     - 104.5 mV
     - met
   * - headroom_comparator
     - 0 mV
     - 242.8 mV
     - 58.2 mV
     - 109.5 mV
     - 55.1 mV
     - 231.9 mV
     - 68.0 mV
     - met
   * - settle_us
     - 10 us
     - 4.6 us
     - 6.2 us
     - 4.7 us
     - 6.1 us
     - 4.7 us
     - 6.1 us
     - met
   * - final_code (at 27 C)
     - 4 to 59
     - 39
     - 10
     - 21
     - 25
     - 20
     - 28
     - met
   * - comparator_delay
     - 25 ns
     - 6.37 ns
     - 25.13 ns
     - 14.80 ns
     - 18.18 ns
     - 16.66 ns
     - 9.37 ns
     - missed at ff_hot_lv
   * - comparator_crossing
     - 0.5%
     - 0.164%
     - 0.449%
     - 0.206%
     - 0.357%
     - 0.135%
     - 0.561%
     - missed at fs

Three rows are set at the typical corner alone, so the crossings are not held
to them. The same run prints their figures, which are given here for
reference. Note that ``signoff sim --corner`` still judges them, so a
crossing that exceeded calibrated_tt or supply_current would make the target
exit non-zero. The stretch bar of 2.5% is exceeded at ss_cold_hv,
ss_cold_cap_low and sf, and the record reports temperature_stretch as missed
there.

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
     - 0.41%
     - 1.98%
     - 0.29%
     - 0.72%
     - 0.10%
     - 0.62%
   * - supply_current (at the crossing's temperature)
     - 45 uA
     - 28.4 uA
     - 19.3 uA
     - 28.3 uA
     - 19.6 uA
     - 22.2 uA
     - 23.6 uA
   * - temperature_stretch
     - 2.5%
     - 2.73%
     - 1.81%
     - 2.86%
     - 1.69%
     - 3.06%
     - 1.64%

The comparator bench predicts the calibrated code from its own twin of the
ramp and sets it before the ramp runs. Its offset below is the systematic
offset at the nominal point, since the mismatch row ``comparator_offset`` is
left out. No row bounds it.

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
     - 5.63 uA
     - 4.45 uA
     - 4.46 uA
     - 5.61 uA
     - 5.02 uA
     - 5.05 uA
   * - untrimmed output at code 32 (tempco, 27 C)
     - 5.19 uA
     - 6.13 uA
     - 5.18 uA
     - 6.14 uA
     - 5.92 uA
     - 5.30 uA
   * - start-up sense unit of lntc4, lntc5 (10 us ramp)
     - 424, 276 nA
     - 250, 95 nA
     - 423, 274 nA
     - 251, 95 nA
     - 307, 151 nA
     - 338, 194 nA
   * - comparator offset without mismatch
     - -5.9 mV
     - -7.2 mV
     - -3.9 mV
     - -9.1 mV
     - -5.7 mV
     - -7.4 mV
   * - code used by the comparator bench
     - 36
     - 10
     - 18
     - 26
     - 19
     - 27

Missed rows and smallest margins
--------------------------------

Both misses are in the comparator, which is still schematic, and both are
small:

- The delay reaches 25.13 ns at ff_hot_lv, 0.13 ns over the row. At the same
  process and temperature with 1.98 V (ff_hot_cap_high) it is 18.18 ns, so the
  low supply costs about 7 ns there.
- The comparator moves the ramp's crossing by 0.561% at fs (fast NMOS, slow
  PMOS). The next largest figure is 0.449% at ff_hot_lv.

The other figures that come closest to their limits are these:

- The core's saturation margin falls to 34.4 mV at ff_hot_lv, the smallest of
  any crossing. At ff_hot_cap_high it is 41.3 mV.
- The comparator's margin falls to 55.1 mV at ff_hot_cap_high and 58.2 mV at
  ff_hot_lv, against 68 to 243 mV at the other crossings.
- The temperature figure is largest at sf (3.06%) and at the slow crossings
  (2.73% and 2.86%). That is well inside the 5% row, but above the stretch
  bar, which is set at typical alone.
- Calibrated at 85 C (the done_cycles run) the output lies 1.98% from its
  target at ff_hot_lv and 0.72% at ff_hot_cap_high, against 0.40% and 0.34%
  at 27 C.
- Start-up is slowest at ss_cold_cap_low, 4.1 us for lntc4 and 3.3 us for
  lntc5 after the 10 us ramp, against 20 us.

When the passives move against the transistors, calibration follows the
capacitor as intended. At ss_cold_cap_low the output settles at 4.46 uA
(code 21) on 14.79 pF, and at ff_hot_cap_high at 5.61 uA (code 25) on
18.76 pF.

What was not run
----------------

- The psr bench (supply_noise row) and the 30-sample mismatch rows
  (temperature_mismatch, calibrated_mismatch and comparator_offset), at any
  crossing.
- The trim mirror, the ramp and the comparator from a layout, since none of
  them is drawn yet.
- sf and fs at the ends of the supply and temperature ranges, or with the
  passives away from typical.

Comparator mended at the crossings
----------------------------------

Both misses were traced in the comparator bench's own deck, run in plain
ngspice at the codes that the bench reaches (10 at ff_hot_lv, 27 at fs), with
the inner nodes and the charge through the input link saved.

- At ff_hot_lv the tail runs at 7.3 uA, against 14.7 uA at fs, because BIAS
  is lowest at ff and 85 C. DA and DB crossed 16.5 ns after the ramp crossed
  VREF. The early trip of the mirror's wider side shrinks with the supply, so
  X reached 0.5 V 17.5 ns after the crossing at 1.62 V and 8.4 ns after it at
  1.98 V.
- At fs the ramp delivered 56 fC to the comparator up to 0.6 V, and 30 fC of
  it before the ramp reached 0.18 V. DA sits at 0.60 V there, so the
  ramp-side device of the pair stays in triode over that stretch and TAIL
  follows the ramp at only 0.4 of its slope. The reset release kicked less
  than 0.01 fC into the ramp.

A smaller pair addresses both, since its gate charge loads the ramp and its
drain capacitance loads DA and DB. The attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ff_hot_lv delay, crossing
     - fs delay, crossing
     - Status
   * - 0 (``make crossings`` on 5c40170)
     - pair W 24, L 2
     - 25.13 ns, 0.449%
     - 9.37 ns, 0.561%
     - missed
   * - 1
     - pair W 16, L 2 (32 um2 a side)
     - 22.63 ns, 0.332%
     - 5.58 ns, 0.400%
     - met

Attempt 1 was run with::

    signoff sim records/iref_crossings.toml comparator --corner ff_hot_lv,fs --samples 0 -j 2 --out build/mend_x

and then at every crossing and at the locked corners with the commands below.
The tail, the loads and the mirrors are unchanged, so the comparator draws the
same current as before.

.. list-table:: Comparator with the W 16 pair
   :header-rows: 1

   * - Corner
     - delay
     - crossing
     - offset without mismatch
   * - ss_cold_hv
     - 3.35 ns
     - 0.150%
     - -7.1 mV
   * - ff_hot_lv
     - 22.63 ns
     - 0.332%
     - -8.5 mV
   * - ss_cold_cap_low
     - 13.35 ns
     - 0.192%
     - -4.7 mV
   * - ff_hot_cap_high
     - 14.62 ns
     - 0.264%
     - -10.7 mV
   * - sf
     - 14.66 ns
     - 0.124%
     - -6.7 mV
   * - fs
     - 5.58 ns
     - 0.400%
     - -9.0 mV
   * - tt
     - 10.68 ns
     - 0.195%
     - -7.6 mV
   * - ss_cold
     - 13.39 ns
     - 0.151%
     - -4.7 mV
   * - ff_hot
     - 14.39 ns
     - 0.335%
     - -10.7 mV

The crossings come from::

    signoff sim records/iref_crossings.toml comparator \
        --corner ss_cold_hv,ff_hot_lv,ss_cold_cap_low,ff_hot_cap_high,sf,fs --samples 0 -j 2

and the locked corners from ``signoff sim signoff/iref.toml comparator
--corner tt,ss_cold,ff_hot --samples 0``. The smaller pair costs offset and
headroom, both still inside their rows:

- ``comparator_offset`` is 3.51 mV sigma over 30 samples at tt (mean
  -8.2 mV), against 2.96 mV with the W 24 pair
  (``signoff sim signoff/iref.toml comparator --corner tt --samples 30 -j 2``).
- ``headroom_comparator`` is 138.5, 84.2 and 55.1 mV at tt, ss_cold and
  ff_hot (``signoff sim signoff/iref.toml headroom --corner tt,ss_cold,ff_hot``).
  The pair's larger source-gate voltage lifts TAIL, which takes 25 mV from
  the tail's margin at ss_cold.

Note that the early trip grows as the pair narrows, because the mirror's
current step is referred to the input through a smaller transconductance.
The delay at ss_cold_hv falls from 6.37 ns to 3.35 ns, the smallest of any
corner.

Calibration at tt is unchanged. ``signoff sim signoff/iref.toml powerup
--corner tt --samples 0`` reaches code 24 with the output 0.90% from its
target, and IOUT settles 5.3 us after DONE.
