Design failures
===============

Each entry gives the symptom, its cause and the fix.

Benches
-------

psr read no capacitance
  Symptom: the bench stopped with ``vector i(vtwin) is not available``.
  Cause: ``save i(vsense)`` keeps only that vector, so the AC run that
  measures the twin capacitor had nothing to read.
  Fix: save ``i(vtwin)`` as well.

startup lost its final current
  Symptom: ``measure final4 find(AT): out of interval`` on the 10 us ramp.
  Cause: ``find ... at=`` the last time point can fall just outside the
  stored interval.
  Fix: read the last sample of each vector by index.

startup read lntc4 as never started
  Symptom: lntc4_us was 1000 with the source running.
  Cause: the sense copy's current flows into the bench source, so it reads
  negative, and the bench compared it with a positive floor.
  Fix: take the magnitude of both sense currents.

powerup stopped on its code line
  Symptom: ``ambiguous output redirect`` and no figures.
  Cause: in a ``let`` line ngspice reads ``>`` as a redirection of output.
  Fix: compare with ``gt``.

model stopped on the trim mirror's lvt model
  Symptom: the model bench's own ngspice runs stopped with ``Vsat at current
  temperature is not positive`` for a pfet_01v8_lvt of the trim mirror.
  Cause: its decks ran without signoff's ``.spiceinit``, whose
  ``ngbehavior=hsa`` the kit's lvt models need.
  Fix: the bench writes the same ``.spiceinit`` into its run folder.

Trim mirror
-----------

Input cascode in triode at ff_hot
  Symptom: the input cascode sat 108 mV into triode at ff_hot.
  Cause: in the input branch the cascode gets only the mirror's source-gate
  voltage less its own drop, and the lvt threshold falls to about 0.19 V hot.
  Fix: a long, narrow unit (0.5/14) with a larger margin between source-gate
  voltage and saturation voltage, and short cascodes.

IRAMP leaked with CAL_EN low
  Symptom: 0.6 uA (19%) still reached IRAMP at ff_hot with the copy off.
  Cause: cutting off the lvt cascodes alone leaves their subthreshold current.
  Fix: a pfet_01v8 rail switch on the IRAMP array, with equal switches on the
  IOUT array and the input so that every stack drops the same 3 mV.

Cascode line coupled to the switch drivers
  Symptom: the cascode line's capacitance ratio was 26 to 80.
  Cause: pfet_01v8_lvt pass devices coupled the line to drivers that sit on
  VSS while the pass is on.
  Fix: nfet_01v8_lvt pass devices, whose gate sits at VDD when on (ratio about
  480).

No model bin for thin fingers
  Symptom: ``could not find a valid modelname`` for W 8.4 um with 20 fingers.
  Cause: 0.42 um fingers at that length have no bin, nor has L above 20 um.
  Fix: 0.5 um fingers.

Ramp
----

Ramp drivers leaked at ff_hot
  Symptom: the ramp's inverter pull-ups were pfet_01v8_lvt, which leak about
  0.4 uA each at ff_hot with the gate at the source.
  Cause: the off-state budget of 0.5 uA was spent on logic leakage.
  Fix: pfet_01v8 pull-ups.

Comparator
----------

Slow first stage
  Symptom: the first cut took 32 ns and 4.5 uA after the crossing.
  Cause: the cross-coupled loads were ratioed by length at minimum width,
  which gave a ratio near 0.9 instead of 0.5.
  Fix: the ratio is set by the number of identical single-finger units.

Mirror ratios drifted with fingers
  Symptom: an nf=2 NMOS carried 78% of two nf=1 devices.
  Cause: the finger geometry changes the model's effective width.
  Fix: ratios are made from repeated single-finger instances.

Leakage while disabled
  Symptom: 0.85 uA from VDD at ff_hot with CAL_EN low.
  Cause: pfet_01v8_lvt at L 0.35 um leaks about 0.4 uA/um hot.
  Fix: L of 1 um or more on every lvt PMOS that must be off (6 nA/um).

Offset moved across corners
  Symptom: the offset ran from -1.7 to -8.5 mV between corners.
  Cause: the output copy's drain voltage followed the supply.
  Fix: a cascode on the copy with its gate on the tail node.

Drop across the enable switch
  Symptom: the tail's off-switch dropped 0.17 to 0.24 V.
  Cause: body effect on a narrow pfet_01v8.
  Fix: W 4 um with its well on its own source.

Glitch at enable
  Symptom: CMP glitched at the enable edge at ff_hot.
  Cause: a current limit gated by ENB left the detector node floating while
  disabled.
  Fix: the limit was removed.

Reference core
--------------

lntc4 current rose at ss
  Symptom: with 0.7 um NG units, I1 rose by 13% at ss.
  Cause: at that width the units' effective width shrinks at ss, which
  outweighs the threshold step.
  Fix: 2.3 um units, which balance the two effects.

lntc5 driver out of saturation
  Symptom: a series-stacked lntc5 driver failed the saturation check, and a
  single narrow driver then let I2 fall at ss.
  Cause: the driver needs a very small W/L, which the model bins cap at
  L 20 um.
  Fix: one narrow 0.837/20 driver, with I2 raised to 1.65 uA so that it still
  tracks across corners.

Start-up stalled on the cascode biases
  Symptom: lntc5's NG stopped at 0.49 V after the supply ramp.
  Cause: the cascode biases were fed from the loop's own current, which is
  zero before start-up.
  Fix: the injector pulls PD5 low, and lntc4's NMOS cascode bias is fed from
  NG.

lntc4 started slowly
  Symptom: lntc4 took over 30 us to start from a weak clamp on NG.
  Fix: a two-unit kick source from lntc5, with a dump in lntc4 gated by its
  cascode bias.

Fatal model error for a long bleed device
  Symptom: ``Pclm not positive`` for pfet_01v8 W 0.42 L 20 at ss and -20 C.
  Fix: lengths of 8 um or less.

Kick injector broke DC convergence
  Symptom: an injector into KICK gated by the start-up node left the
  operating point without convergence.
  Fix: the gated injector was removed, and an lvt device enters KICK into NG.

startup read lntc5 as never started at ff_hot
  Symptom: lntc5_us was 1000 at ff_hot on both ramps, with the source
  running.
  Cause: the sense copy is one unit of the lntc5 mirror, which carries 95 nA
  at ff_hot, below the bench's 100 nA floor for a source that never started.
  Fix: the floor is 10 nA, still far above the picoamperes of the
  zero-current state.

Integration
-----------

Comparator tail underfed on the real BIAS line
  Symptom: the first whole-circuit power-up at tt calibrated 3.8% high, at
  code 26 instead of 24.
  Cause: the tail was two units sized for 1.4 uA each, but each lntc5 PMOS
  unit on BIAS carries I2 / 10, about 0.17 uA, so the tail ran at 0.33 uA and
  the comparator was slow.
  Fix: a tail of 17 lntc5 units (W 4 um, L 8 um), 2.8 uA at tt. The error
  fell to 0.88%.

False point in the temperature sweep
  Symptom: tempco read 4.75% at tt at code 63, although the curve stayed
  within 2%.
  Cause: with the default DC iteration limits the point at -17 C stopped on
  a wrong solution 3% off the curve, and the sweep carried on.
  Fix: itl1 1000 and itl2 500 for every bench, set once in the signoff
  configuration. The figure is now 2.01%.

Headroom read the comparator's enable switch as a stack
  Symptom: headroom_comparator read -20 mV at tt.
  Cause: the pfet_01v8 enable switch sits in triode by design, with its
  source well below VDD, so its overdrive looked like a stack device's.
  Fix: switches meant to sit in triode are named MSW, and the headroom
  reader leaves them out.

Drawn core
----------

Layout drawn over a stale cell
  Symptom: a substrate tap rail appeared inside the n-well, with tap and well
  DRC errors.
  Cause: Magic loaded the iref_core.mag left in build/layout and drew on top
  of it.
  Fix: ``make layout`` empties build/layout first.

Devices missing from the layout
  Symptom: LVS found 24 devices short, in every device type.
  Cause: the kit's generator was called after the box was set, and it moves
  the box, so the first instance of each size was never placed.
  Fix: each device cell is made before the box is set.

Gate stubs shorted to drain tracks
  Symptom: metal1 spacing errors, and LVS shorted VDD to BIAS.
  Cause: a net with both a gate track and a drain track in one channel used
  one key, so gate stubs ran up into the drain tracks.
  Fix: separate keys for gate, drain and rail tracks.

Via enclosure on every stub
  Symptom: about 1,950 via.5a errors.
  Cause: the 0.23 um metal1 stub ended at the edge of the 0.26 um via.
  Fix: a metal1 patch around every stub via.

Pair diffusion too far from a well tap
  Symptom: latch-up rule LU.3 failed at the bottom of the 16 um pair fingers.
  Cause: the channel under the pair held the substrate tap, so the nearest
  n-tap was more than 15 um away.
  Fix: a local-interconnect n-tap under the pair, tied through the VDD source
  stubs. This also keeps NG4 outside the well.

Temperature row moved by the drawn widths
  Symptom: the extracted core read 1.56% at tt against 2.01% on the
  schematic.
  Cause: the lntc5 driver's 0.837 um is off the 5 nm grid and the generator
  drew 0.84 um (0.30 point), and the two-finger diode stack added 0.12 point.
  Fix: the driver is 0.835 um in both the schematic and the layout, which
  puts the extracted figure within 0.04 point of the schematic.

Comparator for calibration under mismatch
-----------------------------------------

Input pair over the offset limit on its own
  Symptom: 40 samples of the first comparator's pair (pfet_01v8_lvt W 16,
  L 0.5) gave 4.6 to 5.0 mV sigma, above the 4 mV limit before any load.
  Cause: pfet_01v8_lvt matches about 2.5 times worse than nfet_01v8_lvt for
  the same area.
  Fix: a pair of 48 um2 a side at L 2, whose gate charge is bootstrapped by
  the tail while the ramp is low.

NMOS pair broke the specification
  Symptom: a first redesign with an nfet_01v8_lvt pair in an isolated p-well
  reached 3.2 mV sigma.
  Cause: the specification asks for a PMOS-input pair.
  Fix: the design was dropped for the PMOS pair above.

Offset read low outside signoff
  Symptom: one design read 3.0 mV sigma in plain ngspice and 4.04 mV under
  signoff.
  Cause: signoff's ``.spiceinit`` sets ``ngbehavior=hsa``, under which the
  kit's mismatch draw is about 30% larger.
  Fix: offsets are judged only in runs with the same ``.spiceinit``.

Ramp loaded by the pair in triode
  Symptom: crossing_pct was 0.83% at tt with a 40 um2 pair on nfet_01v8
  diode loads.
  Cause: the loads held DA at 0.85 V, level with TAIL, so the ramp-side device
  stayed in triode until the ramp reached about 0.45 V, and its channel
  charge came from the ramp.
  Fix: nfet_01v8_lvt loads at W/L 4 (DA near 0.5 V) and a pair at W/L 12,
  which gives 0.22% at tt and 0.44% at ff_hot.

Slow first stage
  Symptom: 49 ns of delay.
  Cause: four copies and a four-unit PMOS mirror put about 0.5 pF on DA and
  PX.
  Fix: small copies, a three-unit W 2, L 2 mirror and a 12 uA tail.

Single-ended second stage
  Symptom: 38 to 65 ns of delay across the corners, and a lead set by source
  units that moved by 23 ns between corners.
  Fix: a differential copy stage with a PMOS mirror, 14 to 19 ns.

Offset from small loads
  Symptom: 4.4 mV sigma with lvt loads of W 4, L 1.
  Cause: the 4 um2 load units sat in moderate inversion, with a gm/Id close
  to the pair's.
  Fix: 9 um2 load units and a three-unit mirror.

Tail out of saturation at ss_cold
  Symptom: headroom_comparator read -73.6 mV.
  Cause: tail units of W 1, L 8 needed 0.31 V of saturation voltage with only
  0.24 V left.
  Fix: W 4, L 4 units.

Offset sweep missed its trip point
  Symptom: ``measure trip ... out of interval`` in 3 of 30 samples.
  Cause: the coarse sweep of +-20 mV did not reach every sample's offset.
  Fix: a coarse sweep over +-60 mV and a fine sweep of +-2.5 mV around its
  crossing.


Delay over its row at ff_hot_lv
  Symptom: ``make crossings`` read 25.13 ns of delay at ff_hot_lv (ff, 85 C,
  1.62 V), against 18.18 ns at the same process and temperature with 1.98 V.
  Cause: BIAS is lowest at ff and 85 C, so the tail ran at 7.3 uA, and DA and
  DB crossed 16.5 ns after the ramp crossed VREF. The early trip of the wider
  mirror side comes from channel-length modulation, so it shrinks with the
  supply. With the same tail current, X reached 0.5 V 17.5 ns after the
  crossing at 1.62 V and 8.4 ns after it at 1.98 V.
  Fix: the narrower pair of the next entry, which puts less drain capacitance
  on DA and DB and refers the mirror's lead to a larger input step. The delay
  at ff_hot_lv is 22.63 ns.

Ramp loaded by the pair at fs
  Symptom: ``make crossings`` read a crossing error of 0.561% at fs.
  Cause: at fs the tail runs at 14.7 uA and holds DA at 0.60 V, so the
  ramp-side device of the W 24 pair sat in triode, with 0.09 V across it,
  until the ramp reached about 0.18 V. TAIL followed the ramp at only 0.4 of
  its slope there, and 30 of the 56 fC drawn from the ramp up to 0.6 V
  flowed in that first stretch. The reset release kicked less than 0.01 fC
  into the ramp.
  Fix: a pair of W 16, L 2 (32 um2 a side), which gives 0.400% at fs.

Driver quarters moved I1
  Symptom: after the lntc4 driver was split into four W 2.06 um fingers among
  the NG units, tempco read 51.3% at tt and the untrimmed output fell from
  5.62 uA to 2.05 uA. LVS passed.
  Cause: fingers of W 2.06 um fall in another width bin of nfet_01v8_lvt
  than the W 8.24 um device, so its threshold moved and I1 with it. Id is a
  small difference of two currents, so it moved about 64%.
  Fix: the driver stays one W 8.24 um device at the centre of the middle NG
  row, with that row's units lifted to its centre line. The DC figures are
  those of the schematic again, to the printed digit.

NG array one I1 copy short
  Symptom: LVS read the subtracter's I1 copies as W 27.6 um in the layout
  against 23 um in the schematic.
  Cause: the outer NG rows were redrawn with four I1 copies each instead of
  three, so two diode units became copies.
  Fix: outer rows D A B A B A B A D again, and the middle row D B A B, the
  driver, B A B D.

Rail joined on the wrong side of a right-hand column
  Symptom: in the ramp's and the comparator's first layouts, LVS found VDD
  open and the substrate untied.
  Cause: ``draw_rails`` ran a rail's metal1 from its column towards the
  rows' right end, and put the rail's via1 on the left of the column, which
  only works for a column on the left.
  Fix: the rail's metal1 reaches past its column on either side, and
  ``rail_joint`` places the two via1 on the far side of the column from the
  rows' edge.

Ramp plate wiring counted twice
  Symptom: the first drawn ramp had 762 fF of wiring from RAMP to VSS (4.6%
  of the ramp).
  Cause: metal4 covered the whole top plate, as the kit generator draws it,
  and Magic counts the metal4 over metal3 under the capm as ordinary wiring
  although the capm screens it.
  Fix: each unit is contacted on a 1 um strip at one edge, joined by metal4
  bridges. The wiring on RAMP is 71 fF, 0.4% of the ramp.

Supply square wave through the drawn trim mirror
  Symptom: with the trim mirror drawn, supply_noise read 2.99%, 2.70% and
  3.68% at tt, ss_cold and ff_hot, against 0.53% to 0.57% on the schematics.
  Cause: IOUT had 33 fF to VDD and to nodes that follow it (the well under its
  tracks, the X nodes of the array, VC). Each 1 ns supply edge then puts about
  3.7 fC into the output, which is 3% of IOUT averaged over a 25 ns half
  period. Dropping IOUT's capacitors alone from the netlist gave 0.45%.
  Fix: the IOUT cascodes sit together beside IOUT's column, and IOUT takes
  the track nearest its row, so IOUT has 20.6 fF in all and the row reads
  1.92%, 1.64% and 2.22%.

Comparator slow on its drawn output node
  Symptom: the comparator alone read 34.2 ns of delay at ss_cold on its
  first layout, against 16.1 ns on the schematic.
  Cause: the second-stage output X ran on five full-width tracks and an edge
  column (25 fF), and its time constant sets the lag, about 0.54 ns a
  femtofarad.
  Fix: X and Y run on metal3 spines inside the block, the detector is faster
  (XMO1 L 1, XMO2 W 2), and the mirror's output side is 12.5% wider than its
  input side instead of 10%. The block reads 13.6, 23.0 and 3.8 ns.

Comparator offset over its row on the extracted blocks
  Symptom: comparator_offset read 4.37 mV sigma over the 30 samples at tt in
  run CI-295eb84, against at most 4 mV. The schematics had read 3.51 mV.
  Cause: the devices are the same, but the drawn blocks number their devices
  in another order, so each fixed seed draws other values for each device.
  Thirty samples estimate a sigma to about 13%, and the design's own sigma
  lies near the limit.
  Attempts, each on the whole system with the 30 samples and on the
  comparator alone:
  (1) diode loads, cross-coupled pair and copies at W 8 L 2 instead of W 6
  L 1.5: 3.80 mV, but a delay of 33.3 ns alone at ss_cold and 37.5 ns in the
  system at ff_hot;
  (2) PMOS mirror at L 3 instead of L 2: 4.40 mV, a delay of 29.8 ns alone at
  ss_cold, and an n-well spacing error;
  (3) input pair at W 20 L 2.5 instead of W 16 L 2: 4.61 mV, and a crossing
  error of 0.58% at ff_hot.
  The loads dominate the offset, and their area slows the first stage.
  Fix: none yet. The row stands on the pending list with its best figure,
  4.37 mV, until the comparator gets a faster topology or an offset trim.

Comparator bench fed ten times its bias
  Symptom: the comparator alone read a negative delay on the schematic.
  Cause: the bench's BIAS diode carried all of I2 (1.66 uA), but each lntc5
  unit on BIAS carries I2 / 10, so the tail ran ten times fast and the early
  trip led the crossing.
  Fix: the diode carries 166 nA, as one lntc5 unit does.

Trim mirror mostly routing
  Symptom: the first trim mirror layout was 376 x 334 um, ten times the
  ramp's area, for 1,700 um2 of unit gates.
  Cause: every group was spread over all 13 unit rows, so every channel held
  tracks for all 19 unit nets.
  Fix: whole big groups fill rows of their own, IOUT and IRAMP rows taking
  turns about the centre, and each channel holds only its rows' nets. The
  block is 139 x 338 um.

Trim steps at ss and ff on the schematic
  Symptom: the trim bench read 0.24 LSB of DNL at ss_cold and 0.21 LSB at
  ff_hot on the schematic, against 0.015 and 0.002 LSB on the layout.
  Cause: the schematic writes each group as one device with nf fingers and
  bit 0 as a single finger, and the kit's corner models give a W 0.5 um
  single-finger device 4.2% less current a unit at ss than a multi-finger one.
  The layout draws every unit as a finger of its own, so every unit is alike.
  Fix: none needed. The layout's figure is the one signed off.

CI budget
---------

Drawn trim mirror four times slower
  Symptom: with the trim mirror drawn, a powerup run took 242 CPU-seconds
  instead of 50, and tempco 129 instead of 30.
  Cause: the extraction holds each of the 534 fingers as a transistor of its
  own, and about 1,700 wiring capacitors.
  Fix: the system benches simulate the extraction with the parallel fingers
  of each group merged into one instance with m and mult set to the count
  (``layout/merge_parallel.py``). The kit scales each mismatch draw by
  1 / sqrt(l w mult), so one draw has the spread of the group's sum. The
  transient benches use KLU, which took a powerup run from 149 to 66
  CPU-seconds with the same figures to the printed digit, and the DC benches
  drop the capacitors.

False point in the model's source sweep
  Symptom: the model bench stopped at ff_hot with Id 1.54% off its fit to
  I1 and N x I2, at 55 C and 1.8 V, once the trim mirror was redrawn.
  Cause: that sweep point fell back to gmin stepping and stopped within the
  default reltol of 1e-3 but 1.6% low on Id, which is a small difference of
  two currents. The matrix order of the new extraction changed which point
  fell back.
  Fix: the model bench runs with reltol 1e-4, and every point lies on the
  curve.

Temperature sweeps solved cold at every point
  Symptom: a tempco run cost 145 to 183 CPU-seconds, and its run log showed
  gmin stepping at most points of the three 106-point sweeps.
  Cause: in the HSPICE mode that signoff starts ngspice in (ngbehavior=hsa),
  every point of a DC sweep is solved as a new operating point from the
  junction guesses, not from the point before. One sweep took 42,660 Newton
  iterations. The mode stays, because without it the sweep differs by 0.27%.
  Seeds from one operating point at code 32 still left 61 gmin starts and
  99 s in the code 63 sweep.
  Fix: ``benches/seeded.py`` solves the operating point at the settings of
  each sweep, and sets a ``.nodeset`` on every node to it before that sweep,
  through parameters that ``alterparam`` changes. A run costs 30 CPU-seconds
  with no gmin stepping, and every figure is unchanged to the printed digit.
