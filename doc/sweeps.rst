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

The figures come from ``make sweeps`` on commit 8e0b200, which ran::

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
     - 3.205 uA
     - -18.39 nA/C
     - -0.574 %/C
     - -62.5%
     - 36.50%
     - 215.5 nA
     - 6.72%
   * - tt
     - N x I2
     - 1.796 uA
     - -18.04 nA/C
     - -1.005 %/C
     - -108.2%
     - 63.57%
     - 202.6 nA
     - 11.28%
   * - tt
     - Id
     - 1.410 uA
     - -0.35 nA/C
     - -0.025 %/C
     - -4.3%
     - 2.29%
     - 12.9 nA
     - 0.91%
   * - ss_cold
     - I1
     - 3.083 uA
     - -17.94 nA/C
     - -0.582 %/C
     - -63.4%
     - 36.97%
     - 209.1 nA
     - 6.78%
   * - ss_cold
     - N x I2
     - 1.781 uA
     - -17.41 nA/C
     - -0.977 %/C
     - -105.1%
     - 61.61%
     - 192.6 nA
     - 10.81%
   * - ss_cold
     - Id
     - 1.302 uA
     - -0.53 nA/C
     - -0.041 %/C
     - -6.3%
     - 3.26%
     - 16.6 nA
     - 1.27%
   * - ff_hot
     - I1
     - 3.329 uA
     - -18.78 nA/C
     - -0.564 %/C
     - -61.4%
     - 35.98%
     - 221.8 nA
     - 6.66%
   * - ff_hot
     - N x I2
     - 1.795 uA
     - -18.54 nA/C
     - -1.033 %/C
     - -111.3%
     - 65.69%
     - 212.1 nA
     - 11.82%
   * - ff_hot
     - Id
     - 1.534 uA
     - -0.24 nA/C
     - -0.015 %/C
     - -3.1%
     - 1.85%
     - -12.6 nA
     - -0.82%

Reading the table
-----------------

I1 and N x I2 each fall by about 18 nA/C, so each changes by roughly 2 uA
over the range, more than Id itself. Their slopes agree within 2% at tt,
which leaves Id with -0.35 nA/C. The match is poorest at ss_cold (-17.94
against -17.41 nA/C), and Id there has its steepest slope and its largest
change from 27 C (3.26%). That is the corner with the largest temperature
figure at the output. The slopes at tt would cancel with N = 1.121.

Both sources are convex, and their bows of about 200 nA cancel to 13 nA at
tt and 17 nA at ss_cold. At ff_hot the largest departure of Id is -12.6 nA,
below the line.

The largest change of Id from its 27 C value (2.29%, 3.26% and 1.85%) lies a
little above the output's at code 32, which the ``temperature`` row of the
README gives for the same corners.
