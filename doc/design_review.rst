Design review
=============

The plan was reviewed before design work started, and again by a second reading
of the plan and the specification. Every case below was worked by hand from the
plan, not simulated. The table gives each case, its severity, what was done and
the test or run that now covers it. Where no run covers a case yet, the table
says so, and the case stands on the pending list (``signoff/pending``).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With five clocks a bit, CMP was sampled 1 us after the ramp's release, so
       every trial read low and the code ran to 63 (+52%).
     - blocker
     - Six clocks a bit. CMP goes through a two-stage synchroniser that samples
       at every edge, and the decision at edge 6 reads the value that CMP had at
       edge 4, two periods after the release at edge 2.
     - Directed test ``tests/tb_iref_sar.sv`` (crossing at 1.9 us clears every
       bit, 2.1 us keeps every bit, capture two periods after release).
       Rows ``calibrated`` and ``calibrated_tt``.
   * - IRAMP flows through the reset switch while RAMP_RST is high, so the ramp
       starts from IRAMP x Ron. At several kOhm this is -5% to -10%.
     - blocker
     - A wide, short nfet_01v8 switch with Ron x C below 5 ns at ss and 1.62 V.
       The off leakage is held below 10 nA at ff_hot.
     - Bench ``ramp`` (rows ``ramp_pedestal`` and ``ramp_leakage`` at every
       corner).
   * - pfet_01v8 has a threshold near 1.04 V and fits no stack at 1.62 V.
     - blocker
     - pfet_01v8_lvt in every signal path, pfet_01v8 only as an off-switch.
     - Bench ``headroom`` (rows ``headroom_core``, ``headroom_trim`` and
       ``headroom_comparator`` at every corner). Rows ``supply`` and
       ``calibrated`` at ss_cold.
   * - The driver drain and the mirror output of each loop follow VDD. The loop
       and the subtraction multiply the copy error to about 6.5% over the
       supply range.
     - blocker
     - Cascodes on the driver drains and mirror outputs of both loops and on
       both subtracter copies.
     - Row ``supply`` at every corner.
   * - Cancelling only the slope of I1 and N x I2 at 27 C leaves a bow of about
       7.5% over temperature.
     - major
     - The operating points match both slope and bow, and N is chosen by the
       smallest peak of a temperature sweep at all three corners.
     - Row ``temperature`` at every corner, and the temperature sweep of each
       source alone (``make sweeps``).
   * - At ss the threshold step of lntc4 shrinks while I2 rises, so Id falls by
       about a third and the code runs out of range.
     - blocker
     - Geometries whose threshold shifts track, and an untrimmed output at code
       32 near 1.1 times the target.
     - Row ``final_code`` (4 to 59, at 27 C at every corner) and the untrimmed
       current printed by ``tempco``.
   * - An nfet_01v8 stack in lntc5 needs more overdrive than the headroom at
       ss_cold allows.
     - minor
     - lntc5 in nfet_01v8_lvt, loop-gain target 0.3.
     - Rows ``loop_lntc5`` and ``start_lntc5``.
   * - The supply-noise budget counted each gate line once, without the
       multipliers of the subtraction and the loops, and reached 3.3%.
     - major
     - Each line carries its multiplier, with capacitance ratios of at least 300
       on NG4, PD5 and the trim lines and 2000 inside the loops.
     - Row ``supply_noise`` at every corner.
   * - A mismatch sigma of 2% fails the 30-sample temperature row for about one
       seed set in six.
     - major
     - Device areas for a sigma of 1.5% (about 100 um2 for each source NMOS,
       350 to 400 um2 for each lntc4 PMOS mirror device).
     - Row ``temperature_mismatch`` (30 samples).
   * - The plan drew Id flowing out of IDIFF into the trim mirror.
     - minor
     - The trim mirror's PMOS diode sources Id into IDIFF.
     - No test of its own, since it corrected a drawing. Every bench that
       holds iref_analog runs Id in this direction.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Only the three drawn leaves are extracted, so the NG4, PD5, IDIFF and KICK
       wires between them are never extracted and, once the leaves lose their
       estimated loads, carry no parasitics at all.
     - major
     - iref_core is drawn as one Magic cell holding the three leaves and the
       wiring between them, with its own DRC and LVS, and its extracted
       netlist with coupling capacitance is simulated by every bench that holds
       the core. The case first claimed that 5 fF more from NG4 to VDD moves
       the supply-noise figure by 0.7 point. Measured on the schematics, 15 fF
       moved it by less than 0.01 point (see the third review).
     - ``signoff/iref_core.toml`` (DRC, LVS, extraction, row ``core_supply``).
       Rows ``temperature``, ``supply``, ``supply_noise``, ``loop_*`` and
       ``start_*`` on the extracted core.
   * - The supply-noise bench ran at code 32, where the output can lie far above
       its calibrated value. The fixed charge term then counts for less than it
       does in the product (0.89% against 1.35% at ff_hot).
     - major
     - The psr bench first finds the code that calibration reaches at its
       corner (from the output at code 32, the linear gain of the mirror and the
       capacitance of a twin of the ramp capacitor), and runs at that code.
     - Row ``supply_noise`` at every corner, with the code printed as
       ``psr_code``.

Third review
------------

The plan's revision for the drawn core, the calibration under mismatch, the
model and the logic was read against the landed schematics. Each case below
was run as a short ngspice or Icarus case on those netlists, or measured in a
30-sample run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator's random offset was 9.4 mV sigma, and each millivolt is
       0.17% of the output. In 30 mismatch samples of the whole power-up at tt
       the worst calibration error was 5.46%, against 0.88% at the nominal
       point.
     - major
     - A new comparator: a pfet_01v8_lvt pair of 32 um2 a side (W 16, L 2)
       in moderate inversion on a 12 uA tail, large nfet_01v8_lvt diode loads,
       and a differential copy stage whose PMOS mirror mismatch is divided by
       the first stage's gain. The pair's well sits on its tail. The pair was
       48 um2 a side at first, and was narrowed to meet the delay and crossing
       rows at the corner crossings.
     - Row ``comparator_offset`` (sigma of 30 samples at tt, at most 4 mV).
       Row ``calibrated_mismatch`` (power-up in 30 samples at tt, each within
       6%).
   * - A 22 times wider input pair reaches 2 mV but adds its gate capacitance
       to the ramp. At ff_hot the crossing moved by 6%, and calibration ended
       at +7.0%.
     - blocker
     - The offset is not bought with the input pair's area. A row bounds the
       comparator's effect on the ramp's crossing time.
     - Row ``comparator_crossing`` (at most 0.5% at every corner). Rows
       ``calibrated`` and ``calibrated_mismatch``.
   * - The comparator's tail hung on BIAS, the line that also sets N x I2. With
       a 170-unit tail, IOUT read about 1% high for 15 us after CAL_EN fell.
     - major
     - The tail is fed by a local mirror from two BIAS units, so the load on
       BIAS does not follow the comparator's current. powerup averages IOUT
       only once it has settled.
     - Row ``settle_us`` (at most 10 us at every corner).
   * - A planted fault that changes N in the core's generator alone never
       reaches the simulated netlist once the core is drawn, so only LVS
       fails.
     - major
     - A circuit fault in the drawn core patches the layout script and the
       schematic together. A fault may instead sit in a block that stays
       schematic.
     - ``fault_circuit`` sits in the ramp, a schematic block, and is caught by
       ``ramp_pedestal`` at every corner. ``fault_circuit_model`` wires one of
       the subtracter's eleven lntc5 units as a dummy in the layout script and
       the schematic together, so LVS still matches, N falls to about 1.02
       and ``model_temperature`` fails.
   * - The supply-noise budget's gate-line terms were about 100 times too
       large. 15 fF more from NG4 to VDD moved the half-period shift by less
       than 0.01 point, because the trim mirror's loaded IDIFF line filters the
       core at 20 MHz. A lost shield therefore fails no row.
     - minor
     - The layout fault is chosen among slips that DRC, LVS or a row can see.
     - ``fault_layout`` (an I1 copy unit drawn with its drain on NG4), caught
       by LVS. Row ``supply_noise`` on the extracted core.
   * - A logic testbench that demands the code nearest C x 0.6 V / 2 us rejects
       a correct SAR. With 25 ns of delay and +6 mV of offset the threshold is
       1.0228 times the target, and a correct search ends two steps away.
     - minor
     - The testbench is to predict the code from its own ramp and comparator
       models and require exactly that code.
     - Row ``logic_bench``. Its case of 100.49 units with +6 mV and 25 ns
       must end on code 54.

Review after sign-off
---------------------

With both configurations signed off, the drawn core was read as a layout
reviewer reads one (centroids from the placement, capacitances from the
extracted netlist), the whole of CI was timed on a clean clone, and the next
phase (every block drawn, then sleep mode) was tried in short ngspice runs on
the landed netlists. Cases 22 to 25 belong to sleep mode, which is not built
yet, and stand open.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17: the drivers that set I1 and I2 sat far from the diodes they are
       compared with (lntc4 M2 53.26 um from the centroid of its ten NG units,
       lntc5 M3 35.77 um from its stack), so a gradient across the core
       became an error after calibration.
     - major
     - M2 sits at the centre of the middle NG row, one device, with that
       row's units lifted to its centre line. M3 sits in the middle of the
       stack row, lifted to the stack's centre line. Both distances are now
       0.000 um. Splitting M2 into W 2.06 um fingers was tried and dropped,
       because that width falls in another model bin (doc/failures.rst).
     - The centroid and distance lines that ``make layout`` prints. Every row
       of signoff/iref.toml on the redrawn core.
   * - 18: NG5 ran on two metal2 tracks over the n-well (8.13 fF to VDD), and
       IDIFF and NG4 ran on adjacent metal3 columns (6.31 fF).
     - minor
     - The two PMOS on NG5 stand at the right edge beside NG5's column, now
       on the right, so NG5 crosses the well only in short stubs (4.85 fF to
       VDD). A VSS column between IDIFF and NG4, tied to every VSS rail,
       leaves no capacitance between them in the extraction.
     - The extracted netlist of iref_core (values in the README). Row
       supply_noise at every corner. Sleep-mode noise is open with sleep
       mode.
   * - 19: the core had no guard ring.
     - major
     - The substrate rails and the well rails run out to strips at both
       edges that join them, a p+ ring around the NMOS rows tied to VSS and
       an n+ ring inside the well tied to VDD. Every drawn block gets the same
       rings from layout/rows.tcl.
     - DRC and LVS of each drawn block; the rings in doc/iref_core.png.
   * - 20: each rail joined its column through one via1 and one via2.
     - minor
     - ``rail_joint`` in layout/rows.tcl draws two via1 and two via2 cuts at
       every rail joint (two of each counted in the GDS at the VSS joint of
       the lowest rail).
     - DRC and LVS of each drawn block.
   * - 21: ``.ci/run`` cost 268 CPU-minutes, past a 2-core machine's limit.
     - major
     - The temperature and supply sweeps start each sweep from its own
       operating point, the comparator's offset comes from one operating
       point in a bench of its own that carries the 30 samples, the system
       benches use KLU, DC analyses drop the wiring capacitors, and the trim
       mirror is simulated with its parallel fingers merged.
     - ``/usr/bin/time`` on ``.ci/run`` in a clean clone, with the README's
       table of CPU-seconds by bench.
   * - 22: a sample switch between the subtracter and the trim mirror's gate
       line leaves the input diode on the held line.
     - blocker
     - Open. Sleep mode is the next phase and is not built.
     - None yet.
   * - 23: a header-gated core is fed backwards by the input diode, and the
       unselected bits dump current in sleep.
     - blocker
     - Open. Sleep mode is the next phase and is not built.
     - None yet.
   * - 24: at wake the switch's outer node overshoots and the open switch
       leaks onto the held line.
     - major
     - Open. Sleep mode is the next phase and is not built.
     - None yet.
   * - 25: only pfet_01v8_lvt conducts at every corner as the sample switch.
     - major
     - Open. Sleep mode is the next phase and is not built.
     - None yet.
   * - 26: ``make powerup`` ran the 30 mismatch samples as well.
     - minor
     - ``make powerup`` runs the typical power-up alone, and
       ``make powerup-mismatch`` runs the samples.
     - ``make powerup`` from a clean clone.
   * - 27: the datasheet gave no noise and no trim transfer.
     - minor
     - A noise bench (``records/iref_datasheet.toml``, run by
       ``make datasheet``) gives the density, the rms in two bands and the
       largest contributors at three corners. The trim mirror's own bench
       gives the transfer, DNL, INL and monotonicity. Supply rejection
       against frequency and output compliance come with the next phase.
     - Row trim_dnl in signoff/trim_mirror.toml at every corner. The noise
       figures and curves in doc/datasheet.rst, with their run.

Departures from the plan
------------------------

- The code bus is six ports, CODE5 to CODE0, because ngspice reads brackets in
  a node name as a vector index.
- BIAS is the PD5 line of lntc5. The comparator's tail is mirrored from two
  lntc5 PMOS units on BIAS, so the load on BIAS does not follow the
  comparator's current.
- The power-up bench stops at 145 us. DONE rises 68 clocks after the reset
  release at 12 us. The bench finds when IOUT has settled within 0.1% of its
  value 55 to 60 us after DONE, and averages IOUT and the supply current over
  the 10 us that follow.
- The trim mirror steers each binary group either to IOUT or to VSS through
  its own pair of cascodes, instead of switching the group off. The mirror
  units then never change state, so a code change does not disturb the gate
  line. The unselected current (63 - code units) goes to VSS, about 2.1 uA at
  code 32.
- CAL_EN switches a pfet_01v8 rail switch on the IRAMP array. Cutting off the
  lvt cascodes alone left 19% of IRAMP flowing at ff_hot. The IOUT array and
  the input diode carry equal rail switches, so every stack drops the same.
- The trim unit is pfet_01v8_lvt 0.5/14. Shorter units put the input cascode
  into triode at ff_hot.
- I2 is 1.65 uA instead of 1.4 uA, so that the narrow lntc5 driver (0.837/20,
  17 um2, limited by the model's 20 um length bin) still tracks across
  corners. The lntc4 loop gain is 0.55 instead of 0.65, as the bow match set
  it.
- The comparator takes 14 to 34 uA while it is enabled (23 uA at tt), far
  above the 1.5 uA of the plan. Its 12 uA tail sets the delay at ff_hot,
  where BIAS is lowest. The comparator is enabled only during calibration,
  so the supply-current row does not see it.
- The comparator trips about 7.6 mV early at tt, on purpose. Its PMOS mirror's
  output side is 10% wider, so the early trip cancels most of its delay on
  the 0.3 V/us ramp.
- The core is drawn as one cell, iref_core, and its ports are VDD, VSS,
  IDIFF, BIAS, PG5, PD4 and PG4. iref_analog joins PG5 to BIAS and PG4 to
  PD4, so the loop bench breaks each loop outside the drawn cell. The three
  leaves carry no estimated wire loads, since the extraction gives their
  wiring.
- The lntc5 driver is 0.835 um wide, the nearest width on the 5 nm grid to
  the 0.837 um of the first circuit.
- Every bench runs with raised DC iteration limits (itl1 1000, itl2 500). With
  the defaults one point of the temperature sweep at -17 C stopped on a wrong
  solution 3% off the curve, and the sweep carried on.

