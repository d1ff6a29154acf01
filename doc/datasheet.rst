iref datasheet
==============

iref is a 5 uA master current reference for a wearable biopotential chip, in
SKY130 on a 1.62 to 1.98 V supply from -20 to 85 C. Its core contains no
resistor and no amplifier. Two self-biased sources give currents I1 and I2
that both fall with temperature, and a subtracter forms Id = I1 - 1.1 x I2,
in which the first-order temperature coefficients cancel. A cascoded 6-bit
PMOS trim mirror scales Id to the output, IOUT = (48 + code) / 20 x Id, which
spans -40% to +39% of its mid-code value in 1.25% steps.

At power-up a successive-approximation search sets the code so that a copy of
IOUT charges an on-chip 16.7 pF MIM capacitor to 0.6 V in two periods of the
1 MHz clock. The output therefore follows the capacitor that sets the gm-C
corners of the front end, and its absolute value moves with that capacitor's
spread (the capacitance that the power-up bench measures is 11.5% low at
ff_hot and 12.2% high at ss_cold, run CI-295eb84). The comparator is off once
calibration is done.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground, also the substrate tap of the core
   * - CLK
     - in
     - 1 MHz calibration clock, needed only until DONE rises
   * - RST_N
     - in
     - active-low reset. Its release starts calibration, and a low level
       restarts it at any time
   * - VREF
     - in
     - 0.6 V reference of the comparator, from a source of up to 1 kOhm
   * - IOUT
     - out
     - output current, sourced into the load (a diode-connected NMOS in every
       figure below)
   * - DONE
     - out
     - high once calibration has finished and the code is held

Power-up and calibration
------------------------

The core starts by itself from a supply ramp of 10 us or 1 ms, and both
sources settle within 3.9 us of the ramp's end at every corner (run
CI-295eb84, extracted blocks). Release RST_N once the supply is up (the benches release it 2 us after a 10 us ramp).

After the release the search holds code 32 with the comparator enabled for 32
clocks, so that the comparator and the ramp copy settle. Each of the six bits
then takes six clocks: the trial bit is set with the ramp held in reset, the
ramp is released at the second edge, the comparator is sampled through a
two-stage synchroniser at the fourth edge, and the bit is cleared at the sixth
edge if the ramp had crossed 0.6 V. DONE rises 68 clocks after the release
(79.5 clocks after the start of a 10 us supply ramp), with the comparator off
and the code held. IOUT is within 0.1% of its final value at most 8.2 us
after DONE (run CI-295eb84, extracted blocks).

.. figure:: datasheet_calibration.png

   RAMP and the code during calibration at tt, from the power-up bench with
   the extracted blocks.

.. list-table:: Timing
   :header-rows: 1
   :widths: 50 15 35

   * - Parameter
     - Limit
     - Run CI-295eb84, extracted blocks (tt / ss_cold / ff_hot)
   * - clocks from the start of a 10 us supply ramp to DONE
     - 300
     - 79.5 / 79.5 / 79.5
   * - settling of IOUT within 0.1% after DONE
     - 10 us
     - 7.3 / 6.3 / 8.2 us
   * - start-up of lntc4 after a 10 us supply ramp
     - 20 us
     - 2.1 / 3.9 / 0.1 us
   * - start-up of lntc5 after a 10 us supply ramp
     - 20 us
     - 1.3 / 3.3 / 0.9 us

Electrical characteristics
--------------------------

Every figure in the table below comes from one run of ``signoff run
signoff/iref.toml``, made by ``.ci/run`` on a clean clone of commit 295eb84
(run CI-295eb84). The table is written from that run's figures by
``doc/datasheet_table.py``. A row's figure is its worst value at each
corner: the largest for a row with an upper limit, the smallest for one with
a lower limit. The mismatch rows give the worst of 30 fixed-seed samples at
tt (or their sigma), and the logic and flow rows run once.

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, MIM capacitance high)
and ff_hot (ff, 1.98 V, 85 C, MIM capacitance low). Calibration runs at 27 C
at each corner's process and supply. The Source column gives what the figure
comes from: the extracted blocks, the model, or the logic. One row is missed:
the comparator's offset reads 4.37 mV sigma against at most 4 mV, and stands
on the pending list.

.. include:: datasheet_table.rst

Each drawn block has a configuration of its own, which ends in SIGNOFF PASS
in the same run: no DRC error, an LVS match, and its row on the extracted
block. The core's output into the trim mirror's input moves by 0.020%,
0.114% and 0.085% over 1.62 to 1.98 V, the trim mirror's largest step error
is 0.0056, 0.0152 and 0.0025 LSB, the comparator alone decides 13.6, 23.0
and 3.8 ns after its input crosses at 0.3 V/us, and the ramp alone starts
from a pedestal of 0.080%, 0.095% and 0.071%, at tt, ss_cold and ff_hot.

Other figures of the same run at tt, ss_cold and ff_hot: the untrimmed output
at code 32 and 27 C is 5.62, 5.17 and 6.14 uA, the ramp capacitance that the
power-up bench measures is 16.77, 18.82 and 14.84 pF, and the output after
calibration at 27 C is 5.06, 5.69 and 4.46 uA (codes 24, 40 and 10).

Curves
------

.. figure:: datasheet_temperature.png

   IOUT at code 32 against temperature at the three corners, on transistors
   with the extracted blocks (solid) and from the real-number model (dashed).

.. figure:: datasheet_supply.png

   IOUT at code 32 against supply at the three corners, extracted blocks.

.. figure:: datasheet_square_wave.png

   IOUT at tt under a 100 mV, 20 MHz supply square wave with 1 ns edges,
   at the calibrated code, extracted blocks. The row judges the average over
   each half period, not the spikes at the supply's edges.

.. figure:: datasheet_mismatch.png

   Change of IOUT from its 27 C value at code 32 in the 30 fixed-seed
   mismatch samples at tt, extracted blocks.

Noise
-----

The output current noise comes from ``.noise`` at code 32 into the standard
load, with the sparse solver, at each corner's supply and temperature
(``records/iref_datasheet.toml``, run by ``make datasheet`` on commit 295eb84,
extracted blocks). The ppm figures are of IOUT at code 32. Flicker noise of the two drivers that set I1 and I2 dominates the
band that matters for biopotential front ends.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - density at 1 Hz
     - 1,451 pA/sqrt(Hz)
     - 2,096 pA/sqrt(Hz)
     - 1,020 pA/sqrt(Hz)
   * - density at 10 Hz
     - 404 pA/sqrt(Hz)
     - 573 pA/sqrt(Hz)
     - 292 pA/sqrt(Hz)
   * - density at 100 Hz
     - 122 pA/sqrt(Hz)
     - 169 pA/sqrt(Hz)
     - 92 pA/sqrt(Hz)
   * - density at 1 kHz
     - 43.5 pA/sqrt(Hz)
     - 56.7 pA/sqrt(Hz)
     - 35.4 pA/sqrt(Hz)
   * - density at 10 kHz
     - 23.1 pA/sqrt(Hz)
     - 26.7 pA/sqrt(Hz)
     - 21.5 pA/sqrt(Hz)
   * - rms, 0.5 to 150 Hz
     - 3.13 nA (557 ppm)
     - 4.45 nA (838 ppm)
     - 2.26 nA (374 ppm)
   * - rms, 1 Hz to 100 kHz
     - 7.12 nA (1,266 ppm)
     - 8.48 nA (1,596 ppm)
     - 6.41 nA (1,061 ppm)
   * - IOUT at code 32
     - 5.62 uA
     - 5.31 uA
     - 6.04 uA
   * - largest contributors, 0.5 to 150 Hz
     - lntc5 driver M3 36%, lntc4 driver M2 31%
     - M3 45%, M2 28%
     - M2 37%, M3 23%

.. figure:: datasheet_noise.png

   Output current noise density at code 32 at the three corners, extracted
   blocks.

Trim
----

The trim mirror alone, fed from an ideal 1.40 uA sink on IDIFF and with
IRAMP held at 0.6 V, steps IOUT monotonically over all 64 codes at 27 C
(``signoff/trim_mirror.toml``, run CI-295eb84, extracted trim mirror).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest step error (DNL)
     - 0.0056 LSB
     - 0.0152 LSB
     - 0.0025 LSB
   * - largest deviation from the end-point line (INL)
     - 0.0046 LSB
     - 0.0136 LSB
     - 0.0025 LSB
   * - monotonic
     - yes
     - yes
     - yes
   * - IOUT at code 32
     - 5.611 uA
     - 5.605 uA
     - 5.613 uA
   * - IRAMP against IOUT at code 32
     - +0.030%
     - +0.069%
     - +0.013%

.. figure:: datasheet_trim.png

   IOUT of the trim mirror alone against the code, and the error of each
   step, at the three corners.

Layout
------

Every analog block is drawn in Magic from the kit's devices, with its matched
groups in common centroid and a dummy at each end of every row. The areas are
those that signoff measured in run CI-295eb84.

.. list-table::
   :header-rows: 1
   :widths: 25 25 20

   * - Block
     - Size (um)
     - Area (um2)
   * - iref_core
     - 133.34 x 173.69
     - 23,176
   * - trim_mirror
     - 139.42 x 337.97
     - 47,137
   * - comparator
     - 76.36 x 95.75
     - 7,312
   * - ramp
     - 168.37 x 64.10
     - 10,793
   * - all four
     -
     - 88,418

.. figure:: iref_core.png

   iref_core, the two sources and the subtracter.

.. figure:: trim_mirror.png

   trim_mirror, the unit array above its cascodes, switches and decoupling.

.. figure:: comparator.png

   comparator.

.. figure:: ramp.png

   ramp, ten MIM squares and the reset switch.

Integration notes
-----------------

- The comparator draws 14 to 34 uA (23 uA at tt) while calibration runs, and
  nothing after DONE. These currents were measured on the schematic while
  the comparator was designed, not by a CI run or a row. The supply current
  of 22.9 uA at tt (run CI-295eb84, extracted blocks) is taken after
  calibration, output included.
- The output is calibrated against the on-chip capacitor, so its absolute
  value follows the capacitor's spread (4.46 uA at ff_hot and 5.69 uA at
  ss_cold after calibration, run CI-295eb84, extracted blocks).
- VREF must be 0.6 V. An error in VREF moves the calibrated output by the
  same fraction.
- The comparator trips about 8.5 mV early on average (-8.58 mV mean and
  4.37 mV sigma over 30 samples at tt, run CI-295eb84, extracted blocks), on
  purpose, so that its delay on the 0.3 V/us ramp is cancelled.
- Every figure here comes from simulation in ngspice with the kit's models.
  ngspice has no periodic noise analysis, so the noise figures hold for the
  calibrated output with the comparator and the clock idle.

The figures name their runs. PNGs are drawn by ``doc/datasheet_plots.py``
(``make datasheet``), which runs the benches afresh and stamps each plot with
its bench and commit.
