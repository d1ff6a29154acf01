Source sweeps against temperature
=================================

Both sources of the core fall steeply with temperature. lntc4 gives I1 (about
3.2 uA) and lntc5 gives I2 (about 1.65 uA), and the subtracter forms
Id = I1 - N x I2 with N = 1.1. It sinks ten lntc4 units on NG4, a copy of I1,
and sources eleven lntc5 PMOS units on BIAS, which carry 1.1 x I2. The
temperature row judges only the output. The sweeps below show each source
alone, so you can see how far the slopes and the bows of I1 and N x I2 cancel
in Id.

Bench
-----

``benches/sweeps.sp`` holds iref_core with its loops closed, as in
iref_analog, and loads it with the trim mirror at code 32 and the
diode-connected output load, with the ramp copy held at 0.6 V. The supply
comes through 0.5 Ohm at the corner's own voltage. A DC sweep runs from
-20 to 85 C in steps of 1 C.

The currents are read from the subtracter's own copy devices, with no sense
copy added:

.. list-table::
   :header-rows: 1

   * - Current
     - Read as
   * - I1
     - sum of the drain currents of the ten NMOS units on NG4 (XM1_1 to XM1_10)
   * - N x I2
     - sum of the drain currents of the eleven PMOS units on BIAS (XM3_1 to
       XM3_11)
   * - Id
     - current from the core into the trim mirror's input, through a 0 V source

Device names are renumbered in an extracted netlist, so the bench runs on the
schematic (``--schematic``). At every temperature ``benches/sweeps.py``
checks that I1 - N x I2 agrees with Id within 1%, and fails otherwise. In
the run below they agree within 0.002%.

For each current the script fits a straight line by least squares over the
whole sweep. It gives the slope of that line, both in nA/C and in %/C of the
27 C value, and the bow, which is the departure from the line that is
largest in magnitude, signed positive above the line. It also gives the change
from -20 to 85 C and the largest change from the 27 C value, the measure of
the temperature row.

Running the sweeps
------------------

Run the sweeps with::

    make sweeps

The target runs the bench at tt, ss_cold and ff_hot through
``records/iref_sweeps.toml``, which includes ``signoff/iref.toml`` and adds
the bench. It lies outside ``signoff/``, so CI never runs it. The target
prints the table and writes ``records/source_fits.csv`` (the table) and
``records/source_sweeps.csv`` (every current at every temperature). Both are
generated files, and their first line names the commit they came from. The
run takes about 46 seconds on two cores.

Results
-------

The figures come from ``make sweeps`` on commit c8bf225, which ran::

    signoff sim records/iref_sweeps.toml sweeps --corner tt,ss_cold,ff_hot --schematic -j 2

They come from the schematic netlists. At that commit the three leaves of the
core carry no estimated wire loads, which has no effect on these DC figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current
     - At 27 C
     - Slope
     - Slope
     - -20 to 85 C
     - Largest change from 27 C
     - Bow
     - Bow
   * - tt
     - I1
     - 3.206 uA
     - -18.39 nA/C
     - -0.574 %/C
     - -62.5%
     - 36.5%
     - 215.5 nA
     - 6.72%
   * - tt
     - N x I2
     - 1.803 uA
     - -18.10 nA/C
     - -1.004 %/C
     - -108.1%
     - 63.5%
     - 203.3 nA
     - 11.28%
   * - tt
     - Id
     - 1.403 uA
     - -0.28 nA/C
     - -0.020 %/C
     - -3.8%
     - 2.10%
     - 12.2 nA
     - 0.87%
   * - ss_cold
     - I1
     - 3.084 uA
     - -17.94 nA/C
     - -0.582 %/C
     - -63.4%
     - 37.0%
     - 209.1 nA
     - 6.78%
   * - ss_cold
     - N x I2
     - 1.789 uA
     - -17.47 nA/C
     - -0.977 %/C
     - -105.1%
     - 61.6%
     - 193.3 nA
     - 10.80%
   * - ss_cold
     - Id
     - 1.295 uA
     - -0.47 nA/C
     - -0.036 %/C
     - -5.8%
     - 2.96%
     - 15.9 nA
     - 1.23%
   * - ff_hot
     - I1
     - 3.329 uA
     - -18.78 nA/C
     - -0.564 %/C
     - -61.4%
     - 36.0%
     - 221.8 nA
     - 6.66%
   * - ff_hot
     - N x I2
     - 1.802 uA
     - -18.61 nA/C
     - -1.033 %/C
     - -111.2%
     - 65.7%
     - 212.8 nA
     - 11.81%
   * - ff_hot
     - Id
     - 1.527 uA
     - -0.17 nA/C
     - -0.011 %/C
     - -2.6%
     - 1.67%
     - -13.2 nA
     - -0.86%

Reading the table
-----------------

I1 and N x I2 each fall by about 18 nA/C, so each changes by roughly 2 uA
over the range, more than Id itself. Their slopes agree within 1.6% at tt,
which leaves Id with -0.28 nA/C. The match is poorest at ss_cold (-17.94
against -17.47 nA/C), and Id there has its steepest slope and its largest
change from 27 C (2.96%). That is the corner with the largest temperature
figure at the output. The slopes at tt would cancel with N = 1.117.

Both sources are convex, and their largest departure from the line lies at
-20 C. The bows of about 200 nA cancel to 12 nA at tt and 16 nA at ss_cold,
still at -20 C. At ff_hot the departures at -20 C cancel to 9 nA, and
the largest departure of Id is -13.2 nA at 85 C, below the line.

The largest change of Id from its 27 C value (2.10%, 2.96% and 1.67%) lies a
little above the output's at code 32 from the tempco bench at the same corners
(2.01%, 2.92% and 1.54%), which came from
``signoff sim signoff/iref.toml tempco --corner tt,ss_cold,ff_hot --samples 0 -j 2``
on commit 749c8b4, on the schematic.
