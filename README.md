# iref

iref is a 5 uA master current reference for a wearable biopotential chip, in
SKY130 for a 1.62 to 1.98 V supply and -20 to 85 C. Its core contains no
resistor and no amplifier. Two self-biased sources, lntc4 and lntc5, give
currents I1 and I2 that both fall with temperature, and a subtracter forms
Id = I1 - N x I2, with N chosen so that the temperature coefficients cancel
("A Compact Low-Power Supply-Insensitive CMOS Current Reference", Sections II
and III). A cascoded 6-bit PMOS trim mirror scales Id to the output. At
power-up a SAR sets the mirror code so that a copy of the output charges a
16.7 pF MIM capacitor to 0.6 V in two periods of the 1 MHz clock, so the
output follows the capacitor that sets the gm-C corners of the front end.

```
            KICK
   +-------+----+-------+        +-------------+ IOUT  (to the load)
   | lntc4 |    | lntc5 |  NG4   |             +------->
   | I1    |    | I2 +  +--+     | trim_mirror |
   |       |    | start |  |     | 48+code     | IRAMP      +---------+
   +---+---+    +---+---+  v     | units of    +-----+----->| ramp    |
       | NG4   BIAS |  +------------+ Id/20    |     |      | 16.7 pF |
       +------------+->| subtracter |<-IDIFF---+     |      +----+----+
     \___ iref_core ___+------------+  +-------+-----+      RAMP |
          (drawn)                         ^ CODE5..0             v
   CLK ---> +----------------+ CODE       |  CAL_EN     +------------+
   RST_N -> | SAR (d_cosim)  +------------+-------------> comparator |<-- VREF 0.6 V
   DONE <---+                |<----------- CMP ---------+  (BIAS)    |
            +----------------+ RAMP_RST -> ramp          +------------+
```

Every analog block is drawn in Magic: iref_core (the two sources and the
subtracter), the trim mirror, the ramp and the comparator. Every bench
simulates their extracted netlists. The trim mirror's extraction holds each
of its 534 fingers as a transistor of its own, and the system benches simulate
it with the parallel fingers of each group merged into one instance
(`layout/merge_parallel.py`, every capacitor kept), which gives the same
figures in a third of the time.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit
295eb84 with an empty HOME, on two cores (run CI-295eb84). Every bench holds
the extracted netlists of all four drawn blocks, so signoff labels each row
"met" on the layout. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C,
MIM capacitance high) and ff_hot (ff, 1.98 V, 85 C, MIM capacitance low). The
calibration rows run at 27 C at each corner's process and supply. The last
column gives the figure of run CI-fece80b, in which only the core was drawn.

| Row | Limit | tt | ss_cold | ff_hot | Run CI-fece80b (tt / ss_cold / ff_hot) |
|---|---|---|---|---|---|
| calibrated: output after calibration at 27 C, against C x 0.6 V / 2 us | 6% | 0.61% | 0.74% | 0.10% | 0.90 / 1.09 / 0.46% |
| calibrated_tt | 6% | 0.61% | | | 0.90% |
| calibrated_mismatch: 30 fixed-seed samples at tt and 27 C, worst sample | 6% | 2.69% | | | 2.08% |
| done_cycles: clocks from a 10 us supply ramp to DONE | 300 | 79.5 | 79.5 | 79.5 | 79.5 |
| settle_us: time after DONE until IOUT holds within 0.1% | 10 us | 7.3 us | 6.3 us | 8.2 us | 5.3 / 4.7 / 6.1 us |
| supply_current after calibration, output included | 45 uA | 22.9 uA | | | 22.9 uA |
| temperature: output change from its 27 C value, -20 to 85 C, codes 0, 32, 63 | 5% | 2.06% | 2.83% | 1.68% | 2.06 / 2.86 / 1.69% |
| temperature_mismatch: 30 fixed-seed samples at tt, worst sample | 7% | 6.29% | | | 5.36% |
| temperature_stretch | 2.5% | 2.06% | | | 2.06% |
| supply: output change over 1.62 to 1.98 V, code 32 | 2% | 0.116% | 0.080% | 0.177% | 0.116 / 0.066 / 0.193% |
| supply_noise: half-period shift under a 100 mV, 20 MHz square wave, at the calibrated code | 3% | 1.92% | 1.64% | 2.22% | 0.34 / 0.38 / 0.29% |
| loop_lntc4: largest loop-gain magnitude, 1 Hz to 10 GHz | 0.8 | 0.546 | 0.544 | 0.568 | 0.546 / 0.544 / 0.568 |
| loop_lntc5 | 0.8 | 0.363 | 0.320 | 0.428 | 0.363 / 0.320 / 0.428 |
| start_lntc4: settling after a 10 us / 1 ms supply ramp | 20 us | 2.1 / 0 us | 3.9 / 0 us | 0.1 / 0 us | 2.2 / 4.1 / 0.9 us |
| start_lntc5 | 20 us | 1.3 / 0 us | 3.3 / 0 us | 0.9 / 0 us | 1.6 / 3.3 / 1.3 us |
| headroom_core: smallest saturation margin | 0 mV | 57.8 mV | 69.0 mV | 41.3 mV | 57.8 / 69.0 / 41.3 mV |
| headroom_trim | 0 mV | 94.3 mV | 73.4 mV | 36.9 mV | 94.2 / 79.0 / 56.5 mV |
| headroom_comparator | 0 mV | 96.6 mV | 83.4 mV | 33.6 mV | 138.5 / 84.2 / 55.1 mV |
| final_code: code reached at 27 C | 4 to 59 | 24 | 40 | 10 | 24 / 40 / 10 |
| comparator_offset: random offset, sigma of 30 samples at tt | 4 mV | 4.37 mV | | | 3.51 mV |
| comparator_delay: ramp crossing VREF to CMP, 0.3 V/us | 25 ns | 12.7 ns | 13.8 ns | 19.7 ns | 10.7 / 13.4 / 14.4 ns |
| comparator_crossing: change in the ramp's crossing time from the comparator's load | 0.5% | 0.26% | 0.21% | 0.41% | 0.19 / 0.15 / 0.34% |
| ramp_pedestal: ramp start while the switch carries IRAMP | 0.25% | 0.080% | 0.095% | 0.071% | 0.094 / 0.111 / 0.084% |
| ramp_leakage: off leakage of the ramp node at 0.6 V | 10 nA | 0.003 nA | 0.001 nA | 0.153 nA | 0.002 / 0.001 / 0.144 nA |
| model_agreement: largest model error on output against temperature, code 32 | 2% | 0.18% | 0.23% | 0.52% | 0.18 / 0.24 / 0.54% |
| model_temperature: the model's own temperature variation, code 32 | 5% | 1.99% | 2.89% | 1.70% | 1.99 / 2.89 / 1.70% |
| logic_bench: failed checks of the logic testbench | 0 | 0 | | | 0 |
| logic_reset: unknown outputs after reset | 0 | 0 | | | 0 |
| flow_setup: worst setup slack, slow and fast, 5% derate | 0 ns | 3.786 ns | | | 3.786 ns |
| flow_hold: worst hold slack, slow and fast, 5% derate | 0 ns | 0.212 ns | | | 0.212 ns |
| flow_violations: routing, antenna, slew, capacitance and fanout | 0 | 0 | | | 0 |

One row is missed: comparator_offset reads 4.37 mV sigma against at most
4 mV, so `signoff run signoff/iref.toml` ends in SIGNOFF FAIL in run
CI-295eb84. The drawn blocks number their devices in another order than the
schematics, so each fixed seed draws other values, and the design's sigma lies
near the limit. Three resizings of the comparator were tried, and each missed
the row or broke the delay or crossing row (doc/failures.rst). The row stands
in `signoff/pending` with its best figure, so the configuration ends in
SIGNOFF OPEN, and every other row is met.

The rows calibrated_mismatch, settle_us, headroom_*, final_code,
comparator_*, ramp_* and model_temperature are the project's own. The logic
and flow rows run once, with no corner. The others are the specification's.
The design aims beyond four of them, and reaches none of those aims in this
run: temperature_mismatch at most 5% (6.29%), calibrated_mismatch at most 1.5%
(2.69%), comparator offset at most 3 mV sigma (4.37 mV), and in-band noise at
most 400 ppm rms at tt (557 ppm of IOUT at code 32, doc/datasheet.rst).

Each drawn block has a configuration of its own, and each ends in SIGNOFF
PASS in the same run: DRC clean, LVS matched, capacitance extracted, and its
row on the extracted block.

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| iref_core | core_supply: change in the core's output into the trim mirror's input over 1.62 to 1.98 V | 2% | 0.020% | 0.114% | 0.085% |
| trim_mirror | trim_dnl: largest step error of IOUT over the 64 codes, 27 C | 0.5 LSB | 0.0056 LSB | 0.0152 LSB | 0.0025 LSB |
| comparator | comparator_delay_alone: delay of the comparator alone at 0.3 V/us | 25 ns | 13.6 ns | 23.0 ns | 3.8 ns |
| ramp | ramp_pedestal_alone: pedestal of the ramp alone | 0.25% | 0.080% | 0.095% | 0.071% |

The trim bench also finds the transfer monotonic at every corner, with an
INL of at most 0.0046, 0.0136 and 0.0025 LSB at tt, ss_cold and ff_hot.

### Schematic against extracted layout

The same benches were run with every block's schematic in place of its
extraction, at the three corners without the mismatch samples, on commit
c7d0223 (`signoff sim signoff/iref.toml ... --schematic --samples 0`). The
schematics no longer carry estimated wire loads. The rows that move by more
than 0.3 point between the schematics and the extracted blocks of run
CI-295eb84:

| Row | Corner | Schematic | Extracted |
|---|---|---|---|
| calibrated | tt | 0.11% | 0.61% |
| calibrated | ss_cold | 0.29% | 0.74% |
| calibrated | ff_hot | 1.03% | 0.10% |
| calibrated_tt | tt | 0.11% | 0.61% |
| temperature | ss_cold | 3.21% | 2.83% |
| supply_noise | tt | 0.57% | 1.92% |
| supply_noise | ss_cold | 0.53% | 1.64% |
| supply_noise | ff_hot | 0.57% | 2.22% |
| model_temperature | ss_cold | 3.29% | 2.89% |

The calibrated rows move by one or two code steps (the schematics reach codes
23, 38 and 9 at 27 C, the extracted blocks 24, 40 and 10). supply_noise grows
because IOUT has 20.6 fF of wiring to VDD and to nodes that follow it, and
each supply edge puts charge into the output (doc/failures.rst). Of the rows
in other units, comparator_delay grows from 2.4, 5.0 and 6.2 ns to 12.7, 13.8
and 19.7 ns with the wiring on the comparator's internal nodes, settle_us
from 5.2, 4.6 and 6.0 us to 7.3, 6.3 and 8.2 us with the wiring on the trim
mirror's gate line, headroom_trim at ff_hot falls from 56.5 to 36.9 mV, and
start-up is 0.8 to 1.4 us faster. The schematic run's model bench ran before
its reltol was tightened.

### Corner crossings

`make crossings` runs each block's shortest bench at six pairings of process,
supply, temperature and capacitor that the locked corners leave out, with the
extracted core (run on 5c40170, recorded in doc/crossings.rst). Every row is
met at every crossing but two, both in the comparator: comparator_delay was
25.13 ns at ff hot with 1.62 V, and comparator_crossing was 0.561% at fs. With
the input pair narrowed from W 24 to W 16, the comparator bench meets both at
every crossing (worst 22.63 ns at ff hot with 1.62 V and 0.400% at fs), as
doc/crossings.rst records under "Comparator mended at the crossings".
The crossings were run before the trim mirror, the ramp and the comparator
were drawn, and have not been run on the drawn blocks.

## The drawn blocks

![iref_core](doc/iref_core.png)

Each block is drawn by one short Magic Tcl script in `layout/`, and every
script sources `layout/rows.tcl`, which places kit devices in rows, runs
their source and drain stubs into metal2 tracks in the channel below each
row and their gates into the channel above, joins each net that leaves its
channel on a metal3 column, and ties every tap rail to its column through two
via1 and two via2 cuts. The rails run out to strips at both edges, so the
NMOS rows of each block are ringed in p+ tied to VSS and its PMOS rows in n+
tied to the well. Each script prints the centroid of every matched group and
the distance between the groups that must match, and `make layout` shows those
lines. `make layout-png` renders the PNGs from the GDS that signoff writes.

| Block | Size (um) | Area (um2) | Matching |
|---|---|---|---|
| iref_core | 133.34 x 173.69 | 23,176 | lntc4 driver at the centre of the ten NG units, lntc5 driver in the middle of its stack, I1 copies, lntc4 pair and cascodes and the lntc5 units in common centroid, a dummy at each row end |
| trim_mirror | 139.42 x 337.97 | 47,137 | IOUT and IRAMP groups of every bit about one centre, input and bias units at the centre, a dummy at each row end, cascodes in rows of their own |
| comparator | 76.36 x 95.75 | 7,312 | input pair and diode loads in common centroid, tail units beside them, dummies |
| ramp | 168.37 x 64.10 | 10,793 | ten 28.75 um MIM squares in one array over a VSS plane, the reset switch at its edge, the RAMP plate ringed in VSS metal4 |

The analog blocks take 88,418 um2 together (areas as signoff measured them
in run CI-295eb84).

In the core, the lntc4 driver M2 stays one W 8.24 um device at the centre of
the middle NG row, whose units are lifted to the driver's centre line, and
the lntc5 driver M3 sits in the middle of its stack row, lifted to the
stack's centre line. Both drivers are now 0.000 um from the centroids of the
diodes they are compared with, against 53.26 um and 35.77 um before. The two
PMOS on NG5 stand beside NG5's column at the right edge, so NG5 crosses the
well only in short stubs, and a VSS column runs between the IDIFF and NG4
columns.

| Extracted capacitance of the core (`signoff extract`, before on commit 016cdbb, after on b925bb2) | Before | After |
|---|---|---|
| NG5 to VDD | 8.13 fF | 4.85 fF |
| IDIFF to NG4 | 6.31 fF | none in the netlist |

## Blocks

| Block | Form | Ports | Contents |
|---|---|---|---|
| lntc4 | xschem (generated by `xschem/core_cells.py`) | VDD VSS PD PG NG KICK | four-transistor LNTC source, cascoded, I1 3.26 uA at tt and 27 C (model bench, extracted blocks, run CI-295eb84) |
| lntc5 | xschem (generated by `xschem/core_cells.py`) | VDD VSS PD PG NG KICK | five-transistor LNTC source with the start-up of both sources, cascoded, I2 1.66 uA at tt and 27 C (model bench, extracted blocks, run CI-295eb84) |
| subtracter | xschem (generated by `xschem/core_cells.py`) | VDD VSS NG4 PD5 IDIFF | sinks 10 lntc4 units, sources 11 lntc5 units (N = 1.1), both cascoded |
| iref_core | SPICE, hand-written; drawn by `layout/iref_core.tcl` | VDD VSS IDIFF BIAS PG5 PD4 PG4 | the two sources and the subtracter, with both loops open at PG5 and PG4 |
| trim_mirror | xschem (generated by `xschem/trim_mirror.py`); drawn by `layout/trim_mirror.tcl` | VDD VSS IDIFF CODE5..CODE0 CAL_EN IOUT IRAMP | 20-unit input diode, two arrays of 48 + code units with steered cascodes |
| ramp | xschem, hand-drawn; drawn by `layout/ramp.tcl` | VDD VSS RAMP RAMP_RST | ten 1.67 pF cap_mim_m3_1 squares and the NMOS reset switch |
| comparator | xschem, hand-drawn; drawn by `layout/comparator.tcl` | VDD VSS INP INN CAL_EN BIAS CMP | PMOS-input pair with lvt diode loads and cross-coupling, 12 uA tail mirrored from two lntc5 units on BIAS, differential copy stage, enable |
| iref_analog | SPICE, hand-written | VDD VSS CODE5..CODE0 CAL_EN RAMP_RST VREF IOUT CMP | core with both loops closed, trim mirror, ramp and comparator |
| iref_top | SPICE, hand-written | VDD VSS CLK RST_N VREF IOUT DONE | iref_analog with the SAR in d_cosim |
| iref_sar | SystemVerilog | clk rst_n cmp code[5:0] ramp_rst cal_en done | trim search |
| iref_model | SystemVerilog, real-number | functions i1, i2, idiff, gain, iout | IOUT = (48 + code) / 20 x (I1 - N x I2), with I1 and I2 tables against temperature and supply and a weight for each trim bit |

The code bus is six ports (CODE5 is the MSB), because ngspice reads brackets in
a node name as a vector index. Every digital input of a leaf cell enters
through a transistor inverter on VDD. The generated schematics are written by
the scripts beside them, and `make check` fails if a schematic differs from
its generator's output. The comparator draws 14 to 34 uA while CAL_EN is high (measured on the
schematic while the comparator was designed, not by a CI run or a row)
(23 uA at tt) and nothing once DONE has risen.

## Calibration

After RST_N rises, the SAR holds code 32 with CAL_EN high for 32 clocks, so
that the comparator and the ramp copy settle. Each of the six bits then takes
6 clocks: the trial bit is set with RAMP_RST high, RAMP_RST is released at
edge 2, CMP is captured at edge 4 through a two-stage synchroniser, and the bit
is cleared at edge 6 if the ramp had crossed 0.6 V. DONE rises 68 clocks after
the reset release, with CAL_EN low, RAMP_RST high and the code held. IOUT
settles within 0.1% at most 8.2 us after DONE (settle_us, run CI-295eb84,
extracted blocks). RST_N low restarts
the search at any time.

| Port | Direction | Function |
|---|---|---|
| CLK | in | 1 MHz calibration clock |
| RST_N | in | active-low reset; its release starts calibration |
| VREF | in | 0.6 V reference of the comparator |
| IOUT | out | 5 uA output current, sourced into the load |
| DONE | out | high once calibration has finished |

## Using it

You need the tools that `.ci/run` checks for (ngspice, xschem, Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD, Yosys, Python 3, make), SKY130
under `PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under
`FLOW_HOME` (default `/opt/orfs/flow`). The project also needs `signoff`, the sign-off command
that draws and extracts the core, runs the benches at every corner and holds
each figure to the specification. Only a run whose last line reads SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure stands on the
pending list, `signoff/pending`, which CI prints.

Run the power-up calibration at typical and print its figures (about two
CPU-minutes):

    make powerup

Run the same calibration in the 30 fixed-seed mismatch samples at typical:

    make powerup-mismatch

Run the logic testbench and the reset test of the SAR in Icarus:

    make logic

Build everything and pass the tests (the SAR's directed test, the tests of
the measurement scripts, the generated schematics, and `signoff run` on each
configuration in `signoff/`):

    make check

CI runs `bash .ci/run`, which installs what is missing and then runs
`make check`. The last run, CI-e408113, was made on a clean clone of commit
e408113 with an empty HOME on all eight cores of this machine, and passed
(exit 0, SIGNOFF OPEN for signoff/iref.toml with only the pending row open,
SIGNOFF PASS for the four block configurations). It took 22 minutes and
98.1 CPU-minutes by `/usr/bin/time` (5,805 s user and 83 s system). Runs
CI-295eb84 and CI-440292a, on the same code and on two cores
(`taskset -c 0,1`), took 59 and 55 minutes and 101.9 and 97.2 CPU-minutes.
The table gives the seconds of every bench and fault run of run CI-e408113,
each the span of its run folder, written by `doc/cpu_table.py` from
build/signoff. Every run is one ngspice or Icarus process on one thread, so a
span is close to that run's CPU time, but runs that waited for a core count
their wait too. DRC, LVS, extraction and the builds are left out of the
table.

| Configuration | Bench or fault | Runs | Seconds |
|---|---|---|---|
| iref | powerup | 36 | 2915 |
| iref | tempco | 33 | 723 |
| iref | model | 3 | 594 |
| iref | fault_circuit_model (model) | 3 | 476 |
| trim_mirror | trim | 3 | 293 |
| iref | flow | 1 | 167 |
| iref | comparator_offset | 30 | 166 |
| iref | psr | 3 | 104 |
| iref | startup | 6 | 96 |
| iref | comparator | 3 | 83 |
| iref_core | core | 3 | 75 |
| iref | supply | 3 | 14 |
| iref | fault_circuit_model (build) | 1 | 10 |
| iref | fault_circuit (build) | 1 | 9 |
| iref | loop | 3 | 7 |
| iref | headroom | 3 | 7 |
| comparator | comparator_alone | 3 | 5 |
| iref | logic | 1 | 3 |
| iref | fault_logic (logic) | 1 | 2 |
| ramp | ramp | 3 | 2 |
| iref | ramp | 3 | 2 |
| iref_core | fault_layout (build) | 1 | 1 |
| iref | fault_circuit (ramp) | 3 | 1 |
| iref | fault_logic (build) | 1 | 0 |
| all | | 151 | 5756 |

The system benches use the KLU solver (a powerup run fell from 149 to 66
CPU-seconds with the same figures), the DC sweeps start from seeded operating
points without the wiring capacitors, the comparator's samples run on a
one-point offset bench, and the trim mirror is simulated with its fingers
merged (doc/failures.rst). The run before these changes, CI-fece80b, cost
289 CPU-minutes with only the core drawn.

Each change was held against the figures it replaced, in `signoff sim` runs at tt (unless named) made on the working tree as each change was made, with the netlists named in each line:

| Change | Before | After |
|---|---|---|
| tempco seeded (extracted core, schematic other blocks) | 2.0564%, 5.6233 uA, 183 CPU-s | 2.0564%, 5.6233 uA, 30 CPU-s |
| comparator offset from one operating point (extracted core, schematic other blocks, 30 samples) | sigma 3.5084 mV, 75 CPU-s a run | sigma 3.5103 mV, 10 CPU-s a run |
| comparator delay and crossing without the offset sweep (extracted core, schematic other blocks) | 10.682 / 13.386 / 14.389 ns, 0.1947 / 0.15135 / 0.33533% | the same to the printed digit |
| supply seeded, without capacitors (extracted core and trim mirror) | 0.11581%, 183 CPU-s | 0.11583%, 8 CPU-s |
| trim mirror fingers merged (tempco, powerup; extracted core and trim mirror) | 2.0558%, 0.59415%, settle 7.7582 us | the same to the printed digit |
| KLU for powerup (extracted core and trim mirror) | 0.59415%, 149 CPU-s | 0.59415%, 66 CPU-s |
| model reltol 1e-4 instead of 1e-3 (extracted blocks, three corners) | ff_hot stopped on a false point | 0.1764 / 0.2315 / 0.5221% agreement |

The offset bench reads the trip point to within offset / (10 A) of its value,
and the old three-pass sweep interpolated across 50 uV steps, so the nominal
offsets moved by up to 0.013 mV (-7.5856 to -7.5984 mV at tt).

Other targets:

| Target | Does |
|---|---|
| `make layout` | draws the four blocks into build/layout |
| `make merged` | extracts the trim mirror and merges its parallel fingers into build/merged, for the system benches |
| `make layout-png` | renders doc/iref_core.png, doc/trim_mirror.png, doc/comparator.png and doc/ramp.png from the GDS that signoff writes |
| `make crossings` | runs the shortest benches at the six corner crossings (outside CI, about 16 minutes), recorded in records/crossings.txt |
| `make sweeps` | sweeps I1, N x I2 and Id against temperature at the three corners (outside CI), recorded in records/source_*.csv |
| `make model` | runs the model bench at tt |
| `make flow` | hardens the SAR through OpenROAD-flow-scripts into build/flow and prints its slack and violations |
| `make datasheet` | runs the benches that hold the datasheet's curves, the noise bench among them, and draws doc/datasheet_*.png (matplotlib is installed into build/plotenv) |
| `make datasheet-table RUN="..."` | writes doc/datasheet_table.rst from the last `signoff run` in build/signoff/iref |

## Benches

Each bench is a plain ngspice deck in `benches/`, except model, logic and
flow, which are scripts. The output drives a
diode-connected nfet_01v8 (W 4 um, L 1 um) with 50 fF, VREF comes from 0.6 V
through 1 kOhm, CLK is 1 MHz with 1 ns edges through 100 Ohm, and the supply
comes through 0.5 Ohm.

| Bench | Holds | Prints |
|---|---|---|
| powerup | iref_top from a 10 us supply ramp, RST_N released 2 us after it | error_pct, done_cycles, idd_ua, iout_ua, cap_pf, code, settle_us |
| tempco | `benches/seeded.py` on iref_analog at codes 0, 32 and 63, DC sweep -20 to 85 C | variation_pct, untrimmed_ua |
| supply | `benches/seeded.py` on iref_analog at code 32, DC sweep 1.62 to 1.98 V | variation_pct |
| psr | iref_analog at the code that calibration reaches at the corner, 100 mV square wave at 20 MHz | shift_pct, psr_code |
| loop | iref_core with each loop broken between PD and PG outside the cell | lntc4_gain, lntc5_gain |
| startup | iref_core from a supply ramp of 10 us and 1 ms | lntc4_us, lntc5_us |
| ramp | two ramp cells, one with its switch on carrying the current that charges it at 0.3 V/us, one off and held at 0.6 V | pedestal_pct, leakage_na, cap_pf, ron_ohm |
| headroom | iref_analog with the ramp held at 0.6 V, operating point | core_mv, trim_mv, comparator_mv |
| comparator | the comparator on its real BIAS from iref_core, driven by the ramp at the calibrated code | delay_ns, crossing_pct |
| comparator_offset | the comparator on its real BIAS, its input held by a loop of gain 10 where CMP sits at half the supply, one operating point | offset_mv |
| comparator_alone | the comparator alone, BIAS from one lntc5-size diode at 166 nA, a 0.3 V/us input ramp (signoff/comparator.toml) | delay_ns |
| trim | the trim mirror alone from a 1.40 uA sink on IDIFF, all 64 codes, IRAMP at 0.6 V, 27 C (signoff/trim_mirror.toml) | dnl_lsb, inl_lsb, monotonic, iout_32_ua, tracking_pct |
| noise | iref_analog at code 32, `.noise` of the output current, 0.5 Hz to 100 kHz (records/iref_datasheet.toml, `make datasheet` only) | rms_band_ppm, rms_wide_ppm, density at 1 Hz to 10 kHz, the largest contributors |
| core | iref_core into the trim mirror's input stage (signoff/iref_core.toml) | supply_pct |
| sweeps | iref_core loaded as in iref_analog, DC sweep -20 to 85 C (make sweeps only) | I1, N x I2 and Id, their slope and bow |
| model | `benches/model.py`: the core (extracted) and the trim mirror at the corner give the real-number model's parameters, then the model runs in Icarus and iref_analog on transistors at code 32, -20 to 85 C | error_pct, variation_pct, the parameters |
| logic | `tests/logic.sh`: the self-checking testbench of iref_sar around the model, and the reset test, in Icarus (once, no corner) | failures, unknown_outputs, passes |
| flow | `flow/run.sh`: iref_sar through OpenROAD-flow-scripts on sky130hd, then timed at slow and fast with a 5% derate (once) | setup_slack_ns, hold_slack_ns, violations |

Benches tempco, supply, psr, powerup and trim also write their curves for
the datasheet when given `--at plot=1`.

In the HSPICE mode that signoff starts ngspice in, every point of a DC sweep
is solved from the junction guesses rather than from the point before.
`benches/seeded.py` therefore first solves the operating point at the
settings of each sweep of a deck, then runs the deck with a `.nodeset` on
every node set to that point before each sweep, and it includes the netlist
without its capacitors, which carry no current at DC. The system benches run
with the KLU solver, except the noise bench, which needs the sparse one.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of
the project. Its row must then fail.

| Fault | Patch | Slip | Caught by (run CI-295eb84) |
|---|---|---|---|
| fault_circuit | ramp_switch_narrow.patch | the ramp's reset switch entered at W 0.84 um in place of 8 um, in the layout script and the schematic together, so LVS still matches | ramp_pedestal: 0.78 to 1.31% against at most 0.25%, at all three corners, on the extracted ramp |
| fault_layout | ng_unit_wrong_drain.patch | the middle I1 copy unit of the lowest NG row drawn as an lntc4 diode unit | LVS of iref_core: device widths 25.3 and 20.7 um against 23 um |
| fault_logic | sar_decision_early_stage.patch | the bit decision reads the first synchroniser stage, so CMP is sampled three periods after the ramp's release | logic_bench: 213 failed checks |
| fault_circuit_model | subtracter_unit_dummy.patch | one of the subtracter's eleven lntc5 units drawn and entered as a dummy, in the layout script and the schematic together, so LVS still matches and N falls | model_temperature: 7.43 to 9.34% against at most 5%, at all three corners |

## Documents

- `doc/datasheet.rst` is the datasheet: ports, power-up, electrical table,
  curves and layout. Read it first when you integrate iref.
- `doc/design_review.rst` holds the design review of the plan, its later
  cases, and the departures from the plan.
- `doc/failures.rst` holds the design failures met on the way.
- `doc/crossings.rst` records the corner crossings.
- `doc/sweeps.rst` records the temperature sweeps of each source alone.
- `doc/logic.rst` holds the logic testbench and the reset test of the SAR.
- `doc/model.rst` holds the real-number model and its bench.
- `doc/flow.rst` holds the OpenROAD flow of the SAR.
