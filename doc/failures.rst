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
